dual_top: crosstalk and phase match of the drawn dual
.include spice/nirs_dual.spice
.include benches/dual_fixture.spice
.include benches/dual_modes.spice
.param supply_start=1 supply_ramp=1n

* PHOTOCURRENT
* Each channel's signal returns to its own ground. The dual is one flat extraction that holds every
* route between the channels, so only its ports are probed.
isignal_a vss_a in_a dc 0 ac 1
isignal_b vss_b in_b dc 0 ac 0

.control
op
let v_in_a = v(in_a) - v(vss_a)
let v_in_b = v(in_b) - v(vss_b)
let v_out_a = v(out_a) - v(vss_a)
let v_out_b = v(out_b) - v(vss_b)
print v_in_a v_in_b v_out_a v_out_b

* Channel a driven alone, then channel b alone; the plots are ac1 and ac2.
ac dec 20 1e6 1e9
alter isignal_a acmag=0
alter isignal_b acmag=1
ac dec 20 1e6 1e9

* CROSSTALK
let zt_a = ac1.out_a - ac1.vss_a
let leak_a = ac2.out_a - ac2.vss_a
let crosstalk = db(leak_a / zt_a)
meas ac crosstalk_db max crosstalk from=10e6 to=200e6
wrdata crosstalk.txt crosstalk

* PHASE MATCH AT 100 MHZ
let phase_a = 180 / pi * cph(ac1.out_a - ac1.vss_a)
let phase_b = 180 / pi * cph(ac2.out_b - ac2.vss_b)
meas ac phase_a_deg find phase_a at=100e6
meas ac phase_b_deg find phase_b at=100e6
let dphase_deg = abs(phase_a_deg - phase_b_deg)
print crosstalk_db phase_a_deg phase_b_deg dphase_deg
.endc
.end
