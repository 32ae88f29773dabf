`timescale 1ps / 1fs

// Line with its fixed load. The resonance follows the capacitance referred to the open end,
// where a unit at t2 counts T2_WEIGHT of a unit at t10.
module tvn_line_model #(
  parameter real F_MID_GHZ = 3.944,   // coarse 16, fine 32
  parameter real C_T10_MID = 219.2,   // bank loads at those codes, fF
  parameter real C_T2_MID  = 219.2,
  parameter real C_TANK_FF = 1138.0,  // whole tank referred to t10 at those codes
  parameter real T2_WEIGHT = 0.0456
) (
  output real t10_p,
  input  real t10_n,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real t2_p,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real t2_n
);

  real added_ff;

  assign added_ff = (t10_n - C_T10_MID) + T2_WEIGHT * (t2_n - C_T2_MID);
  assign t10_p    = F_MID_GHZ / $sqrt(1.0 + added_ff / C_TANK_FF);

endmodule
