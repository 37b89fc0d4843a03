* BOARD SUPPLY
* The battery rail behind its board decoupling, as in the dual's fixture. The supply bench drives its
* ripple here.
vsupply vdd_source 0 dc {vdd} ac 0
rsupply vdd_source vdd_board 0.5
cboard vdd_board board_esl 100n
lboard board_esl 0 0.5n

* BOND WIRES
.include benches/bond_wire.spice
xbond_vdd vdd_board vdd bond_wire
xbond_vss 0 vss bond_wire

* BENCH RAIL
vbench bench 0 dc {vdd}

* BENCH CURRENT
iref bench iref dc 20u
rref_source bench iref 10meg
cref_pad iref vss 0.3p

* PHOTODIODE, PAD AND NEXT STAGE
* They return to the IP's vss through rreturn_ip. The supply bench swaps the two return resistors to put
* them on the board's ground instead.
cphotodiode in ret 2p
rphotodiode in ret 1g
cpad in ret 0.3p
cload out ret 150f
rreturn_ip ret vss 1m
rreturn_board ret 0 1g

* PIN DRIVERS
.include benches/pins.spice
xpins en_bias_level en_servo_level hold_level en_buf_level en_inj_level dac3_level dac2_level dac1_level
+ dac0_level step_level en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step pin_drivers
