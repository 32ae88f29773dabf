// Turvane logic top: the SPI register block and the sequencer with its tracking and monitors

module tvn_logic (
  input  logic       clk_log,
  input  logic       ref_clk,
  input  logic       rst_n,

  // Analog side
  input  logic       early,
  input  logic [2:0] phase,
  output logic [4:0] coarse,
  output logic [5:0] fine,
  output logic [7:0] trim,
  output logic       inj_en,
  output logic       inj_boost,
  output logic       sync_req,
  output logic       lock,
  output logic       fail,

  // SPI
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       spi_miso
);

  logic       log_rst_n;
  logic       enable;
  logic       start;
  logic       warm_start;
  logic       manual;
  logic       inject_off;
  logic       freeze;
  logic [4:0] stored_coarse;
  logic [5:0] stored_fine;
  logic [7:0] stored_trim;
  logic [8:0] acquire_period;
  logic [8:0] acquire_depth;
  logic [8:0] acquire_band;
  logic [1:0] acquire_skip;
  logic       acquire_boost;
  logic [8:0] track_period;
  logic [8:0] track_depth;
  logic [8:0] track_band;
  logic [1:0] track_skip;
  logic [8:0] search_cycles;
  logic [8:0] preset_cycles;
  logic [7:0] acquire_timeout;
  logic [5:0] fine_per_coarse;
  logic [5:0] trim_fine_per_coarse;
  logic [5:0] preset_factor;
  logic [2:0] state;
  logic       harmonic_low;
  logic       harmonic_high;
  logic       ref_lost;
  logic [8:0] window_latest;
  logic [8:0] window_previous;
  logic [1:0] failcode;

  tvn_reset_sync u_reset (.clk(clk_log), .rst_n, .rst_n_sync(log_rst_n));

  tvn_regs u_regs (
    .clk(clk_log),
    .rst_n(log_rst_n),
    .*
  );

  tvn_control u_control (.*);

endmodule
