.subckt nirs_core vdd vss in vo vset nb en

* ENABLE DECODE
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static pin
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static pin

* INPUT COMMON GATE AND LOAD
xm1 vo x in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt for gate-side headroom, kept narrow because Cgd1 is Miller-multiplied onto node X
xr1 vdd vo vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ 2.2 kohm sets 67 dBohm, 0.57 V drop at 260 uA

* BOOSTER A1
* M2 and its resistors are scaled twice from the first cut at the same a1 and drops, which halves the
* booster's input noise voltage for about 0.3 mW more at tt.
xmph rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ enable header, wide so its drop stays near 20 mV
xr2 rtop x vss sky130_fd_pr__res_high_po_1p41 l=4.66 $ 1.35 kohm sets a1 of 3.5 to 4.5 against 300 ohm in the source, node X pole for damping
xm2 x in s2 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ lvt keeps the input node low, 2.5 uA/um at 300 uA
xrs2a s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ four degeneration units in parallel, 139 ohm, so a1 follows R2/Rs2 more than the supply
xrs2b s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrs2c s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrs2d s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit

* NEGATIVE-RC PATH A2
xm3 x vo s3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow so gm3 R2 stays under half the eq. 10 bound, W doubled with R2 halved
xr3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kohm degeneration, gm3 R3 near 0.4
xc3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF, with the wiring on s3 it centres the degeneration zero's spread over the corners on the first pole

* INPUT SINK MB WITH FILTERED GATE
* Mb is 10 fingers against the replica's 13 units, so the servo's standing current is about 70 uA nominal
* and stays above 10 uA over corners and mismatch. The mirror devices on this path and the replica's have
* four times the first cut's area, which halves the spread of that difference.
xmcp pd1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of the nb reference, 20 uA
xmpd pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet turn-around, 20 uA
xmpm nbl pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet turn-around, 20 uA
xmdl nbl nbl sl vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one finger of Mb, drawn between its two halves
xrsl1 sl sl1 vss sky130_fd_pr__res_high_po_1p41 l=4 $ degeneration unit, 1.2 kohm, ten in series match Mb's one unit
xrsl2 sl1 sl2 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl3 sl2 sl3 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl4 sl3 sl4 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl5 sl4 sl5 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl6 sl5 sl6 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl7 sl6 sl7 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl8 sl7 sl8 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl9 sl8 sl9 vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrsl10 sl9 vss vss sky130_fd_pr__res_high_po_1p41 l=4 $ repeated unit
xrf nbl nbf vss sky130_fd_pr__res_high_po_0p35 l=350.8 $ 350 kohm with 4.6 pF filters the bias line below 100 kHz
xcf1 nbf vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ four 1 pF units make the 4 pF filter, because one plate would exceed the MIM rules
xcf2 nbf vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit
xcf3 nbf vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit
xcf4 nbf vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit
xmba in nbf sb vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ five fingers of the diode, L 2 for flicker and matching
xmbb in nbf sb vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ other half, 200 uA in all
xrsb sb vss vss sky130_fd_pr__res_high_po_1p41 l=4 $ one degeneration unit, 1.2 kohm and 0.24 V, large so Mb's current noise stays low

* SET-POINT REPLICA
xrrep1 vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ R1 unit, thirteen in series beside R1
xrrep2 rp1 rp2 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep3 rp2 rp3 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep4 rp3 rp4 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep5 rp4 rp5 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep6 rp5 rp6 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep7 rp6 rp7 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep8 rp7 rp8 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep9 rp8 rp9 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep10 rp9 rp10 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep11 rp10 rp11 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep12 rp11 rp12 vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xrrep13 rp12 vset vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ repeated unit
xmrep vset nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of nb, 20 uA through 13 R1 units sets I1 = 260 uA

* OFF STATE
xmclamp in enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds in near vss under 50 uA of light
xmxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns M1 off
.ends
