ac: transimpedance, bandwidth, peaking and servo high-pass at the buffer output
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc {iamb}
isignal bench in dc 0 ac 1

* RESISTOR CALIBRATION FOR THE OPERATING-POINT PRINT
* Copies of R2 and of the servo sink's degeneration, at about their own drops, turn node voltages into currents.
* Their geometry must follow xr2 in nirs_core and xsink_res in nirs_servo.
xcal_r2 cal_r2 0 0 sky130_fd_pr__res_high_po_1p41 l=4.66
vcal_r2 cal_r2 0 0.4
xcal_sink cal_sink 0 0 sky130_fd_pr__res_high_po_0p69 l=4.67
vcal_sink cal_sink 0 0.1

.control
op
let v_x = v(xdut.xcore.x)
let r2_drop = v(xdut.xcore.rtop) - v(xdut.xcore.x)
let i_r2_ua = -1e6 * r2_drop * i(vcal_r2) / 0.4
let i_sink_ua = -1e6 * v(xdut.xservo.degen) * i(vcal_sink) / 0.1
let v_in = v(in)
let v_vo = v(xdut.vo)
let v_out = v(out)
print v_x r2_drop i_r2_ua i_sink_ua v_in v_vo v_out

ac dec 20 100 20e9
let zt = vdb(out)
meas ac zt_10mhz_dbohm find zt at=10e6
let lim = zt_10mhz_dbohm - 3
* Peaking is the largest rise over the 10 MHz level anywhere in the sweep, the servo's band included.
meas ac zpeak max zt
meas ac fhp_hz when zt=lim rise=1
meas ac bw_hz when zt=lim fall=last
let bw_mhz = bw_hz / 1e6
let fhp_khz = fhp_hz / 1e3
let peaking_db = zpeak - zt_10mhz_dbohm
let booster = mag(v(xdut.xcore.x) / v(in))
meas ac a1_10mhz find booster at=10e6
print zt_10mhz_dbohm bw_mhz peaking_db fhp_khz
wrdata ac_zt.txt zt

* Wafer test, photodiode not yet bonded
alter cphotodiode = 1e-21
ac dec 20 1e6 20e9
let zt_pad = vdb(out)
meas ac zt_pad_10mhz find zt_pad at=10e6
let lim_pad = zt_pad_10mhz - 3
meas ac bw_pad_hz when zt_pad=lim_pad fall=last
let bw_pad_mhz = bw_pad_hz / 1e6
print bw_pad_mhz

* IP's own input impedance, pad removed too
alter cpad = 1e-21
ac lin 1 100e6 100e6
let zin_100mhz_ohm = mag(v(in))
let zin_100mhz_deg = 180 / pi * ph(v(in))
print zin_100mhz_ohm zin_100mhz_deg
.endc
.end
