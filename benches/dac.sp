dac: full-scale current of the test injector's DAC into a node held at the input's level
.include spice/nirs_bias.spice
.param supply_start=1 supply_ramp=1n

xbias vdd vss iref en_bias nb nbuf idac vlo vhi nirs_bias
xinj vdd vss in idac vlo vhi en_inj dac3 dac2 dac1 dac0 step nirs_injector

* SUPPLY AND BENCH CURRENT
vsupply vdd 0 dc {vdd}
vground vss 0 0
iref vdd iref dc 20u
rref_source vdd iref 10meg

* INPUT HELD AT ITS OPERATING LEVEL
vin in 0 dc 0.6

* TEST MODE, CODE FROM A PARAMETER
.param code=15
ven_bias en_bias 0 {vdd}
ven_inj en_inj 0 {vdd}
vdac3 dac3 0 {vdd * floor(code / 8)}
vdac2 dac2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vdac1 dac1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vdac0 dac0 0 {vdd * (code - 2 * floor(code / 2))}
vstep step 0 0

.control
op
set i_full = "$&i(vin)"
alterparam code = 0
reset
op
let full_scale_ua = 1e6 * ($i_full - i(vin))
let zero_code_na = 1e9 * i(vin)
print full_scale_ua zero_code_na
.endc
.end
