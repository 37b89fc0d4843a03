.subckt nirs_overload vdd vss in vo vset nb en ovl

* ENABLE DECODE
xen_inv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static pin
xen_inv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static pin

* BIAS FROM THE CORE LINE
xmcopy pd nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of the nb diode, 20 uA
xmpdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet turn-around, 20 uA
xmpsource vs pd vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 13.75 uA nominal, the input replica's 12.5 uA and the clamp replica's 1 uA

* INPUT LEVEL REPLICA
* One finger of the core's booster M2 at its share of the current, on six times M2's degeneration, so that
* vrep follows the input's level over process and temperature.
xmin vrep vrep sr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of M2's 24 fingers
xrsr1 sr sr1 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ M2's degeneration unit, six in series for a 24th of the current
xrsr2 sr1 sr2 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsr3 sr2 sr3 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsr4 sr3 sr4 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsr5 sr4 sr5 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsr6 sr5 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit

* CLAMP MARGIN AND REPLICA
xrmargin vs vrep vss sky130_fd_pr__res_high_po_0p35 l=15.5 $ about 16 kohm at tt, at 12.5 uA it puts the clamp's onset 0.2 V above the input level
xmreplica vg vg vs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a tenth of the clamp, so the clamp carries 12.5 uA where in reaches vs
xmsink vg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of the nb diode's W/L, 1.04 uA at tt
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ 1 pF holds the gate while a flash pulls in up by 0.6 V in a nanosecond
xmvg_off vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate to vss in Off mode, where the clamp alone holds in

* INPUT CLAMP
* Source on in, drain on vss, well on vdd: the excess photocurrent flows through the channel to vss and
* no junction on in can forward-bias into the well.
xmclamp vss vg in vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=17.4 as=14.5 pd=123.5 ps=102.9 $ 2 mA at under 1.3 V, in on the five inner strips for less junction on in

* FLAG INPUT FILTERS
* A 104 kohm resistor and 0.5 pF on each input keep the 100 MHz signal at vo, up to 66 mV peak, under
* 2.5 mV at the pair. Each resistor is five 20 um units in series, drawn on their side beside the pins.
xrvo1 vo vo_1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ 104 kohm in five units at tt, only this unit's near end touches vo
xrvo2 vo_1 vo_2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvo3 vo_2 vo_3 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvo4 vo_3 vo_4 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvo5 vo_4 vo_filtered vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvset1 vset vset_1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ matched to xrvo unit for unit
xrvset2 vset_1 vset_2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvset3 vset_2 vset_3 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvset4 vset_3 vset_4 vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xrvset5 vset_4 vset_filtered vss sky130_fd_pr__res_high_po_0p35 l=20 $ repeated unit
xcvo vo_filtered vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 3.1 MHz with xrvo
xcvset vset_filtered vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched to xcvo

* COMPARATOR
* The threshold is the tail's half current on a resistor in the vo side's source, 13 mV rising and 9.6 mV
* falling at tt, which sit above the 4-sigma offset of the servo's and this pair together.
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of the nb diode's W/L, 1.04 uA at tt
xin_vo stage1 vo_filtered source_vo vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large for a low offset
xin_vset mirror vset_filtered tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin_vo
xrthreshold source_vo threshold_mid vss sky130_fd_pr__res_high_po_0p35 l=15.5 $ about 16 kohm at tt, the falling threshold near 9.6 mV at half the tail
xrhysteresis threshold_mid tail vss sky130_fd_pr__res_high_po_0p35 l=5.2 $ 3.5 mV more at tt while the flag is low
xmhysteresis threshold_mid ovl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts xrhysteresis while the flag is high
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, vo sits only 0.47 V under vdd at ss, 1.7 V and -20 C
xload_out stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xload_diode
xstage1_off stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage off when disabled
xsecond decision stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, so it trips near the mirror's level and adds no offset
xsecond_load decision nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of the nb diode's W/L, 1.04 uA at tt
xdecision_off decision enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag low when disabled

* OUTPUT
xinv1_p flagb decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xinv1_n flagb decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xinv2_p ovl flagb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin
xinv2_n ovl flagb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pin
.ends
