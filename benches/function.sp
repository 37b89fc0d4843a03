function: whole IP from power-up, 100 MHz photocurrent tone on 50 uA of ambient
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=0 supply_ramp=1u

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* NORMAL MODE, ENABLES RISE WITH THE SUPPLY
* Each dc value is the final level of its ramp, for the operating point after the transient.
ven_bias en_bias_level 0 dc {vdd} pwl(0 0 1u {vdd})
ven_servo en_servo_level 0 dc {vdd} pwl(0 0 1u {vdd})
vhold hold_level 0 0
ven_buf en_buf_level 0 dc {vdd} pwl(0 0 1u {vdd})
ven_inj en_inj_level 0 0
vdac3 dac3_level 0 0
vdac2 dac2_level 0 0
vdac1 dac1_level 0 0
vdac0 dac0_level 0 0
vstep step_level 0 0

* PHOTOCURRENT
* 50 uA of ambient from the start, a 5 uA tone from 30 us, after the start-up has settled
iambient bench in dc 50u
isignal bench in dc 0 sin(0 5u 100e6 30u)

* TONE GRID
* The start-up takes steps of up to 5 ns. Breakpoints every 0.5 ns from just before the tone keep its steps
* under the 0.5 ns that the correlation was qualified with.
vgrid grid 0 pulse(0 1 29.99u 0.5n 0.5n 0.5n 2n 160)
rgrid grid 0 1meg

.control
option klu
tran 20p 30.3u 0 5n

* FINAL LEVEL
* A plain operating point takes every source at its dc value, the end of its ramp, so it holds the level
* that out settles to, which the servo's slow tail still moves by a few mV at 20 us.
op
let out_final = v(out)
print out_final
setplot tran1

* IDLE POWER AND START-UP
let supply_power = -v(vdd_source) * i(vsupply)
meas tran supply_power_avg avg supply_power from=27u to=30u
let p_mw = 1e3 * supply_power_avg
let out_error = abs(v(out) - op1.out_final)
meas tran start_s when out_error=1e-3 fall=last to=30u
meas tran error_end find out_error at=29.99u
let start_us = start_s * 1e6
if error_end > 1e-3
  echo "start-up: out is still more than 1 mV from its final level at 30 us"
  let start_us = 30
end
print p_mw start_us

* TONE BY CORRELATION OVER 20 PERIODS
let out_sin = v(out) * sin(2 * pi * 100e6 * (time - 30u))
let out_cos = v(out) * cos(2 * pi * 100e6 * (time - 30u))
meas tran corr_sin integ out_sin from=30.1u to=30.3u
meas tran corr_cos integ out_cos from=30.1u to=30.3u
let tone_v = 2 / 200e-9 * sqrt(corr_sin^2 + corr_cos^2)
let zt_100mhz_dbohm = 20 * log10(tone_v / 5e-6)
print zt_100mhz_dbohm
.endc
.end
