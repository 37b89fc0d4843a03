* TEST SEQUENCE
xsequence en_bias_level en_servo_level hold_level en_buf_level en_inj_level dac3_level dac2_level dac1_level
+ dac0_level step_level test_sequence
