* TEST SEQUENCE
* The production tester's pin sequence, with the times that tester/procedure.py reads its windows at.
* Settled normal mode, hold and the injector from 100 ns, DAC 0 to 15 at 300 ns and back at 600 ns,
* then 48 periods of the charge step from 700 ns, and hold released at 1670 ns.
ven_bias en_bias_level 0 {vdd}
ven_servo en_servo_level 0 {vdd}
vhold hold_level 0 pwl(0 0 100n 0 100.2n {vdd} 1670n {vdd} 1670.2n 0)
ven_buf en_buf_level 0 {vdd}
ven_inj en_inj_level 0 pwl(0 0 100n 0 100.2n {vdd} 1670n {vdd} 1670.2n 0)
vdac3 dac3_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac2 dac2_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac1 dac1_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac0 dac0_level 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vstep step_level 0 pulse(0 {vdd} 700n 50p 50p 9.95n 20n 48)
