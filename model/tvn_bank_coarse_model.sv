`timescale 1ps / 1fs

// Coarse bank at t10: each bit switches on its own number of units (2c units for code c as drawn)
module tvn_bank_coarse_model #(
  parameter real UNIT_FF    = 6.85,
  parameter real BIT0_UNITS = 2.0,
  parameter real BIT1_UNITS = 4.0,
  parameter real BIT2_UNITS = 8.0,
  parameter real BIT3_UNITS = 16.0,
  parameter real BIT4_UNITS = 32.0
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

  assign tp = UNIT_FF * (BIT4_UNITS * real'(coarse4) + BIT3_UNITS * real'(coarse3) + BIT2_UNITS * real'(coarse2)
                       + BIT1_UNITS * real'(coarse1) + BIT0_UNITS * real'(coarse0));

endmodule
