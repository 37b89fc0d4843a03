overload: 2 mA of light in Off mode, start-up under it, a 20 us step to 2 mA, its return and a 100 ns flash
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out ovl iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* MODES
* Off until 1.5 us, then Normal. The dc values are Normal mode, so a plain op gives the settled level.
ven_bias en_bias_level 0 dc {vdd} pwl(0 0 1.5u 0 1.501u {vdd})
ven_servo en_servo_level 0 dc {vdd} pwl(0 0 1.5u 0 1.501u {vdd})
vhold hold_level 0 0
ven_buf en_buf_level 0 dc {vdd} pwl(0 0 1.5u 0 1.501u {vdd})
ven_inj en_inj_level 0 0
vdac3 dac3_level 0 0
vdac2 dac2_level 0 0
vdac1 dac1_level 0 0
vdac0 dac0_level 0 0
vstep step_level 0 0

* PHOTOCURRENT
* The light adds to the ambient so that the total reaches 2 mA: a flash in Off mode, 2 mA through the
* enable until 5 us, a step from 32 to 52 us and a 100 ns flash at 73 us, every edge 1 ns.
.param extra = {2m - iamb}
iambient bench in dc {iamb}
ilight bench in dc 0 pwl(0 0 0.2u 0 0.201u {extra} 0.3u {extra} 0.301u 0 0.6u 0 0.601u {extra} 5u {extra}
+ 5.001u 0 32u 0 32.001u {extra} 52u {extra} 52.001u 0 73u 0 73.001u {extra} 73.1u {extra} 73.101u 0)

.control
option klu
op
let out_level = v(out)
print out_level
set out_level = "$&out_level"
tran 1n 79u 0 10n

let half = vdd / 2
let error = abs(v(out) - $out_level)

* INPUT LEVEL
meas tran in_off_v max v(in) from=0 to=1.5u
meas tran in_normal_v max v(in) from=32u to=79u

* START-UP UNDER LIGHT
* From the enable edge at 1.5 us; the light goes at 5 us. A window still out at its end reads as the whole window.
meas tran error_startup find error at=32u
meas tran startup_last when error=1e-3 fall=last from=1.5u to=32u
let startup_us = 1e6 * (startup_last - 1.5u)
if error_startup > 1e-3
  let startup_us = 30.5
end

* STEP TO 2 MA
meas tran flag_rise when v(ovl)=half rise=1 from=32u to=52u
let flag_delay_us = 1e6 * (flag_rise - 32u)
meas tran error_step find error at=73u
meas tran step_last when error=1e-3 fall=last from=52u to=73u
let recovery_us = 1e6 * (step_last - 52u)
if error_step > 1e-3
  let recovery_us = 21
end
meas tran ovl_step_end find v(ovl) at=73u
meas tran flag_fall when v(ovl)=half fall=1 from=52u to=73u
let flag_fall_us = 1e6 * (flag_fall - 52u)
if ovl_step_end > half
  let flag_fall_us = 21
end

* FLASH
meas tran error_flash find error at=79u
meas tran flash_last when error=1e-3 fall=last from=73.1u to=79u
let flash_recovery_us = 1e6 * (flash_last - 73.1u)
if error_flash > 1e-3
  let flash_recovery_us = 5.9
end
meas tran ovl_flash_end find v(ovl) at=79u
let flash_flag_v = ovl_flash_end

wrdata overload.txt v(in) v(out) v(ovl)
print in_off_v in_normal_v startup_us flag_delay_us recovery_us flag_fall_us flash_recovery_us flash_flag_v
.endc
.end
