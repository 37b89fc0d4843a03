* BOTH CHANNELS IN NORMAL MODE
xmode_a en_bias_a_level en_servo_a_level hold_a_level en_buf_a_level en_inj_a_level dac3_a_level dac2_a_level
+ dac1_a_level dac0_a_level step_a_level normal_mode
xmode_b en_bias_b_level en_servo_b_level hold_b_level en_buf_b_level en_inj_b_level dac3_b_level dac2_b_level
+ dac1_b_level dac0_b_level step_b_level normal_mode
