.subckt nirs_injector vdd vss in idac vlo vhi en dac3 dac2 dac1 dac0 step

* ENABLE AND BIT DECODE
xinv_en_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xinv_en_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xinv_enb_n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xinv_enb_p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
* bit 0
xnand0_na select0_n enable nand0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand0_nb nand0_mid dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand0_pa select0_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xnand0_pb select0_n dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xsel0_n select0 select0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xsel0_p select0 select0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
* bit 1
xnand1_na select1_n enable nand1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand1_nb nand1_mid dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand1_pa select1_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xnand1_pb select1_n dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xsel1_n select1 select1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xsel1_p select1 select1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
* bit 2
xnand2_na select2_n enable nand2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand2_nb nand2_mid dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand2_pa select2_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xnand2_pb select2_n dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xsel2_n select2 select2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xsel2_p select2 select2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
* bit 3
xnand3_na select3_n enable nand3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand3_nb nand3_mid dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice minimum
xnand3_pa select3_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xnand3_pb select3_n dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static
xsel3_n select3 select3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static
xsel3_p select3 select3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static

* DAC REFERENCE
* Five diodes share the 20 uA from the bias tree, so each sets the 4 uA of one unit.
xref1 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ unit device, long for low output conductance, wide so idac stays above 0.4 V at 1.7 V and -20 C
xref2 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ repeated unit
xref3 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ repeated unit
xref4 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ repeated unit
xref5 idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ repeated unit

* DAC UNIT SOURCES
xunit0 drain0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit1 drain1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit2 drain1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit3 drain2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit4 drain2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit5 drain2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit6 drain2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit7 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit8 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit9 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit10 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit11 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit12 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit13 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA
xunit14 drain3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the reference diodes, 4 uA

* DAC STEERING
* The dump side goes straight to vss. Its switch saturates like the one into in, so the unit drain stays put.
xsteer0_in in select0_n drain0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W scales with the bit current, saturated when on so it cascodes the units
xsteer0_dump vss select0 drain0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as its pair
xsteer1_in in select1_n drain1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W scales with the bit current, saturated when on so it cascodes the units
xsteer1_dump vss select1 drain1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xsteer2_in in select2_n drain2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W scales with the bit current, saturated when on so it cascodes the units
xsteer2_dump vss select2 drain2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its pair
xsteer3_in in select3_n drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W scales with the bit current, saturated when on so it cascodes the units
xsteer3_dump vss select3 drain3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as its pair

* STEP DRIVE
xnand_step_na step_n enable nand_step_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edges on step_n, so the pass gate and drive1 delay it alike
xnand_step_nb nand_step_mid step vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, as xnand_step_na
xnand_step_pa step_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising step_n as fast as the falling one
xnand_step_pb step_n step vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising step_n as fast as the falling one
xdrive1_n drive1 step_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper into drive2
xdrive1_p drive1 step_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper into drive2
* The pass gate stands in for drive1 on the other path, so drive and drive_n switch together and the two
* switches' gate kicks on the plate cancel. The old chain made drive one inverter late, so the plate floated
* between the switches and dipped by 0.85 of the step before every rising edge.
xpass_n step_n_late vdd step_n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ same delay as drive1 into the same load, trimmed on the extracted plate
xpass_p step_n_late vss step_n vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ twice the nfet
* The last stages pull up harder than they pull down, so on either edge the switch that turns on crosses
* before the one that turns off. The opening switch's channel charge then flows into a plate already tied
* to the new level. With equal pulls it dipped the rising plate by 9 % of the step at ff_cold.
xdrive2_n drive_n drive1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ weak pull-down, trimmed on the extracted plate
xdrive2_p drive_n drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ strong pull-up for the leading edge
xdrive3_n drive step_n_late vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ equal to drive2, so both lines see the same drive
xdrive3_p drive step_n_late vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ equal to drive2, so both edges line up
* Weak cross-coupled pair: whichever phase leads pulls the other along, so the two lines stay aligned.
* It is sized against the switches: with switches of W 30 this pair pushed the rising plate the wrong way by a
* quarter of the step.
xalign1_n drive drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak beside drive3
xalign1_p drive drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak beside drive3
xalign2_n drive_n drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak beside drive2
xalign2_p drive_n drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak beside drive2

* LOW-SWING SWITCHES
xhigh_n plate drive vhi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt for overdrive at levels near 0.4 V, narrow because its channel charge lands on the level and does not scale with the step
xlow_n plate drive_n vlo vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the vhi switch

* STEP CAPACITOR AND DECOUPLING
xstep in plate sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF for a 10 fC step, bottom plate (c1) on the driven side
xdecouple_hi0 vhi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_hi1 vhi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_hi2 vhi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_hi3 vhi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_lo0 vlo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_lo1 vlo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_lo2 vlo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
xdecouple_lo3 vlo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 4 pF per level, so a 10 fC step pulls it by under 3 mV
.ends
