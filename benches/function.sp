function: whole IP from power-up, 100 MHz photocurrent tone on 50 uA of ambient
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=0 supply_ramp=1u

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* NORMAL MODE, ENABLES RISE WITH THE SUPPLY
ven_bias en_bias_level 0 pwl(0 0 1u {vdd})
ven_servo en_servo_level 0 pwl(0 0 1u {vdd})
vhold hold_level 0 0
ven_buf en_buf_level 0 pwl(0 0 1u {vdd})
ven_inj en_inj_level 0 0
vdac3 dac3_level 0 0
vdac2 dac2_level 0 0
vdac1 dac1_level 0 0
vdac0 dac0_level 0 0
vstep step_level 0 0

* PHOTOCURRENT
* 50 uA of ambient from the start, a 5 uA tone from 20 us
iambient bench in dc 50u
isignal bench in dc 0 sin(0 5u 100e6 20u)

* TONE GRID
* The start-up takes steps of up to 5 ns. Breakpoints every 0.5 ns from just before the tone keep its steps
* under the 0.5 ns that the correlation was qualified with.
vgrid grid 0 pulse(0 1 19.99u 0.5n 0.5n 0.5n 2n 160)
rgrid grid 0 1meg

.control
option klu
tran 20p 20.3u 0 5n

* IDLE POWER AND START-UP
let supply_power = -v(vdd_source) * i(vsupply)
meas tran supply_power_avg avg supply_power from=17u to=20u
let p_mw = 1e3 * supply_power_avg
meas tran out_settled avg v(out) from=19u to=20u
let out_error = abs(v(out) - out_settled)
meas tran start_s when out_error=1e-3 fall=last to=20u
let start_us = start_s * 1e6
print p_mw start_us

* TONE BY CORRELATION OVER 20 PERIODS
let out_sin = v(out) * sin(2 * pi * 100e6 * (time - 20u))
let out_cos = v(out) * cos(2 * pi * 100e6 * (time - 20u))
meas tran corr_sin integ out_sin from=20.1u to=20.3u
meas tran corr_cos integ out_cos from=20.1u to=20.3u
let tone_v = 2 / 200e-9 * sqrt(corr_sin^2 + corr_cos^2)
let zt_100mhz_dbohm = 20 * log10(tone_v / 5e-6)
print zt_100mhz_dbohm
.endc
.end
