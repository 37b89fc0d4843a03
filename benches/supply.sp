supply: out against vss per volt of board-side vdd ripple, through the bond wires
.include spice/nirs_tia.spice
.include benches/bonded_fixture.spice
.include benches/normal_mode.spice

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* PHOTOCURRENT
isignal ret in dc 0 ac 0

.control
op

* RIPPLE FROM 1 TO 500 MHZ
* The ripple is read per volt of the board rail, so the board's decoupling does not enter the figure.
alter vsupply acmag=1
ac dec 40 1e6 500e6
let ripple = (v(out) - v(vss)) / v(vdd_board)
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
let board = (v(out) - v(vss)) / v(vdd_board)
let board_db = db(board)
meas ac board_return_100mhz_db find board_db at=100e6
print board_return_100mhz_db
wrdata supply_board_return.txt board_db
.endc
.end
