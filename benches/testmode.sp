testmode: tester's gain and bandwidth from the test sequence against the normal-mode .ac
.include spice/nirs_tia.spice
.include benches/bonded_fixture.spice
.include benches/test_sequence.spice

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

* PHOTOCURRENT
iambient ret in dc 0
isignal ret in dc 0 ac 1

* The tester reads out against the IP's own vss, as the next stage does.
.control
op
ac dec 40 1e6 20e9
let zt = db(v(out) - v(vss))
meas ac ac_zt_10mhz_dbohm find zt at=10e6
let lim = ac_zt_10mhz_dbohm - 3
meas ac ac_bw_hz when zt=lim fall=last
let ac_bw_mhz = ac_bw_hz / 1e6
echo "ac_zt_10mhz_dbohm = $&ac_zt_10mhz_dbohm" > testmode_ac.txt
echo "ac_bw_mhz = $&ac_bw_mhz" >> testmode_ac.txt

* Output noise that the post script adds to the record
noise v(out, vss) isignal dec 20 1e6 10e9
setplot noise2
let onoise_mv = 1e3 * onoise_total
echo "onoise_mv = $&onoise_mv" >> testmode_ac.txt

* Four of the 48 step periods. The post script checks that the last two repeat, then copies the last.
* Steps are held to 20 ps from 10 ns before the first charge step. ngspice takes its maximum step again on
* resume, as tstep, or as a fiftieth of the run while nostepsizelimit is set, so the sequence before it
* runs on the truncation error alone. KLU is chosen after .noise, which it breaks.
option klu
set nostepsizelimit
stop when time = 690n
tran 20p 780n
delete all
unset nostepsizelimit
resume
let out_own = v(out) - v(vss)
wrdata testmode_wave.txt out_own
let plate_own = v(xdut.xinj.plate) - v(vss)
wrdata testmode_plate.txt plate_own
.endc
.end
