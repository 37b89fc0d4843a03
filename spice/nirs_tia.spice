.subckt nirs_tia vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
xbias vdd_feed vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xfilter vdd_feed vss vdd_core vdd_buf vdd_servo nirs_filter
xcore vdd_core vss in vo vset nb en_bias nirs_core
xservo vdd_servo vss vo vset in en_servo hold nirs_servo
xbuf vdd_buf vss vo out nbuf en_buf nirs_buffer
xinj vdd_feed vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector

* SUPPLY FEED
xfeed vdd vdd_feed vss nirs_feed

* SUPPLY DECOUPLING
xdecouple1 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ supply decoupling in the free area right of the injector, 20 units make 25.4 pF
xdecouple2 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple3 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple4 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple5 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple6 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple7 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple8 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple9 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple10 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple11 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple12 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple13 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple14 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple15 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple16 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple17 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple18 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple19 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xdecouple20 vdd_feed vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
.ends

* SUPPLY FEED
* The supply's and the ground's bond wires and the 25.4 pF of decoupling ring near 700 MHz with a Q
* near 20. A resistor in the supply feed, ahead of the decoupling, damps them (design notes, Bond wires
* and the channel's decoupling). Keep the unit count equal to feed_units of the top's layout script.
.subckt nirs_feed vdd feed vss
xr1 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ 107.6 ohm unit, 22 in parallel make 4.9 ohm to damp the supply resonance; the IP's 1.2 mA drops about 6 mV
xr2 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr3 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr4 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr5 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr6 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr7 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr8 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr9 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr10 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr11 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr12 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr13 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr14 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr15 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr16 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr17 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr18 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr19 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr20 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr21 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr22 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
.ends
