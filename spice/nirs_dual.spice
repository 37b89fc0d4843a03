.subckt nirs_dual vdd_a vss_a vdd_b vss_b in_a out_a in_b out_b
+ iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
* Each channel is a whole nirs_tia with its own bias tree and decoupling, so no bias line, supply or
* ground is shared between the measurement and the reference channel.
xa vdd_a vss_a in_a out_a iref_a en_bias_a en_servo_a hold_a en_buf_a en_inj_a dac3_a dac2_a dac1_a dac0_a step_a
+ nirs_tia
xb vdd_b vss_b in_b out_b iref_b en_bias_b en_servo_b hold_b en_buf_b en_inj_b dac3_b dac2_b dac1_b dac0_b step_b
+ nirs_tia
.ends
