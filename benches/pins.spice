* PIN DRIVERS
* The tester's levels reach the control pins through 1 kohm, the step pin through 200 ohm.
.subckt pin_drivers en_bias_level en_servo_level hold_level en_buf_level en_inj_level
+ dac3_level dac2_level dac1_level dac0_level step_level
+ en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
rpin_en_bias en_bias_level en_bias 1k
rpin_en_servo en_servo_level en_servo 1k
rpin_hold hold_level hold 1k
rpin_en_buf en_buf_level en_buf 1k
rpin_en_inj en_inj_level en_inj 1k
rpin_dac3 dac3_level dac3 1k
rpin_dac2 dac2_level dac2 1k
rpin_dac1 dac1_level dac1 1k
rpin_dac0 dac0_level dac0 1k
rpin_step step_level step 200
.ends

* NORMAL MODE
.subckt normal_mode en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
ven_bias en_bias 0 {vdd}
ven_servo en_servo 0 {vdd}
vhold hold 0 0
ven_buf en_buf 0 {vdd}
ven_inj en_inj 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vstep step 0 0
.ends

* TEST SEQUENCE
* The production tester's pin sequence, with the times that tester/procedure.py reads its windows at.
* Settled normal mode, hold and the injector from 100 ns, DAC 0 to 15 at 300 ns and back at 600 ns,
* then 48 periods of the charge step from 700 ns, and hold released at 1670 ns.
.subckt test_sequence en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step
ven_bias en_bias 0 {vdd}
ven_servo en_servo 0 {vdd}
vhold hold 0 pwl(0 0 100n 0 100.2n {vdd} 1670n {vdd} 1670.2n 0)
ven_buf en_buf 0 {vdd}
ven_inj en_inj 0 pwl(0 0 100n 0 100.2n {vdd} 1670n {vdd} 1670.2n 0)
vdac3 dac3 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac2 dac2 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac1 dac1 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vdac0 dac0 0 pwl(0 0 300n 0 300.2n {vdd} 600n {vdd} 600.2n 0)
vstep step 0 pulse(0 {vdd} 700n 50p 50p 9.95n 20n 48)
.ends
