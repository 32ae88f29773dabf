`timescale 1ps / 1fs

// Coarse bank at t10: code c switches on 2c units
module tvn_bank_coarse_model #(
  parameter real UNIT_FF = 6.85
) (
  output real  tp,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  tn,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic coarse4,
  input  logic coarse3,
  input  logic coarse2,
  input  logic coarse1,
  input  logic coarse0,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  assign tp = 2.0 * UNIT_FF * real'({coarse4, coarse3, coarse2, coarse1, coarse0});

endmodule
