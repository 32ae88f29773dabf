`timescale 1ps / 1fs

// StrongARM detector and output latch
module tvn_bbpd_model #(
  parameter real DECIDE_PS = 500.0
) (
  input  real  div2_p,
  input  real  div2_n,
  input  logic samp_clk,
  output logic early,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  initial early = 1'b0;

  // The latch holds the decision until the next sample.
  always @(posedge samp_clk) early <= #(DECIDE_PS) (div2_p > div2_n);

endmodule
