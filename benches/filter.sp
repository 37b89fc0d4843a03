filter: supply filters' ripple transfer at 100 MHz and their drops, each loaded with its branch's current
.include spice/nirs_filter.spice

vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
xdut vdd vss vdd_core vdd_buf vdd_servo nirs_filter

* BRANCH CURRENTS
* The core's R1, replica and header, the buffer's follower and the servo, at tt
icore vdd_core vss dc 0.63m
ibuf vdd_buf vss dc 0.4m
iservo vdd_servo vss dc 23u

.control
op
let core_drop_mv = 1e3 * (v(vdd) - v(vdd_core))
let buf_drop_mv = 1e3 * (v(vdd) - v(vdd_buf))
let servo_drop_mv = 1e3 * (v(vdd) - v(vdd_servo))
print core_drop_mv buf_drop_mv servo_drop_mv
ac lin 1 100e6 100e6
let core_100mhz_db = vdb(vdd_core)
let buf_100mhz_db = vdb(vdd_buf)
let servo_100mhz_db = vdb(vdd_servo)
print core_100mhz_db buf_100mhz_db servo_100mhz_db
.endc
.end
