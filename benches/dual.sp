dual: phase and gain match between the channels, and their tracking of ambient and temperature
.include spice/nirs_tia.spice
.include spice/nirs_dual.spice
.include benches/dual_fixture.spice
.include benches/dual_modes.spice
.include benches/dual_routes.spice
.param supply_start=1 supply_ramp=1n

* PHOTOCURRENT
* Each channel's photocurrent returns to its own ground.
iambient_a vss_a in_a dc 0
iambient_b vss_b in_b dc 0
isignal_a vss_a in_a dc 0 ac 1
isignal_b vss_b in_b dc 0 ac 1

* RUN TEMPERATURE
* The drift rows are specified at the typical corner, whose 27 C no other corner of the dual shares.
btemperature run_temperature 0 v=temper

.control
* Both channels are driven at once, each with its own source, and each figure reads a channel at its own
* out. Channel b's drive reaches channel a's out at -133 dB and moves its phase at 100 MHz by 1e-5 deg at
* tt (scratch copy of a sample run, each channel driven alone against both at once), so one .ac serves
* both channels. The plots are ac1 (no ambient) and ac2 (channel b at 50 uA), at 10 and 100 MHz.
op
print v(in_a) v(in_b) v(out_a) v(out_b)
ac dec 1 10e6 100e6

* CHANNEL B AT 50 UA OF AMBIENT
alter iambient_b dc=50u
ac dec 1 10e6 100e6

* FIGURES
let zt_a_10mhz_dbohm = db(ac1.out_a[0] - ac1.vss_a[0])
let zt_b_10mhz_dbohm = db(ac1.out_b[0] - ac1.vss_b[0])
let dgain_db = abs(zt_a_10mhz_dbohm - zt_b_10mhz_dbohm)
let dphase_dark = 180 / pi * (cph(ac1.out_a - ac1.vss_a)[1] - cph(ac1.out_b - ac1.vss_b)[1])
let dphase_ambient = 180 / pi * (cph(ac2.out_a - ac2.vss_a)[1] - cph(ac2.out_b - ac2.vss_b)[1])
let dphase_deg = abs(dphase_dark)
let ambient_track_deg = abs(dphase_ambient - dphase_dark)
print zt_a_10mhz_dbohm zt_b_10mhz_dbohm dphase_dark dphase_ambient
print dgain_db dphase_deg ambient_track_deg

* TEMPERATURE DRIFT, NO AMBIENT
* A run keeps its mismatch draw when the temperature changes between analyses. The cold point runs
* again after the hot one, and the two cold differences must agree before the drift counts. The plots
* are ac3 to ac5. Only the typical corner runs them, because the drift rows are taken there alone.
let deck_temperature = op1.run_temperature
if deck_temperature > 26
if deck_temperature < 28
alter iambient_b dc=0
option temp=-20
ac lin 1 100e6 100e6
option temp=85
ac lin 1 100e6 100e6
option temp=-20
ac lin 1 100e6 100e6

let phase_a_cold_deg = 180 / pi * ph(ac3.out_a - ac3.vss_a)
let phase_a_hot_deg = 180 / pi * ph(ac4.out_a - ac4.vss_a)
let dphase_cold = 180 / pi * (ph(ac3.out_a - ac3.vss_a) - ph(ac3.out_b - ac3.vss_b))
let dphase_hot = 180 / pi * (ph(ac4.out_a - ac4.vss_a) - ph(ac4.out_b - ac4.vss_b))
let dphase_cold_again = 180 / pi * (ph(ac5.out_a - ac5.vss_a) - ph(ac5.out_b - ac5.vss_b))
let repeat_deg = abs(dphase_cold_again - dphase_cold)
let temp_track_deg = abs(dphase_hot - dphase_cold)
print phase_a_cold_deg phase_a_hot_deg dphase_cold dphase_hot dphase_cold_again
print repeat_deg temp_track_deg
end
end
.endc
.end
