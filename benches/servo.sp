servo: ambient servo loop gain, broken between vo and the servo input
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

* LEAVES WIRED AS THE TOP, WITH THE SERVO INPUT BROKEN OUT
xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xfilter vdd vss vdd_core vdd_buf vdd_servo nirs_filter
xcore vdd_core vss in vo vset nb en_bias nirs_core
xservo vdd_servo vss vo_servo vset in en_servo hold nirs_servo
xbuf vdd_buf vss vo out nbuf en_buf nirs_buffer
xinj vdd vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector

* ROUTES OF THE DRAWN TOP
.include benches/routes.spice
xroutes dac0 dac1 dac2 dac3 en_bias en_buf en_inj en_servo hold idac in iref nb nbuf out step vdd_buf vdd_core
+ vdd_servo vhi vlo vo vset vss nirs_routes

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
ac dec 40 1 1e9
let loop = -v(vo) / v(vo_servo)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc_hz
let pm_deg = 180 + phase_fc
let fc_khz = fc_hz / 1e3
print pm_deg fc_khz dc_gain_db
wrdata servo_loop.txt loop
.endc
.end
