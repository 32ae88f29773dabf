`timescale 1ps / 1fs

// Constant-gm bias. Each output carries the reference current (uA) that its mirrors copy.
module tvn_bias_model #(
  parameter real CURRENT_UA = 25.0,
  parameter real START_PS   = 500000.0,
  parameter real VDD_MIN    = 1.4
) (
  input  real vdd,
  input  real vss,
  output real vbn_core,
  output real vbn_cml,
  output real vbp
);

  logic started;

  initial begin
    started = 1'b0;
    #(START_PS) started = 1'b1;
  end

  assign vbn_core = (started && vdd - vss >= VDD_MIN) ? CURRENT_UA : 0.0;
  assign vbn_cml  = vbn_core;
  assign vbp      = vbn_core;

endmodule
