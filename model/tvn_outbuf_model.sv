`timescale 1ps / 1fs

// CML-to-CMOS output buffer: clk_out is high while tank_p is above tank_n
module tvn_outbuf_model #(
  parameter real DELAY_PS = 40.0
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  tank_p,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real  tank_n,
  output logic clk_out,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  initial clk_out = 1'b0;

  always @(tank_n) clk_out <= #(DELAY_PS) (tank_n == $floor(tank_n));

endmodule
