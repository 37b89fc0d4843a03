.subckt nirs_tia vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xfilter vdd vss vdd_core vdd_buf vdd_servo nirs_filter
xcore vdd_core vss in vo vset nb en_bias nirs_core
xservo vdd_servo vss vo vset in en_servo hold nirs_servo
xbuf vdd_buf vss vo out nbuf en_buf nirs_buffer
xinj vdd vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector

* SUPPLY DECOUPLING
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ supply decoupling in the free area right of the injector, 20 units make 25.4 pF
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
.ends
