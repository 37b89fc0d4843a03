bias: currents that the bias tree hands to its receivers, from a 20 uA bench current
.param supply_start=1 supply_ramp=1n

xbias vdd vss iref en nb nbuf idac vlo vhi nirs_bias

* SUPPLY, ENABLE AND BENCH CURRENT
vsupply vdd 0 dc {vdd}
vground vss 0 0
ven en 0 {vdd}
iref vdd iref dc 20u
rref_source vdd iref 10meg

* INJECTOR'S DAC REFERENCE
* Same geometry as xref1 to xref5 in nirs_injector, so idac settles where the DAC holds it.
vidac idac idac_load 0
xref1 idac_load idac_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref2 idac_load idac_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref3 idac_load idac_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref4 idac_load idac_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref5 idac_load idac_load vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* RECEIVER COPIES WITH HELD DRAINS
* A receiver-sized diode on nb or nbuf would split the tree's own diode current, so each line drives
* a mirror copy instead. 0.51 V is the core's pfet turn-around (pd1), 1.22 V its set-point replica
* (vset) and 0.52 V the buffer output, all from the IP's operating point at tt.
xcopy_nb nb_drain nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vnb_drain nb_drain 0 0.51
xcopy_nb_replica nb_replica nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vnb_replica nb_replica 0 1.22
xcopy_nbuf nbuf_drain nbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vnbuf_drain nbuf_drain 0 0.52

.control
op
let idac_ua = -1e6 * i(vidac)
let nb_ua = -1e6 * i(vnb_drain)
let nb_replica_ua = -1e6 * i(vnb_replica)
let nbuf_ua = -1e6 * i(vnbuf_drain)
let step_mv = 1e3 * (v(vhi) - v(vlo))
let vlo_v = v(vlo)
let idac_v = v(idac)
print idac_ua nb_ua nb_replica_ua nbuf_ua step_mv vlo_v idac_v
.endc
.end
