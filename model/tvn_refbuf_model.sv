`timescale 1ps / 1fs

// Reference buffer and injection pulse generator
module tvn_refbuf_model #(
  parameter real BUFFER_PS      = 80.0,
  parameter real PULSE_DELAY_PS = 360.0,
  parameter real PULSE_WIDTH_PS = 45.0
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic ref_in,
  input  logic inj_en,
  output logic inj_pulse,
  output logic ref_buf
);

  logic gate;

  initial begin
    ref_buf   = 1'b0;
    inj_pulse = 1'b0;
    gate      = 1'b0;
  end

  always @(posedge ref_in) ref_buf <= #(BUFFER_PS) 1'b1;
  always @(negedge ref_in) ref_buf <= #(BUFFER_PS) 1'b0;

  // pulse gate
  always @(negedge ref_buf) gate <= inj_en;

  always @(posedge ref_buf) begin
    if (gate) begin
      inj_pulse <= #(PULSE_DELAY_PS) 1'b1;
      inj_pulse <= #(PULSE_DELAY_PS + PULSE_WIDTH_PS) 1'b0;
    end
  end

endmodule
