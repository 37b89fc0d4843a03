.subckt nirs_filter vdd vss vdd_core vdd_buf vdd_servo

* CORE SUPPLY
* R1, its replica and R2's header share this node, so the servo's set point follows any drop. The
* resistance stays near 2 % of R1, because the transimpedance rises by that ratio below the corner.
xr_core1 vdd vdd_core vss sky130_fd_pr__res_high_po_5p73 l=2 $ four units in parallel make 46 ohm, 29 mV at 0.63 mA
xr_core2 vdd vdd_core vss sky130_fd_pr__res_high_po_5p73 l=2 $ repeated unit
xr_core3 vdd vdd_core vss sky130_fd_pr__res_high_po_5p73 l=2 $ repeated unit
xr_core4 vdd vdd_core vss sky130_fd_pr__res_high_po_5p73 l=2 $ repeated unit
* Fingers of L 10 keep the channel and gate resistance near a fifth of the reactance at 100 MHz. Each
* device has at most three fingers in its own tap ring, so no n-diffusion lies 15 um from a tap.
xcap_core_a vss vdd_core vss vss sky130_fd_pr__nfet_01v8 w=3600 l=10 nf=30 ad=696 as=696 pd=4811.6 ps=4811.6 $ lower row, ten three-finger devices, 283 pF in inversion
xcap_core_b vss vdd_core vss vss sky130_fd_pr__nfet_01v8 w=3240 l=10 nf=27 ad=626.4 as=626.4 pd=4330.4 ps=4330.4 $ upper row, nine devices, 255 pF, 538 pF in all

* BUFFER SUPPLY
* The follower's drain passes 5 to 8 % of the ripple through its output conductance and has about 1 V to spare.
xr_buf vdd vdd_buf vss sky130_fd_pr__res_high_po_5p73 l=7.6 $ 503 ohm, 0.2 V at 400 uA
xcap_buf vss vdd_buf vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=2 ad=34.8 as=69.6 pd=240.6 ps=481.2 $ 19 pF, corner near 17 MHz

* SERVO SUPPLY
* At 100 MHz the servo's second stage follows vdd through its Miller capacitor and moves the sink's gate.
xr_servo vdd vdd_servo vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 kohm, about 45 mV at the servo's 23 uA
xcap_servo vss vdd_servo vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 9.4 pF, corner near 8 MHz
.ends
