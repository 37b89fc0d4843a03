top: bandwidth of the drawn IP at the buffer output
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc {iamb}
isignal bench in dc 0 ac 1

* The top is simulated as one flat extraction, so only its ports are probed.
.control
op
let v_in = v(in)
let v_out = v(out)
print v_in v_out

ac dec 20 100 20e9
let zt = vdb(out)
meas ac zt_10mhz_dbohm find zt at=10e6
let lim = zt_10mhz_dbohm - 3
meas ac bw_hz when zt=lim fall=last
let bw_mhz = bw_hz / 1e6
print zt_10mhz_dbohm bw_mhz
.endc
.end
