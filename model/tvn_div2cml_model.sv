`timescale 1ps / 1fs

// CML divide-by-2 and its CMOS converter. The divider toggles on every rising zero crossing
// of the tank, and div2_p/div2_n swing between LOW_V and HIGH_V.
module tvn_div2cml_model #(
  parameter real DELAY_PS     = 35.0,
  parameter real CONVERTER_PS = 60.0,
  parameter real HIGH_V       = 1.8,
  parameter real LOW_V        = 1.32,
  parameter real TAIL_MIN_UA  = 12.5
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  tank_p,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real  tank_n,
  output real  div2_p,
  output real  div2_n,
  output logic div2,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real  vbn_cml
);

  logic state = 1'b0;

  initial begin
    div2_p = LOW_V;
    div2_n = HIGH_V;
    div2   = 1'b0;
  end

  always @(tank_n) begin
    if (vbn_cml >= TAIL_MIN_UA && tank_n == $floor(tank_n)) begin
      state = !state;
      div2_p <= #(DELAY_PS) (state ? HIGH_V : LOW_V);
      div2_n <= #(DELAY_PS) (state ? LOW_V : HIGH_V);
      div2   <= #(DELAY_PS + CONVERTER_PS) state;
    end
  end

endmodule
