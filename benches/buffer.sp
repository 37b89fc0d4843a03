buffer: bandwidth of the output buffer into 150 fF from the core's output resistance
.include spice/nirs_bias.spice

xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xbuf vdd vss vo out nbuf en_buf nirs_buffer

* SUPPLY AND BENCH CURRENT
vsupply vdd 0 dc {vdd}
vground vss 0 0
iref vdd iref dc 20u
rref_source vdd iref 10meg

* SOURCE IN PLACE OF THE CORE
* The core holds vo one R1 drop under the supply, so the level follows vdd: 1.22 V at tt.
vsource source 0 dc {vdd - 0.58} ac 1
rsource source vo 2.2k $ R1
cload out 0 150f

* ENABLES
ven_bias en_bias 0 {vdd}
ven_buf en_buf 0 {vdd}

.control
op
let out_v = v(out)
let vo_v = v(vo)
print out_v vo_v
ac dec 50 1e6 100e9
let gain_db = db(v(out) / v(source))
meas ac gain_lf_db find gain_db at=1e6
let limit_db = gain_lf_db - 3
meas ac bw_hz when gain_db=limit_db fall=1
let bw_mhz = bw_hz / 1e6
print gain_lf_db bw_mhz
.endc
.end
