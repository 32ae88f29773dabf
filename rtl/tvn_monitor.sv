// Frequency monitor, lock detector and activity detector on clk_log. The
// reference Gray count and the divider's drift are read every 64 cycles, and
// each window's count and drift are kept. At exactly 32 times the reference a
// window pair spans 256 reference cycles with no drift, and it is judged
// together with the end pushes of the trim and the detector holds that
// arrived in the same two windows. Each window is judged CheckDelay cycles
// after it closes, so that a reference lost near its end is flagged first and
// the window is dropped.

module tvn_monitor #(
  parameter int unsigned CheckDelay = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic [8:0] gray,
  input  logic [8:0] drift_gray,
  input  logic       activity,
  input  logic       end_push,
  input  logic       detector_hold,
  output logic [8:0] window_latest,
  output logic [8:0] window_previous,
  output logic       check,
  output logic       pair_ready,
  output logic       pair_locked,
  output logic       harmonic_low,
  output logic       harmonic_high,
  output logic       ref_lost
);

  // Gray counts
  //
  // Each bit passes its own two flops. Only one bit changes per reference
  // edge, so the sampled word is always a count that really occurred.

  logic [8:0] gray_meta;
  logic [8:0] gray_sync;
  logic [8:0] count_now;
  logic [8:0] drift_meta;
  logic [8:0] drift_sync;
  logic [8:0] drift_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      drift_meta <= '0;
      drift_sync <= '0;
    end else begin
      gray_meta  <= gray;
      gray_sync  <= gray_meta;
      drift_meta <= drift_gray;
      drift_sync <= drift_meta;
    end
  end

  function automatic logic [8:0] binary_of(input logic [8:0] code);
    logic [8:0] value;
    value[8] = code[8];
    for (int i = 7; i >= 0; i--) value[i] = value[i + 1] ^ code[i];
    return value;
  endfunction

  assign count_now = binary_of(gray_sync);
  assign drift_now = binary_of(drift_sync);

  // The flops above hold zero for two cycles after reset while the count
  // already runs, so a restart waits until they carry a real count. A warm
  // start asks for one in its first cycle.

  logic [1:0] warmup;
  logic       primed;
  logic       restart_pending;
  logic       restart_now;

  assign primed      = warmup == 2'd3;
  assign restart_now = (restart || restart_pending) && primed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warmup          <= '0;
      restart_pending <= 1'b0;
    end else begin
      if (!primed) warmup <= warmup + 2'd1;
      restart_pending <= (restart || restart_pending) && !primed;
    end
  end

  // Activity detector

  logic       activity_change;
  logic [3:0] quiet;

  tvn_toggle_sync u_activity (.clk, .rst_n, .toggle(activity), .pulse(activity_change));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else if (activity_change) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else if (quiet != 4'd8) begin
      quiet    <= quiet + 4'd1;
      ref_lost <= quiet == 4'd7;
    end
  end

  // Windows

  logic [5:0] window_cycle;
  logic [8:0] window_start;
  logic [8:0] drift_start;
  logic [8:0] drift_latest;
  logic [8:0] drift_previous;
  logic [1:0] windows_seen;
  logic [1:0] pushes_current;
  logic [1:0] pushes_latest;
  logic [1:0] pushes_previous;
  logic       holds_current;
  logic       holds_latest;
  logic       holds_previous;
  logic       boundary;
  logic [1:0] pushes_closing;

  assign boundary       = window_cycle == 6'd63;
  assign pushes_closing = (end_push && pushes_current != 2'd3) ? pushes_current + 2'd1 : pushes_current;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle    <= '0;
      window_start    <= '0;
      window_latest   <= '0;
      window_previous <= '0;
      drift_start     <= '0;
      drift_latest    <= '0;
      drift_previous  <= '0;
      windows_seen    <= '0;
      pushes_current  <= '0;
      pushes_latest   <= '0;
      pushes_previous <= '0;
      holds_current   <= 1'b0;
      holds_latest    <= 1'b0;
      holds_previous  <= 1'b0;
      check           <= 1'b0;
    end else begin
      window_cycle <= restart_now ? 6'd0 : window_cycle + 6'd1;
      check        <= !restart_now && !ref_lost && windows_seen != 2'd0
                      && window_cycle == 6'(CheckDelay - 1);

      if (restart_now) begin
        window_start   <= count_now;
        drift_start    <= drift_now;
        windows_seen   <= '0;
        pushes_current <= '0;
        holds_current  <= 1'b0;
      end else if (boundary) begin
        window_start    <= count_now;
        window_latest   <= count_now - window_start;
        window_previous <= window_latest;
        drift_start     <= drift_now;
        drift_latest    <= drift_now - drift_start;
        drift_previous  <= drift_latest;
        pushes_latest   <= pushes_closing;
        pushes_previous <= pushes_latest;
        holds_latest    <= holds_current || detector_hold;
        holds_previous  <= holds_latest;
        pushes_current  <= '0;
        holds_current   <= 1'b0;
        if (windows_seen != 2'd2) windows_seen <= windows_seen + 2'd1;
      end else begin
        pushes_current <= pushes_closing;
        holds_current  <= holds_current || detector_hold;
      end

      // A window in which the reference stopped counts for nothing.
      if (ref_lost) windows_seen <= '0;
    end
  end

  // Judgement of the last windows
  //
  // The pair may read one count either side of 256, because a reference
  // edge that sits on the sampling instant at both ends of the pair can
  // resolve either way at each end. The drift may read one divide-by-2
  // cycle either way for the same reason at the retimer. A window count
  // cannot see an output that slips by less than 32 output cycles in a
  // pair, while the drift catches every slip of four or more.

  logic [9:0]        pair_sum;
  logic signed [9:0] pair_drift;
  logic [2:0]        pair_pushes;

  assign pair_sum    = {1'b0, window_latest} + {1'b0, window_previous};
  assign pair_drift  = 10'(signed'(drift_latest)) + 10'(signed'(drift_previous));
  assign pair_pushes = {1'b0, pushes_latest} + {1'b0, pushes_previous};
  assign pair_ready  = windows_seen == 2'd2;
  assign pair_locked = pair_sum >= 10'd255 && pair_sum <= 10'd257 && pair_drift >= -10'sd1
                       && pair_drift <= 10'sd1 && pair_pushes < 3'd2 && !holds_latest && !holds_previous;

  assign harmonic_low  = window_latest >= 9'd131 && window_latest <= 9'd134;
  assign harmonic_high = window_latest >= 9'd122 && window_latest <= 9'd125;

endmodule
