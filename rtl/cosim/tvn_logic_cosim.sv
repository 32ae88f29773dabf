// tvn_control for ngspice d_cosim, one input and one output vector, warm start on the pins and GEARS at reset values

// Icarus needs a time unit to follow the SPICE time.
`timescale 1ps / 1ps

module tvn_logic_cosim (
  input  logic [26:0] din,
  output logic [24:0] dout
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic       lock;
  logic       fail;
  logic       harmonic_low;
  logic       harmonic_high;
  logic       ref_lost;
  logic [8:0] window_latest;
  logic [8:0] window_previous;
  logic [1:0] failcode;
  /* verilator lint_on UNUSEDSIGNAL */

  tvn_control u_control (
    .clk_log             (din[0]),
    .ref_clk             (din[1]),
    .rst_n               (din[2]),
    .early               (din[3]),
    .phase               (din[6:4]),
    .enable              (din[7]),
    .start               (1'b0),
    .warm_start          (din[7]),
    .manual              (1'b0),
    .inject_off          (1'b0),
    .freeze              (1'b0),
    .stored_coarse       (din[12:8]),
    .stored_fine         (din[18:13]),
    .stored_trim         (din[26:19]),
    .acquire_period      (tvn_pkg::AcquirePeriod),
    .acquire_depth       (tvn_pkg::AcquireDepth),
    .acquire_band        (tvn_pkg::AcquireBand),
    .acquire_skip        (tvn_pkg::AcquireSkip),
    .acquire_boost       (tvn_pkg::AcquireBoost),
    .track_period        (tvn_pkg::TrackPeriod),
    .track_depth         (tvn_pkg::TrackDepth),
    .track_band          (tvn_pkg::TrackBand),
    .track_skip          (tvn_pkg::TrackSkip),
    .search_cycles       (tvn_pkg::SearchCycles),
    .preset_cycles       (tvn_pkg::PresetCycles),
    .acquire_timeout     (tvn_pkg::AcquireTimeout),
    .fine_per_coarse     (tvn_pkg::FinePerCoarse),
    .trim_fine_per_coarse(tvn_pkg::TrimFinePerCoarse),
    .preset_factor       (tvn_pkg::PresetFactor),
    .coarse              (dout[4:0]),
    .fine                (dout[10:5]),
    .trim                (dout[18:11]),
    .inj_en              (dout[19]),
    .sync_req            (dout[20]),
    .state               (dout[23:21]),
    .inj_boost           (dout[24]),
    .lock,
    .fail,
    .harmonic_low,
    .harmonic_high,
    .ref_lost,
    .window_latest,
    .window_previous,
    .failcode
  );

endmodule
