.subckt nirs_buffer vdd vss vo out nbuf en

* FOLLOWER AND SINK
xfollower vdd vo out vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ minimum L for gm, W keeps out near 0.3 V at ss_cold while adding only about 15 fF to vo
xsink out gate_filtered vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 20 units of the nbuf diode for 400 uA, saturated down to 0.3 V

* SINK GATE SWITCH
xpassn nbuf enable gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DC path only, small to keep charge off nbuf
xpassp nbuf enable_n gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a symmetric pass gate
xclamp gate_filtered enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the filtered sink gate in a few microseconds

* SINK GATE FILTER
* The nbuf diode's noise, copied twentyfold, lands straight on out, so the line is filtered below 200 kHz.
xfilter_res gate gate_filtered vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm
xfilter_cap gate_filtered vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, with the sink's 0.45 pF gives 310 kHz

* ENABLE DECODE
xinv1n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
xinv1p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum size
xinv2n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
xinv2p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum size

.ends
