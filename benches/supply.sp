supply: out against vss per volt of board-side vdd ripple, through the bond wires
.include spice/nirs_tia.spice
.include benches/bond_wire.spice
.param supply_start=1 supply_ramp=1n

* BOARD SUPPLY AND BOND WIRES
vsupply vdd_board 0 dc {vdd} ac 1
xbond_vdd vdd_board vdd bond_wire
xbond_vss 0 vss bond_wire

* BENCH RAIL
vbench bench 0 dc {vdd}
iref bench iref dc 20u
rref_source bench iref 10meg
cref_pad iref vss 0.3p

* PHOTODIODE, PAD AND NEXT STAGE
* They return to the IP's vss through rreturn_ip. Swapping the two return resistors puts them on the
* board's ground instead, which the datasheet shows for contrast.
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
.include benches/normal_mode.spice

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* PHOTOCURRENT
isignal bench in dc 0 ac 0

.control
op

* RIPPLE FROM 1 TO 500 MHZ
ac dec 40 1e6 500e6
let ripple = v(out) - v(vss)
let ripple_db = db(ripple)
meas ac supply_100mhz_db find ripple_db at=100e6
let ripple_deg = 180 / pi * ph(ripple)
meas ac supply_100mhz_deg find ripple_deg at=100e6
meas ac supply_200mhz_db find ripple_db at=200e6
meas ac supply_worst_db max ripple_db from=1e6 to=500e6
print supply_100mhz_db supply_100mhz_deg supply_200mhz_db supply_worst_db
wrdata supply_ip_return.txt ripple_db

* TRANSIMPEDANCE AT THE SAME FREQUENCY
alter vsupply acmag=0
alter isignal acmag=1
ac lin 1 100e6 100e6
let zt_100mhz_ohm = mag(v(out) - v(vss))
let supply_na_per_mv = 1e6 * 10^(ac1.supply_100mhz_db / 20) / zt_100mhz_ohm
print zt_100mhz_ohm supply_na_per_mv

* PHOTODIODE ON THE BOARD'S GROUND
alter vsupply acmag=1
alter isignal acmag=0
alter rreturn_ip = 1g
alter rreturn_board = 1m
ac dec 40 1e6 500e6
let board = v(out) - v(vss)
let board_db = db(board)
meas ac board_return_100mhz_db find board_db at=100e6
print board_return_100mhz_db
wrdata supply_board_return.txt board_db
.endc
.end
