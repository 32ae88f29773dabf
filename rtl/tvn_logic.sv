// Tracking logic with the warm start on its pins and the GEARS fields as parameters

module tvn_logic #(
  parameter logic [8:0] AcquirePeriod     = tvn_pkg::AcquirePeriod,
  parameter logic [8:0] AcquireDepth      = tvn_pkg::AcquireDepth,
  parameter logic [8:0] AcquireBand       = tvn_pkg::AcquireBand,
  parameter logic [8:0] TrackPeriod       = tvn_pkg::TrackPeriod,
  parameter logic [8:0] TrackDepth        = tvn_pkg::TrackDepth,
  parameter logic [8:0] TrackBand         = tvn_pkg::TrackBand,
  parameter logic [7:0] AcquireTimeout    = tvn_pkg::AcquireTimeout,
  parameter logic [5:0] FinePerCoarse     = tvn_pkg::FinePerCoarse,
  parameter logic [5:0] TrimFinePerCoarse = tvn_pkg::TrimFinePerCoarse
) (
  input  logic       clk_log,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic [2:0] phase,
  input  logic       warm_start,
  input  logic [4:0] warm_coarse,
  input  logic [5:0] warm_fine,
  input  logic [7:0] warm_trim,
  output logic [4:0] coarse,
  output logic [5:0] fine,
  output logic [7:0] trim,
  output logic       inj_en,
  output logic       sync_req,
  output logic [2:0] state
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic       lock;
  logic [8:0] window_latest;
  logic [8:0] window_previous;
  /* verilator lint_on UNUSEDSIGNAL */

  tvn_control u_control (
    .clk_log,
    .ref_clk,
    .rst_n,
    .early,
    .phase,
    .enable              (warm_start),
    .warm_start,
    .stored_coarse       (warm_coarse),
    .stored_fine         (warm_fine),
    .stored_trim         (warm_trim),
    .acquire_period      (AcquirePeriod),
    .acquire_depth       (AcquireDepth),
    .acquire_band        (AcquireBand),
    .track_period        (TrackPeriod),
    .track_depth         (TrackDepth),
    .track_band          (TrackBand),
    .acquire_timeout     (AcquireTimeout),
    .fine_per_coarse     (FinePerCoarse),
    .trim_fine_per_coarse(TrimFinePerCoarse),
    .coarse,
    .fine,
    .trim,
    .inj_en,
    .sync_req,
    .state,
    .lock,
    .window_latest,
    .window_previous
  );

endmodule
