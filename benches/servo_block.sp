servo_block: servo transconductance from vo to the sink current at 150 kHz, about the closed loop's operating point
.include spice/nirs_bias.spice
.include spice/nirs_core.spice
.include spice/nirs_buffer.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

* LEAVES AROUND THE SERVO, ITS INPUT BROKEN OUT
xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xcore vdd vss in vo vset nb en_bias nirs_core
xservo vdd vss vo_servo vset sink en_servo hold nirs_servo
xbuf vdd vss vo out nbuf en_buf nirs_buffer
vsink sink in 0

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it above 1 Hz.
lbreak vo vo_servo 1e6
cbreak vo_servo vprobe 1
vprobe vprobe 0 dc 0 ac 1

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc {iamb}

.control
op
let sink_ua = 1e6 * i(vsink)
print sink_ua
ac lin 1 150e3 150e3
let gm_150khz_us = 1e6 * mag(i(vsink)) / mag(v(vo_servo))
print gm_150khz_us
.endc
.end
