dual_testmode: channel b's test sequence read by the tester while channel a stays in normal mode
.include spice/nirs_tia.spice
.include spice/nirs_dual.spice
.include benches/dual_fixture.spice
.include benches/dual_routes.spice
.param supply_start=1 supply_ramp=1n

* PIN LEVELS
xmode_a en_bias_a_level en_servo_a_level hold_a_level en_buf_a_level en_inj_a_level dac3_a_level dac2_a_level
+ dac1_a_level dac0_a_level step_a_level normal_mode
xsequence_b en_bias_b_level en_servo_b_level hold_b_level en_buf_b_level en_inj_b_level dac3_b_level dac2_b_level
+ dac1_b_level dac0_b_level step_b_level test_sequence

* PHOTOCURRENT
iambient_a vss_a in_a dc 0
iambient_b vss_b in_b dc 0
isignal_b vss_b in_b dc 0 ac 1

* The tester reads out_b against the channel's own ground, as the next stage does.
.control
op
ac dec 40 1e6 20e9
let zt = db(v(out_b) - v(vss_b))
meas ac ac_zt_10mhz_dbohm find zt at=10e6
let lim = ac_zt_10mhz_dbohm - 3
meas ac ac_bw_hz when zt=lim fall=last
let ac_bw_mhz = ac_bw_hz / 1e6
echo "ac_zt_10mhz_dbohm = $&ac_zt_10mhz_dbohm" > testmode_ac.txt
echo "ac_bw_mhz = $&ac_bw_mhz" >> testmode_ac.txt

noise v(out_b, vss_b) isignal_b dec 20 1e6 10e9
setplot noise2
let onoise_mv = 1e3 * onoise_total
echo "onoise_mv = $&onoise_mv" >> testmode_ac.txt

* Four of the 48 step periods, with steps held to 20 ps from 10 ns before the first charge step (the single
* channel's testmode deck says how). Both channels are in normal mode until hold rises at 100 ns, which is
* where the power of the pair is read. KLU is chosen after .noise, which it breaks.
* The 1 Tohm shunt on every node keeps the first time point from failing at vss_a ("Timestep too small"),
* which it did at tt after routes moved by under 0.001 fF. It moves no figure past its fourth digit.
option klu
option rshunt=1e12
set nostepsizelimit
stop when time = 690n
tran 20p 780n
delete all
unset nostepsizelimit
resume
let supply_power = -v(vdd_source) * i(vsupply)
meas tran supply_power_avg avg supply_power from=40n to=95n
let p_mw = 1e3 * supply_power_avg
print p_mw
let out_b_own = v(out_b) - v(vss_b)
wrdata testmode_wave.txt out_b_own
let plate_own = v(xdual.xb.xinj.plate) - v(vss_b)
wrdata testmode_plate.txt plate_own
.endc
.end
