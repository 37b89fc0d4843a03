* SUPPLY
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 100p
vground vss 0 0

* BENCH RAIL
* The bench current and the photodiode hang from their own rail, so the
* supply current is the IP's alone.
vbench bench 0 dc {vdd} pwl(0 {vdd*supply_start} {supply_ramp} {vdd})

* BENCH CURRENT
iref bench iref dc 20u pwl(0 {20u*supply_start} {supply_ramp} 20u)
rref_source bench iref 10meg
cref_pad iref 0 0.3p

* PHOTODIODE AND PAD
cphotodiode in 0 2p
rphotodiode in 0 1g
cpad in 0 0.3p

* NEXT STAGE
cload out 0 150f

* PIN DRIVERS
rpin_en_bias en_bias_level en_bias 1k
rpin_en_servo en_servo_level en_servo 1k
rpin_hold hold_level hold 1k
rpin_en_buf en_buf_level en_buf 1k
rpin_en_inj en_inj_level en_inj 1k
rpin_dac3 dac3_level dac3 1k
rpin_dac2 dac2_level dac2 1k
rpin_dac1 dac1_level dac1 1k
rpin_dac0 dac0_level dac0 1k
rpin_step step_level step 200
