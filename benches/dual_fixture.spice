* BOARD SUPPLY
* One battery rail feeds both channels, decoupled on the board beside the package.
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rsupply vdd_source vdd_board 0.5
cboard vdd_board board_esl 100n
lboard board_esl 0 0.5n

* BOND WIRES
* Every supply and ground pin has its own wire to the board.
.include benches/bond_wire.spice
xbond_vdd_a vdd_board vdd_a bond_wire
xbond_vss_a 0 vss_a bond_wire
xbond_vdd_b vdd_board vdd_b bond_wire
xbond_vss_b 0 vss_b bond_wire

* SUBSTRATE
* The two grounds meet under the gap between the channels (design notes, Substrate between the channels).
.param rsubstrate=1.4k
rsubstrate vss_a vss_b {rsubstrate}

* BENCH RAIL
vbench bench 0 dc {vdd} pwl(0 {vdd*supply_start} {supply_ramp} {vdd})

* EACH CHANNEL'S BOARD SIDE
* Bench current, photodiode with its pad, and the next stage, all returned to the channel's own ground.
.subckt channel_board in out iref vss bench
iref bench iref dc 20u pwl(0 {20u*supply_start} {supply_ramp} 20u)
rref_source bench iref 10meg
cref_pad iref vss 0.3p
cphotodiode in vss 2p
rphotodiode in vss 1g
cpad in vss 0.3p
cload out vss 150f
.ends
xboard_a in_a out_a iref_a vss_a bench channel_board
xboard_b in_b out_b iref_b vss_b bench channel_board

* PIN DRIVERS
.include benches/pins.spice
xpins_a en_bias_a_level en_servo_a_level hold_a_level en_buf_a_level en_inj_a_level dac3_a_level dac2_a_level
+ dac1_a_level dac0_a_level step_a_level en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a
+ dac0_a step_a pin_drivers
xpins_b en_bias_b_level en_servo_b_level hold_b_level en_buf_b_level en_inj_b_level dac3_b_level dac2_b_level
+ dac1_b_level dac0_b_level step_b_level en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b
+ dac0_b step_b pin_drivers

* DUAL
xdual vdd_a vss_a vdd_b vss_b in_a out_a in_b out_b
+ iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b nirs_dual
