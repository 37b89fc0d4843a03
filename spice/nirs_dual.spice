* SUPPLY FEED
* A channel's two bond wires and its 25.4 pF of decoupling ring near 700 MHz with a Q near 20. A
* resistor in the channel's supply feed, ahead of its decoupling, damps it (design notes, Bond wires
* and the channel's decoupling). Keep the unit count equal to feed_units of the dual's layout script.
.subckt nirs_feed vdd feed vss
xr1 vdd feed vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ 107.6 ohm unit, 22 in parallel make 4.9 ohm to damp the supply resonance; 1.2 mA a channel drops about 6 mV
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
.subckt nirs_dual vdd_a vss_a vdd_b vss_b in_a out_a in_b out_b
+ iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
* Each channel is a whole nirs_tia with its own bias tree and decoupling, so no bias line, supply or
* ground is shared between the measurement and the reference channel.
xa vdd_feed_a vss_a in_a out_a iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ nirs_tia
xb vdd_feed_b vss_b in_b out_b iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
+ nirs_tia

* SUPPLY FEED
xfeed_a vdd_a vdd_feed_a vss_a nirs_feed
xfeed_b vdd_b vdd_feed_b vss_b nirs_feed
.ends
