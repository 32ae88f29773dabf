`timescale 1ps / 1fs

// Fine bank at t2: code f switches on f units
module tvn_bank_fine_model #(
  parameter real UNIT_FF = 6.85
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

  assign tp = UNIT_FF * real'({fine5, fine4, fine3, fine2, fine1, fine0});

endmodule
