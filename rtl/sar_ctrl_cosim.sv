`timescale 1ns / 1ps

// d_cosim takes vectors msb first, and its Verilator shim handles at most 32 bits a port,
// so the 78 outputs travel in three 26-bit vectors of the same C type, kept in this order
module sar_ctrl_cosim (
  input  logic [8:0]  inputs,
  output logic [25:0] outputs_0,
  output logic [25:0] outputs_1,
  output logic [25:0] outputs_2
);

  logic        latch_a, latch_b, mod_a, ln_a, mod_b, ln_b;
  logic        shift_a, shift_b, half_a, half_b, smp, top, dvalid, caldone;
  logic [4:0]  code_a, code_b;
  logic [21:0] bit_p, bit_n;
  logic [9:0]  dout;

  sar_ctrl controller (
    .clk     (inputs[8]),
    .rst_n   (inputs[7]),
    .cal_en  (inputs[6]),
    .test    (inputs[5:3]),
    .da      (inputs[2]),
    .db      (inputs[1]),
    .winb    (inputs[0]),
    .latch_a, .latch_b, .mod_a, .ln_a, .mod_b, .ln_b, .shift_a, .shift_b,
    .half_a, .half_b, .code_a, .code_b, .smp, .top, .bit_p, .bit_n,
    .dout, .dvalid, .caldone
  );

  assign {outputs_0, outputs_1, outputs_2} = {latch_a, latch_b, mod_a, ln_a, mod_b, ln_b,
                                              shift_a, shift_b, half_a, half_b, code_a, code_b,
                                              smp, top, dvalid, caldone, dout, bit_p, bit_n};

endmodule
