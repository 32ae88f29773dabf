`timescale 1ps / 1fs

// TSPC divide-by-2: q toggles on each rising clk and is held low while rst is high
module tvn_tspc2_model #(
  parameter real DELAY_PS = 70.0
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic clk,
  input  logic rst,
  output logic q
);

  logic state = 1'b0;

  initial q = 1'b0;

  always @(posedge clk or posedge rst) begin
    state = rst ? 1'b0 : !state;
    q <= #(DELAY_PS) state;
  end

endmodule
