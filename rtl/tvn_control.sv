// Sequencer, tracking and monitors of the injection-locked multiplier, with
// every register field as a port. A warm start loads the stored codes and
// enters ACQUIRE, where the acquire gear tracks until a window pair, the trim
// and the detector show lock. LOCKED selects the track gear and raises the
// sync request, and a loss of lock or an ACQUIRE timeout returns to SEARCH.

module tvn_control
  import tvn_pkg::Start, tvn_pkg::Search, tvn_pkg::Acquire, tvn_pkg::Locked;
(
  input  logic       clk_log,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  /* verilator lint_off UNUSEDSIGNAL */
  // The divider phase is used by the search, not by tracking.
  input  logic [2:0] phase,
  /* verilator lint_on UNUSEDSIGNAL */

  // CTRL and CODES
  input  logic       enable,
  input  logic       warm_start,
  input  logic [4:0] stored_coarse,
  input  logic [5:0] stored_fine,
  input  logic [7:0] stored_trim,

  // GEARS
  input  logic [8:0] acquire_period,
  input  logic [8:0] acquire_depth,
  input  logic [8:0] acquire_band,
  input  logic [8:0] track_period,
  input  logic [8:0] track_depth,
  input  logic [8:0] track_band,
  input  logic [7:0] acquire_timeout,
  input  logic [5:0] fine_per_coarse,
  input  logic [5:0] trim_fine_per_coarse,

  // Analog side
  output logic [4:0] coarse,
  output logic [5:0] fine,
  output logic [7:0] trim,
  output logic       inj_en,
  output logic       sync_req,

  // STATUS and COUNT
  output logic [2:0] state,
  output logic       lock,
  output logic [8:0] window_latest,
  output logic [8:0] window_previous
);

  localparam int unsigned PeriodWidth = 9;

  // The sync reaches the TSPC chain within two reference cycles and stops
  // clk_log for one, so the windows restart well after that.
  localparam logic [3:0] SyncWait = 4'd12;

  logic log_rst_n;
  logic ref_rst_n;

  tvn_reset_sync u_log_reset (.clk(clk_log), .rst_n, .rst_n_sync(log_rst_n));
  tvn_reset_sync u_ref_reset (.clk(ref_clk), .rst_n, .rst_n_sync(ref_rst_n));

  // Gate periods
  //
  // A period below 4 would put two gates in the decision pipe at once and
  // flip a toggle faster than clk_log can follow, so it is raised to 4.

  logic [PeriodWidth-1:0] acquire_gate;
  logic [PeriodWidth-1:0] track_gate;

  assign acquire_gate = acquire_period < 9'd4 ? 9'd4 : acquire_period;
  assign track_gate   = track_period < 9'd4 ? 9'd4 : track_period;

  // Monitors

  logic       restart;
  logic       check;
  logic       pair_ready;
  logic       pair_locked;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       harmonic_low;
  logic       harmonic_high;
  logic       ref_lost;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [8:0] gray;
  logic       activity;
  logic       end_toggle;
  logic       hold_toggle;
  logic       ref_at_end;
  logic       end_push;
  logic       detector_hold;
  logic       trim_at_end;

  tvn_reference u_reference (.clk(ref_clk), .rst_n(ref_rst_n), .gray, .activity);

  tvn_toggle_sync u_end_sync  (.clk(clk_log), .rst_n(log_rst_n), .toggle(end_toggle), .pulse(end_push));
  tvn_toggle_sync u_hold_sync (.clk(clk_log), .rst_n(log_rst_n), .toggle(hold_toggle), .pulse(detector_hold));
  tvn_sync        u_end_level (.clk(clk_log), .rst_n(log_rst_n), .d(ref_at_end), .q(trim_at_end));

  tvn_monitor u_monitor (
    .clk            (clk_log),
    .rst_n          (log_rst_n),
    .restart,
    .gray,
    .activity,
    .end_push,
    .detector_hold,
    .window_latest,
    .window_previous,
    .check,
    .pair_ready,
    .pair_locked,
    .harmonic_low,
    .harmonic_high,
    .ref_lost
  );

  // Sequencer

  logic       acquire;
  logic       track_gear;
  logic       load;
  logic [7:0] trim_start;
  logic [3:0] sync_wait;
  logic [7:0] acquire_windows;

  assign load = state == Start && enable && warm_start;

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      state           <= Start;
      acquire         <= 1'b0;
      track_gear      <= 1'b0;
      lock            <= 1'b0;
      sync_req        <= 1'b0;
      trim_start      <= '0;
      restart         <= 1'b0;
      sync_wait       <= '0;
      acquire_windows <= '0;
    end else begin
      restart <= 1'b0;

      case (state)
        Start: begin
          if (load) begin
            state           <= Acquire;
            acquire         <= 1'b1;
            trim_start      <= stored_trim;
            restart         <= 1'b1;
            acquire_windows <= '0;
          end
        end

        Acquire: begin
          if (check) begin
            if (pair_ready && pair_locked && !trim_at_end) begin
              state      <= Locked;
              track_gear <= 1'b1;
              lock       <= 1'b1;
              sync_req   <= 1'b1;
              sync_wait  <= SyncWait;
            end else if (acquire_windows + 8'd1 >= acquire_timeout) begin
              state   <= Search;
              acquire <= 1'b0;
            end else begin
              acquire_windows <= acquire_windows + 8'd1;
            end
          end
        end

        Locked: begin
          if (sync_wait != 4'd0) begin
            sync_wait <= sync_wait - 4'd1;
            restart   <= sync_wait == 4'd1;
          end else if (check && pair_ready && !pair_locked) begin
            state      <= Search;
            acquire    <= 1'b0;
            track_gear <= 1'b0;
            lock       <= 1'b0;
            sync_req   <= 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

  // Crossing to the reference domain
  //
  // acquire and track_gear are levels and pass two-flop synchronizers.
  // trim_start is written on the clk_log edge that raises acquire and is read
  // only when the synchronized acquire rises, at least one reference cycle
  // later, so it is stable when read. The GEARS fields are static while the
  // sequencer runs.

  logic ref_acquire;
  logic ref_track_gear;
  logic fast_toggle;
  logic slow_toggle;

  tvn_sync u_acquire_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(acquire), .q(ref_acquire));
  tvn_sync u_gear_sync    (.clk(ref_clk), .rst_n(ref_rst_n), .d(track_gear), .q(ref_track_gear));

  logic [7:0] align_trim;

  tvn_align #(.PeriodWidth(PeriodWidth)) u_align (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .enable         (ref_acquire),
    .track_gear     (ref_track_gear),
    .trim_start,
    .early,
    .acquire_period (acquire_gate),
    .track_period   (track_gate),
    .fine_per_coarse(trim_fine_per_coarse),
    .trim           (align_trim),
    .inj_en,
    .fast_toggle,
    .slow_toggle,
    .end_toggle,
    .hold_toggle,
    .at_end         (ref_at_end)
  );

  // The trim reaches the sample delay on the falling reference edge, while
  // ref_buf is low, because a change in the high phase can make a false
  // sample edge. The next sample still sees it.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) trim <= '0;
    else            trim <= align_trim;
  end

  // Crossing back to clk_log
  //
  // Each gated decision flips one of two toggles, one for fast and one for
  // slow, so the sign travels in which toggle moved and no data bus has to
  // be held stable. A toggle flips at most once in a gate period (at least
  // four reference cycles), which leaves two clk_log cycles for each change.

  logic fast_event;
  logic slow_event;

  tvn_toggle_sync u_fast_sync (.clk(clk_log), .rst_n(log_rst_n), .toggle(fast_toggle), .pulse(fast_event));
  tvn_toggle_sync u_slow_sync (.clk(clk_log), .rst_n(log_rst_n), .toggle(slow_toggle), .pulse(slow_event));

  // Oscillator codes

  tvn_track u_track (
    .clk            (clk_log),
    .rst_n          (log_rst_n),
    .enable         (acquire),
    .load,
    .load_coarse    (stored_coarse),
    .load_fine      (stored_fine),
    .track_gear,
    .fast_event,
    .slow_event,
    .acquire_depth,
    .acquire_band,
    .track_depth,
    .track_band,
    .fine_per_coarse,
    .coarse,
    .fine
  );

endmodule
