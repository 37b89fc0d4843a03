* NORMAL MODE
ven_bias en_bias_level 0 {vdd}
ven_servo en_servo_level 0 {vdd}
vhold hold_level 0 0
ven_buf en_buf_level 0 {vdd}
ven_inj en_inj_level 0 0
vdac3 dac3_level 0 0
vdac2 dac2_level 0 0
vdac1 dac1_level 0 0
vdac0 dac0_level 0 0
vstep step_level 0 0
