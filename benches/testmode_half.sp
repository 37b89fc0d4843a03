testmode_half: the tester's bandwidth at the full and at half the charge step
.include spice/nirs_tia.spice
.include benches/bonded_fixture.spice
.include benches/test_sequence.spice

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* PHOTOCURRENT
iambient ret in dc 0
isignal ret in dc 0 ac 1

* HALF STEP
* A resistor equal to the bias tree's step resistor, across the two step levels inside the top, halves their
* difference and so the charge step. It is open for the full-step run. Its value comes from a copy of the
* kit resistor, whose geometry must follow xrstep in nirs_bias.
rhalf xdut.vhi xdut.vlo 1e12
xcal_step cal_step 0 0 sky130_fd_pr__res_high_po_0p35 l=4.1
vcal_step cal_step 0 0.1

* The tester reads out against the IP's own vss, as the next stage does.
.control
op
let r_step = -0.1 / i(vcal_step)
set r_step_ohm = "$&r_step"
let step_full_mv = 1e3 * (v(xdut.vhi) - v(xdut.vlo))
echo "step_full_mv = $&step_full_mv" > testmode_levels.txt
ac dec 40 1e6 20e9
let zt = db(v(out) - v(vss))
meas ac ac_zt_10mhz_dbohm find zt at=10e6
let lim = ac_zt_10mhz_dbohm - 3
meas ac ac_bw_hz when zt=lim fall=last
let ac_bw_mhz = ac_bw_hz / 1e6
echo "ac_zt_10mhz_dbohm = $&ac_zt_10mhz_dbohm" > testmode_ac.txt
echo "ac_bw_mhz = $&ac_bw_mhz" >> testmode_ac.txt
noise v(out, vss) isignal dec 20 1e6 10e9
setplot noise2
let onoise_mv = 1e3 * onoise_total
echo "onoise_mv = $&onoise_mv" >> testmode_ac.txt

* Four of the 48 step periods, as in the testmode deck. The post script checks that the last two repeat,
* then copies the last. The half-step shift reads differences between periods that the repeat check lets
* through: completed from the first four of eight simulated periods it read 0.014 to 0.334 points at the
* five corners, against 0.029 to 0.333 from all eight. Steps are held to 20 ps from 10 ns before the first
* charge step. The testmode deck says how.
option klu
set nostepsizelimit
stop when time = 690n
tran 20p 780n
delete all
unset nostepsizelimit
resume
let out_own = v(out) - v(vss)
wrdata testmode_wave.txt out_own

alter rhalf = $r_step_ohm
op
let step_half_mv = 1e3 * (v(xdut.vhi) - v(xdut.vlo))
echo "step_half_mv = $&step_half_mv" >> testmode_levels.txt
set nostepsizelimit
stop when time = 690n
tran 20p 780n
delete all
unset nostepsizelimit
resume
let out_own = v(out) - v(vss)
wrdata testmode_half_wave.txt out_own
.endc
.end
