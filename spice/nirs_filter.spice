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
* MIM units over both rows, bottom plates (c1) on the filtered node
xmim_core1 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF each, 126 pF in all over the MOS rows
xmim_core2 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core3 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core4 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core5 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core6 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core7 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core8 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core9 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core10 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core11 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core12 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core13 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core14 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core15 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core16 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core17 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core18 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core19 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core20 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core21 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core22 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core23 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core24 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core25 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core26 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core27 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core28 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core29 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core30 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core31 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core32 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core33 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core34 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core35 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core36 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core37 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core38 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core39 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core40 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core41 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core42 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core43 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core44 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core45 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core46 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core47 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core48 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core49 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core50 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core51 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core52 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core53 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core54 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core55 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core56 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core57 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core58 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core59 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core60 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core61 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core62 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core63 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core64 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core65 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core66 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core67 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core68 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core69 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core70 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core71 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core72 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core73 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core74 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core75 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core76 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core77 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core78 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core79 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core80 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core81 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core82 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core83 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core84 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core85 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core86 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core87 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core88 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core89 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core90 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core91 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core92 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core93 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core94 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core95 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core96 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core97 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core98 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit
xmim_core99 vss vdd_core sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ repeated unit

* BUFFER SUPPLY
* The follower's drain passes 5 to 8 % of the ripple through its output conductance and has about 1 V to spare.
xr_buf vdd vdd_buf vss sky130_fd_pr__res_high_po_5p73 l=7.6 $ 503 ohm, 0.2 V at 400 uA
xcap_buf vss vdd_buf vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=2 ad=34.8 as=69.6 pd=240.6 ps=481.2 $ 19 pF, corner near 17 MHz

* SERVO SUPPLY
* At 100 MHz the servo's second stage follows vdd through its Miller capacitor and moves the sink's gate.
xr_servo vdd vdd_servo vss sky130_fd_pr__res_high_po_1p41 l=7.5 $ 2 kohm, about 45 mV at the servo's 23 uA
xcap_servo vss vdd_servo vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 9.4 pF, corner near 8 MHz
.ends
