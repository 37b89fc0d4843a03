// Two photodiode transimpedance channels with separate supplies, placed as a hard macro.
(* blackbox *)
module nirs_dual (
    inout  vdd_a,
    inout  vss_a,
    inout  vdd_b,
    inout  vss_b,
    inout  in_a,
    output out_a,
    inout  in_b,
    output out_b,

    // CHANNEL A CONTROLS
    input  iref_a,
    input  en_bias_a,
    input  en_servo_a,
    input  hold_a,
    input  en_buf_a,
    input  en_inj_a,
    input  dac3_a,
    input  dac2_a,
    input  dac1_a,
    input  dac0_a,
    input  step_a,

    // CHANNEL B CONTROLS
    input  iref_b,
    input  en_bias_b,
    input  en_servo_b,
    input  hold_b,
    input  en_buf_b,
    input  en_inj_b,
    input  dac3_b,
    input  dac2_b,
    input  dac1_b,
    input  dac0_b,
    input  step_b
);
endmodule
