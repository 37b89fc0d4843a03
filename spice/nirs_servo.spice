.subckt nirs_servo vdd vss vo vset sink en hold

* CONTROL DECODE
xen_inv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xen_inv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge
xen_buf_n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xen_buf_p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge
xhold_inv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_inv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge
xhold_buf_n holdp holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_buf_p holdp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge
* The park gate has a slow edge to limit the kick into vo. Releasing hold moves the tail by about 0.5 V,
* which couples into vo through the pair's gate capacitance.
xpark_inv_n park holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for a slow edge
xpark_inv_p park holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for a slow edge

* REFERENCE
* The reference current is (vdd - Vgs) / R. Its rise with supply and at the fast corner offsets the fall of the
* input pair's gm/Id when hot, which keeps the loop crossover within its window without a self-biased loop.
xref_switch ref_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop under 10 mV at 4 uA
xref_res ref_top nbias vss sky130_fd_pr__res_high_po_0p35 l=258 $ 240 kohm sets about 4.4 uA at tt
xref_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror matching
xref_clamp nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirror off when disabled
* The reference diode's noise reached the sink through the tail and the second-stage load,
* so their gates take the line through a low-pass below 100 kHz.
xnbias_res nbias nbias_filtered vss sky130_fd_pr__res_high_po_0p35 l=1000.05 $ 925 kohm in thirty straight units, with 2 pF a corner near 85 kHz and a 2 us start
xnbias_cap1 nbias_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ two 1 pF units, a larger C rather than R keeps the resistor's own noise low
xnbias_cap2 nbias_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit

* INPUT ISOLATION AND SET-POINT FILTER
* The pair's 0.14 pF of gate would sit on vo behind R1 and change when hold parks the tail, so the
* test-mode bandwidth read up to 11 % above the normal-mode .ac. The resistors hide it above about 15 MHz.
* vset carries the nb line's noise at 13 R1 and is no part of the loop, so it is filtered hard.
xin_res_plus vo vo_filtered vss sky130_fd_pr__res_high_po_0p35 l=100 $ 93 kohm, pole near 15 MHz with the pair's gate, 100 times the crossover
xin_res_minus vset vset_mid vss sky130_fd_pr__res_high_po_0p35 l=100 $ matched to xin_res_plus and drawn beside it
xvset_res vset_mid vset_filtered vss sky130_fd_pr__res_high_po_0p35 l=566.7 $ with xin_res_minus 620 kohm in all
xvset_cap1 vset_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ four 1 pF units put the set-point corner near 64 kHz, which settles within 1 mV by 20 us after power-up
xvset_cap2 vset_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit
xvset_cap3 vset_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit
xvset_cap4 vset_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ repeated unit

* OTA FIRST STAGE
xtail tail nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 0.16 of the reference, about 0.7 uA, crossover near 140 kHz keeps the second pole twenty times above it
xin_minus mirror vset_filtered tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.35 uA, gm about 6 uS
xin_plus stage1 vo_filtered tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xin_minus
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low Vsg, the pair needs headroom under a vo only 0.45 V below vdd
xload_out stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xload_diode
* In hold the tail current is steered into vdd, so the integrator node floats and keeps its charge on the Miller
* capacitor. The output then holds the value that the hold capacitor froze, which keeps the release step small.
xpark vdd park tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the pair, takes the whole tail at a full-swing gate
xmirror_off mirror enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xstage1_off stage1 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps xsecond off when disabled

* OTA SECOND STAGE
* The first stage's output cannot fall below the pair's tail, about 0.5 V at ss, 1.7 V and -20 C, so this
* device must carry its load with 1.1 to 1.2 V of Vsg there. At W 32 and L 1 it gave only 13 uA and the sink turned off.
xsecond drive stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ eight times the W/L of the first cut, so it carries its 20 uA with 1.1 V of Vsg at ss, 1.7 V and -20 C
xsecond_load drive nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 4.5 times the reference
xmiller1 stage1 drive sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.75 $ four units make 3.4 pF, which centres the crossover in its window over corners and ambient
xmiller2 stage1 drive sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.75 $ repeated unit
xmiller3 stage1 drive sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.75 $ repeated unit
xmiller4 stage1 drive sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.75 $ repeated unit
xdrive_off drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* HOLD
* The switch passes 0.8 to 1.15 V. At ss, 1.7 V and -20 C both halves are weakest near 0.95 V, and with
* W 4 the switch and the hold capacitor made a pole at 1.1 MHz, whose phase above crossover gave the servo's
* sensitivity 1.06 dB of peaking. W 16 moves that pole to about 4.5 MHz.
xhold_n drive holdb gate vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9 $ with the pfet about 6 kohm at 0.95 V at ss and -20 C, 28 kohm at W 4
xhold_p drive holdp gate vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.8 pd=17.32 ps=25.9 $ same size as the nfet to cancel part of its charge injection
xhold_cap1 gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5 $ four units make 4 pF, which holds the gate and filters the OTA noise above 3 MHz
xhold_cap2 gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5 $ repeated unit
xhold_cap3 gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5 $ repeated unit
xhold_cap4 gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22.5 $ repeated unit
xgate_off gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink off when disabled

* SINK
xsink sink gate degen vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 100 um2 of gate puts flicker near a quarter of the thermal power at 1 MHz
xsink_res degen vss vss sky130_fd_pr__res_high_po_0p69 l=4.67 $ 2.2 kohm sets about 0.3 mS and 0.18 V at 80 uA

.ends
