`timescale 1ps / 1fs

// Trimmed sample edge: delay = intrinsic + 62.5 ps * trim[7:6] + 1.5 ps * trim[5:0]
module tvn_samptrim_model #(
  parameter real INTRINSIC_PS = 60.0,
  parameter real COARSE_PS    = 62.5,
  parameter real FINE_PS      = 1.5
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic ref_buf,
  input  logic trim7,
  input  logic trim6,
  input  logic trim5,
  input  logic trim4,
  input  logic trim3,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,
  output logic samp_clk
);

  real delay_ps;

  assign delay_ps = INTRINSIC_PS + COARSE_PS * real'({trim7, trim6})
                  + FINE_PS * real'({trim5, trim4, trim3, trim2, trim1, trim0});

  initial samp_clk = 1'b0;

  always @(posedge ref_buf) samp_clk <= #(delay_ps) 1'b1;
  always @(negedge ref_buf) samp_clk <= #(delay_ps) 1'b0;

endmodule
