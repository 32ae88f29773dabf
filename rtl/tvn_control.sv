// Sequencer, tracking and monitors of the injection-locked multiplier, with
// every register field as a port. A cold start searches the coarse code, then
// PRESET counts divider cycles with injection off and moves the fine code
// until a move is within one code, measuring the fine step from its own
// moves. A warm start loads the stored codes. ACQUIRE tracks in the acquire
// gear until a window pair, the trim and the detector show lock, and LOCKED
// selects the track gear and raises the sync request.

module tvn_control
  import tvn_pkg::Start, tvn_pkg::Search, tvn_pkg::Preset, tvn_pkg::Acquire, tvn_pkg::Locked,
         tvn_pkg::Fail, tvn_pkg::FailNone, tvn_pkg::FailTop, tvn_pkg::FailBottom, tvn_pkg::FailTimeout;
(
  input  logic       clk_log,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic [2:0] phase,

  // CTRL
  input  logic       enable,
  input  logic       start,
  input  logic       warm_start,
  input  logic       manual,
  input  logic       inject_off,
  input  logic       freeze,

  // CODES
  input  logic [4:0] stored_coarse,
  input  logic [5:0] stored_fine,
  input  logic [7:0] stored_trim,

  // GEARS
  input  logic [8:0] acquire_period,
  input  logic [8:0] acquire_depth,
  input  logic [8:0] acquire_band,
  input  logic [1:0] acquire_skip,
  input  logic       acquire_boost,
  input  logic [8:0] track_period,
  input  logic [8:0] track_depth,
  input  logic [8:0] track_band,
  input  logic [1:0] track_skip,
  input  logic [8:0] search_cycles,
  input  logic [8:0] preset_cycles,
  input  logic [7:0] acquire_timeout,
  input  logic [5:0] fine_per_coarse,
  input  logic [5:0] trim_fine_per_coarse,
  input  logic [5:0] preset_factor,

  // Analog side
  output logic [4:0] coarse,
  output logic [5:0] fine,
  output logic [7:0] trim,
  output logic       inj_en,
  output logic       inj_boost,
  output logic       sync_req,

  // STATUS, COUNT and FAILCODE
  output logic [2:0] state,
  output logic       lock,
  output logic       fail,
  output logic       harmonic_low,
  output logic       harmonic_high,
  output logic       ref_lost,
  output logic [8:0] window_latest,
  output logic [8:0] window_previous,
  output logic [1:0] failcode
);

  localparam int unsigned PeriodWidth = 9;

  // START waits 0.5 us for the bias and the oscillator.
  localparam logic [5:0] StartCycles = 6'd32;

  // The sync reaches the TSPC chain within two reference cycles and stops
  // clk_log for one, so the windows restart well after that.
  localparam logic [3:0] SyncWait = 4'd12;

  // PRESET makes at most this many moves of either code and then takes the
  // code that its last count gives, so that a wrong factor or a dead bank
  // cannot keep it counting. That is four counts, about 9 us.
  localparam logic [1:0] PresetMoves = 2'd3;

  // A measured factor needs the counts to differ by at least this much,
  // because each count can be off by one.
  localparam logic [11:0] MeasureSpread = 12'd2;

  logic log_rst_n;
  logic ref_rst_n;

  tvn_reset_sync u_log_reset (.clk(clk_log), .rst_n, .rst_n_sync(log_rst_n));
  tvn_reset_sync u_ref_reset (.clk(ref_clk), .rst_n, .rst_n_sync(ref_rst_n));

  // Gate periods
  //
  // A gate removes 1 to 3 pulses in a row (0 counts as 1). A period shorter
  // than the removed pulses and four more would put two gates in the decision
  // pipe at once and flip a toggle faster than clk_log can follow, so it is
  // raised to that.

  logic [1:0]             acquire_removed;
  logic [1:0]             track_removed;
  logic [PeriodWidth-1:0] acquire_gate;
  logic [PeriodWidth-1:0] track_gate;

  assign acquire_removed = acquire_skip == 2'd0 ? 2'd1 : acquire_skip;
  assign track_removed   = track_skip == 2'd0 ? 2'd1 : track_skip;
  assign acquire_gate    = acquire_period < 9'(acquire_removed) + 9'd4 ? 9'(acquire_removed) + 9'd4 : acquire_period;
  assign track_gate      = track_period < 9'(track_removed) + 9'd4 ? 9'(track_removed) + 9'd4 : track_period;

  // Reference-domain counters

  logic               count_request;
  logic [8:0]         count_cycles;
  logic               count_ack;
  logic signed [11:0] count_error;
  logic [8:0]         gray;
  logic [8:0]         drift_gray;
  logic               activity;

  tvn_reference u_reference (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .phase,
    .count_request,
    .count_cycles,
    .count_ack,
    .count_error,
    .gray,
    .drift_gray,
    .activity
  );

  // Monitors

  logic restart;
  logic check;
  logic pair_ready;
  logic pair_locked;
  logic window_low;
  logic window_high;
  logic end_toggle;
  logic hold_toggle;
  logic ref_at_end;
  logic end_push;
  logic detector_hold;
  logic trim_at_end;

  tvn_toggle_sync u_end_sync  (.clk(clk_log), .rst_n(log_rst_n), .toggle(end_toggle), .pulse(end_push));
  tvn_toggle_sync u_hold_sync (.clk(clk_log), .rst_n(log_rst_n), .toggle(hold_toggle), .pulse(detector_hold));
  tvn_sync        u_end_level (.clk(clk_log), .rst_n(log_rst_n), .d(ref_at_end), .q(trim_at_end));

  tvn_monitor u_monitor (
    .clk          (clk_log),
    .rst_n        (log_rst_n),
    .restart,
    .gray,
    .drift_gray,
    .activity,
    .end_push,
    .detector_hold,
    .window_latest,
    .window_previous,
    .check,
    .pair_ready,
    .pair_locked,
    .harmonic_low (window_low),
    .harmonic_high(window_high),
    .ref_lost
  );

  // Count handshake

  logic count_ack_sync;
  logic counting;
  logic count_done;

  tvn_sync u_ack_sync (.clk(clk_log), .rst_n(log_rst_n), .d(count_ack), .q(count_ack_sync));

  assign count_done = counting && count_ack_sync == count_request;

  // Sequencer registers

  logic       acquire;
  logic       track_gear;
  logic       frozen;
  logic [7:0] trim_start;
  logic [5:0] start_wait;
  logic [3:0] sync_wait;
  logic [7:0] acquire_windows;
  logic [2:0] search_bit;
  logic [1:0] preset_moves;
  logic       search_failed;
  logic       acquire_failed;

  // PRESET arithmetic
  //
  // The count is in divide-by-2 cycles over the preset window, and the
  // factor gives fine codes per count in sixteenths, rounded to nearest. The
  // first move uses preset_factor, and later ones the measured factor once
  // there is one. A code one past either end of the fine range is taken as
  // that end, because a coarse move there costs two more counts for one code.
  //
  // The multiply takes three registered steps (two partial products, their
  // sum, then the new code), because it does not fit one cycle at the slow
  // corner. PRESET therefore decides three cycles after preset_ready, once
  // preset_fine holds this count's code.

  logic signed [11:0] preset_error;
  logic [5:0]         preset_gain;
  logic signed [14:0] partial_low;
  logic signed [14:0] partial_high;
  logic signed [18:0] preset_product;
  logic signed [14:0] preset_delta;
  logic signed [15:0] preset_fine;
  logic [5:0]         preset_code;
  logic               preset_high;
  logic               preset_low;
  logic               preset_close;
  logic [1:0]         preset_wait;
  logic               preset_settled;
  logic               preset_ready;
  logic               preset_step;

  assign preset_delta   = 15'((preset_product + 19'sd8) >>> 4);
  assign preset_code    = preset_fine > 16'sd63 ? 6'd63 : preset_fine < 16'sd0 ? 6'd0 : preset_fine[5:0];
  assign preset_high    = preset_fine > 16'sd64;
  assign preset_low     = preset_fine < -16'sd1;
  assign preset_settled = preset_wait == 2'd3;

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      partial_low    <= '0;
      partial_high   <= '0;
      preset_product <= '0;
      preset_fine    <= '0;
      preset_close   <= 1'b0;
      preset_wait    <= '0;
    end else begin
      partial_low    <= 15'(preset_error) * 15'(signed'({1'b0, preset_gain[2:0]}));
      partial_high   <= 15'(preset_error) * 15'(signed'({1'b0, preset_gain[5:3]}));
      preset_product <= 19'(partial_low) + (19'(partial_high) <<< 3);
      preset_fine    <= 16'(signed'({1'b0, fine})) + 16'(preset_delta);
      preset_close   <= (preset_error >= -12'sd1 && preset_error <= 12'sd1)
                        || (preset_delta >= -15'sd1 && preset_delta <= 15'sd1);
      if (!preset_ready || preset_step) preset_wait <= '0;
      else if (!preset_settled)         preset_wait <= preset_wait + 2'd1;
    end
  end

  // Measured factor
  //
  // The anchor is the first count at a coarse code. A later count gives the
  // fine codes moved since the anchor over the change in count, in
  // sixteenths and rounded to nearest. A change of the wrong sign or under
  // MeasureSpread keeps the factor in use.
  //
  // The sizes and signs are registered every cycle to split the path. The
  // count is held for at least two cycles before count_done and the anchor
  // and the fine code for far longer, so they are current at preset_count.

  logic [5:0]         anchor_fine;
  logic signed [11:0] anchor_error;
  logic               preset_anchored;
  logic               preset_measured;
  logic signed [6:0]  moved;
  logic signed [12:0] spread;
  logic [5:0]         moved_size;
  logic               moved_negative;
  logic [11:0]        spread_size;
  logic               spread_negative;
  logic [11:0]        numerator;
  logic               measurable;
  logic               saturated;

  assign moved      = 7'(signed'({1'b0, fine})) - 7'(signed'({1'b0, anchor_fine}));
  assign spread     = 13'(anchor_error) - 13'(count_error);
  assign numerator  = {2'd0, moved_size, 4'd0} + (spread_size >> 1);
  assign measurable = moved_size != 6'd0 && moved_negative == spread_negative && spread_size >= MeasureSpread;
  assign saturated  = 18'(numerator) >= {spread_size, 6'd0};

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      moved_size      <= '0;
      moved_negative  <= 1'b0;
      spread_size     <= '0;
      spread_negative <= 1'b0;
    end else begin
      moved_size      <= moved[6] ? 6'(-moved) : 6'(moved);
      moved_negative  <= moved[6];
      spread_size     <= spread[12] ? 12'(-spread) : 12'(spread);
      spread_negative <= spread[12];
    end
  end

  // Division, one quotient bit a clk_log cycle

  logic [11:0] divide_remainder;
  logic [16:0] divide_divisor;
  logic [4:0]  divide_quotient;
  logic [2:0]  divide_steps;
  logic        divide_fits;
  logic [5:0]  quotient_next;

  assign divide_fits   = 17'(divide_remainder) >= divide_divisor;
  assign quotient_next = {divide_quotient, divide_fits};

  // Sequencer decisions
  //
  // A start command, a cleared enable or manual codes send the sequencer to
  // START. Everything else waits while CTRL freezes it or while the
  // reference is lost, except the restart once the reference is back.

  logic running;
  logic restart_sequence;
  logic warm_entry;
  logic cold_entry;
  logic search_step;
  logic search_done;
  logic search_keep;
  logic preset_count;
  logic preset_last;
  logic preset_outside;
  logic preset_clamp;
  logic preset_stuck;
  logic preset_ends;
  logic search_fails;
  logic lock_check;
  logic harmonic;
  logic lock_entry;
  logic timeout;
  logic lock_loss;
  logic reference_back;
  logic enter_search;
  logic enter_fail;
  logic enter_acquire;

  assign running          = !freeze && !frozen && !ref_lost;
  assign restart_sequence = start || !enable || (manual && state != Start);

  assign warm_entry  = state == Start && enable && warm_start && !manual;
  assign cold_entry  = state == Start && enable && !warm_start && !manual && start_wait == StartCycles;
  assign search_step = running && state == Search && count_done;
  assign search_done = search_step && search_bit == 3'd0;
  assign search_keep = !count_error[11];
  assign preset_count = running && state == Preset && count_done;
  assign preset_step  = running && state == Preset && preset_ready && preset_settled;

  // A move beyond the fine range on preset_factor goes to the end of the
  // range first and counts there, because the factor can be 1.7 times too
  // large (a 1.09 MHz fine step near coarse 6 at ss_hot) and the range may
  // still reach. A search has failed when PRESET would then move the coarse
  // code past its end, so the error stays outside what the fine code can
  // reach.
  assign preset_outside = preset_high || preset_low;
  assign preset_clamp   = preset_outside && !preset_measured && fine != (preset_high ? 6'd63 : 6'd0);
  assign preset_ends    = !preset_clamp && ((preset_high && coarse == 5'd31) || (preset_low && coarse == 5'd0));
  assign preset_last    = preset_moves == PresetMoves;
  assign preset_stuck   = preset_outside && preset_last;
  assign search_fails = preset_step && preset_ends;

  assign lock_check = running && check && (state == Acquire || state == Locked) && sync_wait == 4'd0;
  assign harmonic   = lock_check && (window_low || window_high);
  assign lock_entry = lock_check && !harmonic && state == Acquire && pair_ready && pair_locked && !trim_at_end;
  assign timeout    = lock_check && !harmonic && !lock_entry && state == Acquire
                      && acquire_windows + 8'd1 >= acquire_timeout;
  assign lock_loss  = lock_check && !harmonic && state == Locked && pair_ready && !pair_locked;

  assign reference_back = !freeze && frozen && !ref_lost;

  assign enter_acquire = warm_entry || (preset_step && !preset_ends
                                        && (preset_stuck || (!preset_outside && (preset_close || preset_last))));
  assign enter_fail    = (search_fails && search_failed) || (timeout && acquire_failed);
  assign enter_search  = (running && cold_entry) || (search_fails && !search_failed) || harmonic
                         || (timeout && !acquire_failed) || lock_loss || reference_back;

  // Code loads

  logic       load;
  logic [4:0] load_coarse;
  logic [5:0] load_fine;
  logic [4:0] kept_code;

  assign kept_code = search_keep ? coarse : coarse & ~(5'd1 << search_bit);

  always_comb begin
    load        = 1'b1;
    load_coarse = coarse;
    load_fine   = fine;
    if (restart_sequence || enter_search) begin
      load_coarse = 5'd16;
      load_fine   = 6'd32;
    end else if ((state == Start && manual) || warm_entry) begin
      load_coarse = stored_coarse;
      load_fine   = stored_fine;
    end else if (search_step) begin
      load_coarse = search_done ? kept_code : kept_code | (5'd1 << (search_bit - 3'd1));
      load_fine   = 6'd32;
    end else if (preset_step && !preset_ends) begin
      if (preset_stuck || preset_clamp) begin
        load_fine = preset_high ? 6'd63 : 6'd0;
      end else if (preset_high) begin
        load_coarse = coarse + 5'd1;
        load_fine   = 6'd32;
      end else if (preset_low) begin
        load_coarse = coarse - 5'd1;
        load_fine   = 6'd32;
      end else begin
        load_fine = preset_code;
      end
    end else begin
      load = 1'b0;
    end
  end

  // Sequencer

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      state           <= Start;
      acquire         <= 1'b0;
      track_gear      <= 1'b0;
      lock            <= 1'b0;
      fail            <= 1'b0;
      sync_req        <= 1'b0;
      frozen          <= 1'b0;
      trim_start      <= '0;
      restart         <= 1'b0;
      start_wait      <= '0;
      sync_wait       <= '0;
      acquire_windows <= '0;
      search_bit      <= '0;
      preset_moves    <= '0;
      search_failed   <= 1'b0;
      acquire_failed  <= 1'b0;
      count_request   <= 1'b0;
      count_cycles    <= '0;
      counting        <= 1'b0;
      harmonic_low    <= 1'b0;
      harmonic_high   <= 1'b0;
      failcode        <= FailNone;
    end else begin
      restart <= 1'b0;

      if (restart_sequence) begin
        state          <= Start;
        acquire        <= 1'b0;
        track_gear     <= 1'b0;
        lock           <= 1'b0;
        fail           <= 1'b0;
        sync_req       <= 1'b0;
        frozen         <= 1'b0;
        counting       <= 1'b0;
        start_wait     <= '0;
        search_failed  <= 1'b0;
        acquire_failed <= 1'b0;
        harmonic_low   <= 1'b0;
        harmonic_high  <= 1'b0;
        failcode       <= FailNone;
      end else begin
        // Lost reference
        if (ref_lost && state != Start && state != Fail) frozen <= 1'b1;

        if (state == Start && start_wait != StartCycles) start_wait <= start_wait + 6'd1;

        if (state == Locked && sync_wait != 4'd0) begin
          sync_wait <= sync_wait - 4'd1;
          restart   <= sync_wait == 4'd1;
        end

        if (lock_check && state == Acquire) acquire_windows <= acquire_windows + 8'd1;
        if (harmonic) begin
          harmonic_low  <= harmonic_low || window_low;
          harmonic_high <= harmonic_high || window_high;
        end

        if (enter_search) begin
          state         <= Search;
          acquire       <= 1'b0;
          track_gear    <= 1'b0;
          lock          <= 1'b0;
          sync_req      <= 1'b0;
          frozen        <= 1'b0;
          search_bit    <= 3'd4;
          count_request <= !count_request;
          count_cycles  <= search_cycles;
          counting      <= 1'b1;
          if (search_fails) search_failed <= 1'b1;
          if (timeout) acquire_failed <= 1'b1;
        end else if (enter_fail) begin
          state    <= Fail;
          acquire  <= 1'b0;
          counting <= 1'b0;
          fail     <= 1'b1;
          failcode <= timeout ? FailTimeout : (coarse == 5'd31 ? FailTop : FailBottom);
        end else if (enter_acquire) begin
          state           <= Acquire;
          acquire         <= 1'b1;
          counting        <= 1'b0;
          trim_start      <= stored_trim;
          restart         <= 1'b1;
          acquire_windows <= '0;
          search_failed   <= 1'b0;
        end else if (search_step) begin
          count_request <= !count_request;
          if (search_done) begin
            state        <= Preset;
            count_cycles <= preset_cycles;
            preset_moves <= '0;
          end else begin
            search_bit <= search_bit - 3'd1;
          end
        end else if (preset_count) begin
          counting <= 1'b0;
        end else if (preset_step) begin
          count_request <= !count_request;
          counting      <= 1'b1;
          preset_moves  <= preset_moves + 2'd1;
        end else if (lock_entry) begin
          state          <= Locked;
          track_gear     <= 1'b1;
          lock           <= 1'b1;
          sync_req       <= 1'b1;
          sync_wait      <= SyncWait;
          acquire_failed <= 1'b0;
        end
      end
    end
  end

  // PRESET rounds
  //
  // Each count is held in preset_error, and the decision waits for
  // preset_ready, which comes at once or after the division.

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      preset_error     <= '0;
      preset_gain      <= '0;
      preset_ready     <= 1'b0;
      preset_anchored  <= 1'b0;
      preset_measured  <= 1'b0;
      anchor_fine      <= '0;
      anchor_error     <= '0;
      divide_remainder <= '0;
      divide_divisor   <= '0;
      divide_quotient  <= '0;
      divide_steps     <= '0;
    end else if (search_done) begin
      preset_gain     <= preset_factor;
      preset_ready    <= 1'b0;
      preset_anchored <= 1'b0;
      preset_measured <= 1'b0;
      divide_steps    <= '0;
    end else if (state != Preset) begin
      preset_ready <= 1'b0;
      divide_steps <= '0;
    end else if (preset_count) begin
      preset_error <= count_error;
      if (!preset_anchored) begin
        preset_anchored <= 1'b1;
        anchor_fine     <= fine;
        anchor_error    <= count_error;
        preset_ready    <= 1'b1;
      end else if (!measurable) begin
        preset_ready <= 1'b1;
      end else if (saturated) begin
        preset_gain     <= 6'd63;
        preset_measured <= 1'b1;
        preset_ready    <= 1'b1;
      end else begin
        divide_remainder <= numerator;
        divide_divisor   <= {spread_size, 5'd0};
        divide_quotient  <= '0;
        divide_steps     <= 3'd6;
      end
    end else if (divide_steps != 3'd0) begin
      if (divide_fits) divide_remainder <= divide_remainder - divide_divisor[11:0];
      divide_divisor  <= divide_divisor >> 1;
      divide_quotient <= quotient_next[4:0];
      divide_steps    <= divide_steps - 3'd1;
      if (divide_steps == 3'd1) begin
        preset_gain     <= quotient_next == 6'd0 ? 6'd1 : quotient_next;
        preset_measured <= 1'b1;
        preset_ready    <= 1'b1;
      end
    end else if (preset_step) begin
      preset_ready <= 1'b0;
      if (preset_outside && !preset_clamp) preset_anchored <= 1'b0;
    end
  end

  // Crossing to the reference domain
  //
  // The levels pass two-flop synchronizers. trim_start is written on the
  // clk_log edge that raises acquire and is read only when the synchronized
  // acquire rises, at least one reference cycle later, so it is stable when
  // read. The GEARS and CODES fields are static while they are in use.

  logic manual_on;
  logic injection_off;
  logic ref_acquire;
  logic ref_track_gear;
  logic ref_manual;
  logic ref_injection_off;
  logic fast_toggle;
  logic slow_toggle;

  always_ff @(posedge clk_log or negedge log_rst_n) begin
    if (!log_rst_n) begin
      manual_on     <= 1'b0;
      injection_off <= 1'b0;
    end else begin
      manual_on     <= enable && manual;
      injection_off <= inject_off;
    end
  end

  tvn_sync u_acquire_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(acquire), .q(ref_acquire));
  tvn_sync u_gear_sync    (.clk(ref_clk), .rst_n(ref_rst_n), .d(track_gear), .q(ref_track_gear));
  tvn_sync u_manual_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(manual_on), .q(ref_manual));
  tvn_sync u_off_sync     (.clk(ref_clk), .rst_n(ref_rst_n), .d(injection_off), .q(ref_injection_off));

  logic [7:0] align_trim;

  tvn_align #(.PeriodWidth(PeriodWidth)) u_align (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .enable         (ref_acquire),
    .track_gear     (ref_track_gear),
    .inject_on      (ref_manual),
    .inject_off     (ref_injection_off),
    .trim_start,
    .early,
    .acquire_period (acquire_gate),
    .track_period   (track_gate),
    .acquire_skip   (acquire_removed),
    .track_skip     (track_removed),
    .fine_per_coarse(trim_fine_per_coarse),
    .trim           (align_trim),
    .inj_en,
    .fast_toggle,
    .slow_toggle,
    .end_toggle,
    .hold_toggle,
    .at_end         (ref_at_end)
  );

  // Second injection segment
  //
  // With acquire_boost both segments pull in ACQUIRE, and only the first in
  // LOCKED, where the spur counts. The level changes on a rising reference edge like inj_en,
  // and the reference buffer retimes both the same way.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) inj_boost <= 1'b0;
    else            inj_boost <= acquire_boost && ref_acquire && !ref_track_gear;
  end

  // The trim reaches the sample delay on the falling reference edge, while
  // ref_buf is low, because a change in the high phase can make a false
  // sample edge. The next sample still sees it.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) trim <= '0;
    else            trim <= ref_manual ? stored_trim : align_trim;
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
  //
  // Tracking stops while the sequencer waits, so the codes freeze with it.

  tvn_track u_track (
    .clk            (clk_log),
    .rst_n          (log_rst_n),
    .enable         (acquire && running),
    .load,
    .load_coarse,
    .load_fine,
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
