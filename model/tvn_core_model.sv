`timescale 1ps / 1fs

// Cross-coupled core: sustains the line's resonance once its tail is biased
module tvn_core_model #(
  parameter real TAIL_MIN_UA = 12.5,
  parameter real VDD_MIN     = 1.4
) (
  output real tank_p,
  input  real tank_n,
  input  real vdd,
  input  real vss,
  input  real vbn_core
);

  assign tank_p = (vbn_core >= TAIL_MIN_UA && vdd - vss >= VDD_MIN) ? tank_n : 0.0;

endmodule
