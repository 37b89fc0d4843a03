dual_temperature: drift of the inter-channel phase at 100 MHz from -20 to 85 C on one mismatch draw
.include spice/nirs_tia.spice
.include spice/nirs_dual.spice
.include benches/dual_fixture.spice
.include benches/dual_modes.spice
.include benches/dual_routes.spice
.param supply_start=1 supply_ramp=1n

* PHOTOCURRENT
iambient_a vss_a in_a dc 0
iambient_b vss_b in_b dc 0
isignal_a vss_a in_a dc 0 ac 1
isignal_b vss_b in_b dc 0 ac 0

* A run keeps its mismatch draw when the temperature changes between analyses. The cold pair is run
* again after the hot one, and the two cold differences must agree before the drift counts.
.control
option temp=-20
ac lin 1 100e6 100e6
alter isignal_a acmag=0
alter isignal_b acmag=1
ac lin 1 100e6 100e6

option temp=85
alter isignal_b acmag=0
alter isignal_a acmag=1
ac lin 1 100e6 100e6
alter isignal_a acmag=0
alter isignal_b acmag=1
ac lin 1 100e6 100e6

option temp=-20
alter isignal_b acmag=0
alter isignal_a acmag=1
ac lin 1 100e6 100e6
alter isignal_a acmag=0
alter isignal_b acmag=1
ac lin 1 100e6 100e6

* FIGURES
let dphase_cold = 180 / pi * (ph(ac1.out_a - ac1.vss_a) - ph(ac2.out_b - ac2.vss_b))
let dphase_hot = 180 / pi * (ph(ac3.out_a - ac3.vss_a) - ph(ac4.out_b - ac4.vss_b))
let dphase_cold_again = 180 / pi * (ph(ac5.out_a - ac5.vss_a) - ph(ac6.out_b - ac6.vss_b))
let phase_a_cold_deg = 180 / pi * ph(ac1.out_a - ac1.vss_a)
let phase_a_hot_deg = 180 / pi * ph(ac3.out_a - ac3.vss_a)
let repeat_deg = abs(dphase_cold_again - dphase_cold)
let temp_track_deg = abs(dphase_hot - dphase_cold)
print phase_a_cold_deg phase_a_hot_deg dphase_cold dphase_hot dphase_cold_again
print repeat_deg temp_track_deg
.endc
.end
