* SUPPLY DAMPING
* A channel's two bond wires and its 25.4 pF of decoupling ring near 700 MHz with a Q near 20. Nine
* ohm in series with 49 pF across vdd and vss damps it (design notes, Bond wires and the channel's
* decoupling).
.subckt nirs_damping vdd vss
xr1 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ 107.6 ohm unit, 12 in parallel make 9.0 ohm; the 68 ohm end dominates, so short units
xr2 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr3 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr4 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr5 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr6 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr7 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr8 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr9 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr10 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr11 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xr12 vdd damping vss sky130_fd_pr__res_high_po_5p73 l=0.7 $ repeated unit
xc1 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 1.97 pF in inversion, 25 make 49.2 pF; long L keeps the device count low
xc2 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc3 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc4 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc5 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc6 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc7 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc8 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc9 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc10 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc11 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc12 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc13 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc14 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc15 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc16 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc17 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc18 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc19 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc20 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc21 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc22 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc23 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc24 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
xc25 vss damping vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ repeated unit
.ends
.subckt nirs_dual vdd_a vss_a vdd_b vss_b in_a out_a in_b out_b
+ iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
* Each channel is a whole nirs_tia with its own bias tree and decoupling, so no bias line, supply or
* ground is shared between the measurement and the reference channel.
xa vdd_a vss_a in_a out_a iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ nirs_tia
xb vdd_b vss_b in_b out_b iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
+ nirs_tia

* SUPPLY DAMPING
xdamping_a vdd_a vss_a nirs_damping
xdamping_b vdd_b vss_b nirs_damping
.ends
