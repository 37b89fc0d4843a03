core: bandwidth of the core at vo with the photodiode, the servo closed and the buffer as its load
.include spice/nirs_bias.spice
.include spice/nirs_servo.spice
.include spice/nirs_buffer.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xcore vdd vss in vo vset nb en_bias nirs_core
xservo vdd vss vo vset in en_servo hold nirs_servo
xbuf vdd vss vo out nbuf en_buf nirs_buffer

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc {iamb}
isignal bench in dc 0 ac 1

.control
op
ac dec 20 1e6 20e9
let zvo = vdb(vo)
meas ac zvo_10mhz_dbohm find zvo at=10e6
let lim = zvo_10mhz_dbohm - 3
meas ac bw_hz when zvo=lim fall=last
let bw_mhz = bw_hz / 1e6
print zvo_10mhz_dbohm bw_mhz
.endc
.end
