testmode: DAC-step gain and charge-step bandwidth in test mode against the normal-mode .ac
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia

* TEST SEQUENCE
* normal mode at the operating point, hold and the injector from 100 ns,
* DAC 0 to 15 at 300 ns and back at 600 ns, charge step at 850 ns
* benches/testmode_measure.py reads its windows at these times.
ven_bias en_bias_level 0 {vdd}
ven_servo en_servo_level 0 {vdd}
vhold hold_level 0 pwl(0 0 100n 0 100.2n {vdd})
ven_buf en_buf_level 0 {vdd}
ven_inj en_inj_level 0 pwl(0 0 100n 0 100.2n {vdd})
vdac3 dac3_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac2 dac2_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac1 dac1_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac0 dac0_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vstep step_level 0 pwl(0 0 850n 0 850.05n {vdd})

* PHOTOCURRENT
iambient bench in dc 0
isignal bench in dc 0 ac 1

.control
op
ac dec 20 1e5 20e9
let zt = vdb(out)
meas ac ac_zt_10mhz_dbohm find zt at=10e6
let lim = ac_zt_10mhz_dbohm - 3
meas ac ac_bw_hz when zt=lim fall=last
let ac_bw_mhz = ac_bw_hz / 1e6
echo "ac_zt_10mhz_dbohm = $&ac_zt_10mhz_dbohm" > testmode_ac.txt
echo "ac_bw_mhz = $&ac_bw_mhz" >> testmode_ac.txt

tran 10p 880n 0 20p
wrdata testmode_wave.txt v(out) v(xdut.xinj.plate)
.endc
.end
