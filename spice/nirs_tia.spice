.subckt nirs_tia vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xcore vdd vss in vo vset nb en_bias nirs_core
xservo vdd vss vo vset in en_servo hold nirs_servo
xbuf vdd vss vo out nbuf en_buf nirs_buffer
xinj vdd vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector
.ends
