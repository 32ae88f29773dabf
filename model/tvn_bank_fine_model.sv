`timescale 1ps / 1fs

// Fine bank at t2: each bit switches on its own number of units (f units for code f as drawn)
module tvn_bank_fine_model #(
  parameter real UNIT_FF    = 6.85,
  parameter real BIT0_UNITS = 1.0,
  parameter real BIT1_UNITS = 2.0,
  parameter real BIT2_UNITS = 4.0,
  parameter real BIT3_UNITS = 8.0,
  parameter real BIT4_UNITS = 16.0,
  parameter real BIT5_UNITS = 32.0
) (
  output real  tp,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  tn,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic fine5,
  input  logic fine4,
  input  logic fine3,
  input  logic fine2,
  input  logic fine1,
  input  logic fine0,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  assign tp = UNIT_FF * (BIT5_UNITS * real'(fine5) + BIT4_UNITS * real'(fine4) + BIT3_UNITS * real'(fine3)
                       + BIT2_UNITS * real'(fine2) + BIT1_UNITS * real'(fine1) + BIT0_UNITS * real'(fine0));

endmodule
