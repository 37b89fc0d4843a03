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
.include benches/pins.spice
xpins en_bias_level en_servo_level hold_level en_buf_level en_inj_level dac3_level dac2_level dac1_level
+ dac0_level step_level en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step pin_drivers
