.subckt nirs_core vdd vss in vo vset nb en

* ENABLE DECODE
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static pin
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static pin

* INPUT COMMON GATE AND LOAD
xm1 vo x in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt for gate-side headroom, kept narrow because Cgd1 is Miller-multiplied onto node X
xr1 vdd vo vss sky130_fd_pr__res_high_po_1p41 l=8.36 $ 2.2 kohm sets 67 dBohm, 0.57 V drop at 260 uA

* BOOSTER A1
xmph rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ enable header, wide so its drop stays near 20 mV
xr2 rtop x vss sky130_fd_pr__res_high_po_1p41 l=10.5 $ 2.7 kohm sets a1 near 4.5 against 600 ohm in the source, node X pole for damping
xm2 x in s2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ lvt keeps the input node low, 2.5 uA/um at 150 uA
xrs2a s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ two degeneration units in parallel, 277 ohm, so a1 follows R2/Rs2 more than the supply
xrs2b s2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit

* NEGATIVE-RC PATH A2
xm3 x vo s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long and narrow so gm3 R2 stays under half the eq. 10 bound
xr3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kohm degeneration, gm3 R3 near 0.4
xc3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 13 fF puts the degeneration zero on the first pole

* INPUT SINK MB WITH FILTERED GATE
xmcp pd1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of the nb reference, 20 uA
xmpd pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pfet turn-around, 20 uA
xmpm nbl pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pfet turn-around, 20 uA
xmdl nbl nbl sl vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of Mb, same density
xrsl1 sl sl1 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ degeneration unit, 554 ohm, twelve in series match Mb's one unit
xrsl2 sl1 sl2 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl3 sl2 sl3 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl4 sl3 sl4 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl5 sl4 sl5 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl6 sl5 sl6 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl7 sl6 sl7 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl8 sl7 sl8 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl9 sl8 sl9 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl10 sl9 sl10 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl11 sl10 sl11 vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrsl12 sl11 vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ repeated unit
xrf nbl nbf vss sky130_fd_pr__res_high_po_0p35 l=350.8 $ 350 kohm with 4.6 pF filters the bias line below 100 kHz
xcf nbf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF filter capacitor
xmb in nbf sb vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ twelve fingers of the diode, 240 uA, leaves the servo about 30 uA, L of 1 um for flicker
xrsb sb vss vss sky130_fd_pr__res_high_po_1p41 l=1.2 $ one degeneration unit, 554 ohm, 0.12 V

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
xmrep vset nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of nb, 20 uA through 13 R1 units sets I1 = 260 uA

* OFF STATE
xmclamp in enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds in near vss under 50 uA of light
xmxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns M1 off

* WIRE LOADS
cwire_in in vss 30f $ estimated wiring of the input bus
cwire_vo vo vss 8f $ estimated wiring
cwire_x x vss 5f $ estimated wiring
.ends
