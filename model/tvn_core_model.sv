`timescale 1ps / 1fs

// Cross-coupled core: sustains the line's resonance once its tail is biased. The PMOS tail turns
// a supply change into frequency at PUSHING_MHZ_PER_V (osc bench at tt, coarse 16 and fine 32,
// osc.pushing_mhz_per_10mv = -1.84).
module tvn_core_model #(
  parameter real TAIL_MIN_UA       = 12.5,
  parameter real VDD_MIN           = 1.4,
  parameter real VDD_NOMINAL       = 1.8,
  parameter real PUSHING_MHZ_PER_V = -184.0
) (
  output real tank_p,
  input  real tank_n,
  input  real vdd,
  input  real vss,
  input  real vbn_core
);

  real supply;

  assign supply = vdd - vss;
  assign tank_p = (vbn_core >= TAIL_MIN_UA && supply >= VDD_MIN)
                  ? tank_n + PUSHING_MHZ_PER_V * 1.0e-3 * (supply - VDD_NOMINAL) : 0.0;

endmodule
