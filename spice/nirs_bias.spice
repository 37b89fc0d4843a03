.subckt nirs_bias vdd vss iref en nb nbuf idac vlo vhi

* ENABLE DECODE
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, static pin
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter, static pin
xminv2p enq enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true-polarity copy for the pfet rail switches
xminv2n enq enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ true-polarity copy for the pfet rail switches

* MASTER REFERENCE
* The master and its two copies are self-cascoded stacks, so the DAC copy holds its ratio where idac sits
* 0.5 V below the master's drain at 1.7 V.
xmref iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 20 uA bench current
xmref_low ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower half of the stack

* PFET TURN-AROUND
xmn1 pm iref n1_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack copy, 20 uA
xmn1_low n1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower half of the stack
xmpd pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA diode, 0.2 V of overdrive
xmpnb nb pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA into the core's line
xmpbuf nbuf pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA into the buffer's own line
xmpstep vhi pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA into the step ladder

* CORE LINE
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit diode of the core's mirrors, the size of their copies

* BUFFER LINE
xmnbuf nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode of the buffer's sink

* DAC LINE
* The DAC's pfet reference diodes sit in the injector, in one array with its units.
xmnpb idac iref pb_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack copy, 20 uA handed to the injector
xmnpb_low pb_mid iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower half of the stack

* STEP LEVELS
xrstep vhi vlo vss sky130_fd_pr__res_high_po_0p35 l=4.1 $ 5 kohm at 20 uA, 0.1 V between the levels
xrlo1 vlo rl1 vss sky130_fd_pr__res_high_po_0p35 l=8.4 $ 18 kohm in two pieces, vlo near 0.37 V, where the lvt switches keep their overdrive at ss_cold
xrlo2 rl1 vss vss sky130_fd_pr__res_high_po_0p35 l=8.4 $ second half

* DISABLE
xmoffref iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the master line down, carries the bench current when off
xmoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down
xmoffnbuf nbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down
xmoffpm pm enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up, pfet mirrors off
xmoffpb idac enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up, DAC off
.ends
