// Photodiode transimpedance channel, placed as a hard macro from its GDS and LEF.
(* blackbox *)
module nirs_tia (
    inout  vdd,
    inout  vss,
    inout  in,       // photodiode cathode
    output out,      // buffered analog output
    input  iref,     // 20 uA bias reference
    input  en_bias,
    input  en_servo,
    input  hold,
    input  en_buf,
    input  en_inj,
    input  dac3,
    input  dac2,
    input  dac1,
    input  dac0,
    input  step
);
endmodule
