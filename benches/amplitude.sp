amplitude: phase and gain of a 100 MHz tone at 1 and 30 uA peak, no ambient
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n
.param tone=1u

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

.include benches/normal_mode.spice

* PHOTOCURRENT
isignal bench in dc 0 sin(0 {tone} 100e6)

.control
save out

* TONES BY CORRELATION OVER 20 PERIODS
* The window starts after six periods. Its halves are also taken apart, and both tones are run again
* at twice the maximum step, so that the bench shows that neither the window nor the step moves the
* change of phase. The DC level of out is taken off first, as it is some 300 times the small tone.
foreach tmax 40p 80p
  foreach amplitude 1u 30u
    alterparam tone=$amplitude
    reset
    tran $tmax 260n 0 $tmax
    meas tran out_dc avg v(out) from=60n to=260n
    let out_sin = (v(out) - out_dc) * sin(2 * pi * 100e6 * time)
    let out_cos = (v(out) - out_dc) * cos(2 * pi * 100e6 * time)
    meas tran sin_whole integ out_sin from=60n to=260n
    meas tran cos_whole integ out_cos from=60n to=260n
    meas tran sin_first integ out_sin from=60n to=160n
    meas tran cos_first integ out_cos from=60n to=160n
    meas tran sin_second integ out_sin from=160n to=260n
    meas tran cos_second integ out_cos from=160n to=260n
    let phase_deg = 180 / pi * ph(sin_whole + j(cos_whole))
    let phase_first_deg = 180 / pi * ph(sin_first + j(cos_first))
    let phase_second_deg = 180 / pi * ph(sin_second + j(cos_second))
    let tone_mv = 1e3 * 2 / 200n * sqrt(sin_whole^2 + cos_whole^2)
    print phase_deg phase_first_deg phase_second_deg tone_mv
  end
end

* CHANGE FROM 1 TO 30 UA
* tran1 and tran2 hold the tones at 40 ps, tran3 and tran4 at 80 ps.
let phase_change = tran2.phase_deg - tran1.phase_deg
let amplitude_phase_deg = abs(phase_change)
let amplitude_gain_pct = 100 * abs(tran2.tone_mv / (30 * tran1.tone_mv) - 1)
let phase_first_change = tran2.phase_first_deg - tran1.phase_first_deg
let phase_second_change = tran2.phase_second_deg - tran1.phase_second_deg
let amplitude_window_deg = abs(phase_second_change - phase_first_change)
let phase_coarse_change = tran4.phase_deg - tran3.phase_deg
let amplitude_step_deg = abs(phase_coarse_change - phase_change)
print phase_change phase_first_change phase_second_change phase_coarse_change
print amplitude_phase_deg amplitude_gain_pct amplitude_window_deg amplitude_step_deg
.endc
.end
