step: output overshoot after an input current step, servo held, with the photodiode and with the pad alone
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* NORMAL MODE
ven_bias en_bias_level 0 {vdd}
ven_servo en_servo_level 0 {vdd}
vhold hold_level 0 pwl(0 0 2n 0 2.2n {vdd})
ven_buf en_buf_level 0 {vdd}
ven_inj en_inj_level 0 0
vdac3 dac3_level 0 0
vdac2 dac2_level 0 0
vdac1 dac1_level 0 0
vdac0 dac0_level 0 0
vstep step_level 0 0

* PHOTOCURRENT
iambient bench in dc 0
* 10 uA step with a 100 ps edge, once the hold transient has died out
isignal bench in pwl(0 0 60n 0 60.1n 10u)

.control
* Steps are held to 20 ps from 10 ns before the current step. ngspice takes its maximum step again on
* resume, as tstep, or as a fiftieth of the run while nostepsizelimit is set, so the hold transient before
* it runs on the truncation error alone.
option klu
set nostepsizelimit
stop when time = 50n
tran 20p 120n
delete all
unset nostepsizelimit
resume
meas tran out_before avg v(out) from=55n to=60n
meas tran out_final avg v(out) from=110n to=120n
meas tran out_peak max v(out) from=60n to=120n
let overshoot_pct = 100 * (out_peak - out_final) / (out_final - out_before)
let step_mv = 1000 * (out_final - out_before)
print overshoot_pct step_mv

wrdata step_out.txt v(out)

* Wafer test, photodiode not yet bonded
alter cphotodiode = 1e-21
set nostepsizelimit
stop when time = 50n
tran 20p 120n
delete all
unset nostepsizelimit
resume
meas tran pad_before avg v(out) from=55n to=60n
meas tran pad_final avg v(out) from=110n to=120n
meas tran pad_peak max v(out) from=60n to=120n
let overshoot_pad_pct = 100 * (pad_peak - pad_final) / (pad_final - pad_before)
print overshoot_pad_pct
.endc
.end
