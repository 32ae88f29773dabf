// Self-checking testbench of the tracking logic with a behavioural detector

`timescale 1ps / 1ps

module tvn_logic_tb;

  localparam int RefPeriod  = 8000;
  localparam int Div2Period = 500;
  localparam int SettleTime = 2000;

  logic       clk_log = 1'b0;
  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       early   = 1'b0;
  logic [2:0] phase   = 3'd0;
  logic       warm_start  = 1'b0;
  logic [4:0] warm_coarse = 5'd0;
  logic [5:0] warm_fine   = 6'd0;
  logic [7:0] warm_trim   = 8'd0;
  logic [4:0] coarse;
  logic [5:0] fine;
  logic [7:0] trim;
  logic       inj_en;
  logic       sync_req;
  logic [2:0] state;

  // Register fields
  //
  // The tracking cases run unlocked for longer than the default ACQUIRE
  // timeout, so they raise it to the largest value.

  logic       enable = 1'b0;
  logic [8:0] acquire_period  = tvn_pkg::AcquirePeriod;
  logic [8:0] acquire_depth   = tvn_pkg::AcquireDepth;
  logic [8:0] acquire_band    = tvn_pkg::AcquireBand;
  logic [8:0] track_period    = tvn_pkg::TrackPeriod;
  logic [8:0] track_depth     = tvn_pkg::TrackDepth;
  logic [8:0] track_band      = tvn_pkg::TrackBand;
  logic [7:0] acquire_timeout = 8'd255;
  logic [5:0] fine_per_coarse = tvn_pkg::FinePerCoarse;
  logic [5:0] trim_fine_per_coarse = tvn_pkg::TrimFinePerCoarse;

  // A second copy with a wider coarse trim step and an odd gate period, and
  // the outputs that the model sees
  localparam logic [5:0] WideTrimFinePerCoarse = 6'd61;
  localparam logic [8:0] WideAcquirePeriod     = 9'd9;

  logic       wide = 1'b0;
  logic [4:0] main_coarse;
  logic [5:0] main_fine;
  logic [7:0] main_trim;
  logic       main_inj_en;
  logic [4:0] wide_coarse;
  logic [5:0] wide_fine;
  logic [7:0] wide_trim;
  logic       wide_inj_en;
  logic       wide_sync_req;
  logic [2:0] wide_state;
  logic       polarity;
  logic       lock;
  logic [8:0] window_latest;
  logic [8:0] window_previous;
  logic       wide_lock;
  logic [8:0] wide_window_latest;
  logic [8:0] wide_window_previous;

  tvn_control dut (
    .clk_log, .ref_clk, .rst_n, .early, .phase,
    .enable, .warm_start,
    .stored_coarse(warm_coarse), .stored_fine(warm_fine), .stored_trim(warm_trim),
    .acquire_period, .acquire_depth, .acquire_band, .track_period, .track_depth, .track_band,
    .acquire_timeout, .fine_per_coarse, .trim_fine_per_coarse,
    .coarse(main_coarse), .fine(main_fine), .trim(main_trim), .inj_en(main_inj_en), .sync_req,
    .state, .lock, .window_latest, .window_previous
  );

  tvn_control dut_wide (
    .clk_log, .ref_clk, .rst_n, .early, .phase,
    .enable, .warm_start,
    .stored_coarse(warm_coarse), .stored_fine(warm_fine), .stored_trim(warm_trim),
    .acquire_period(WideAcquirePeriod), .acquire_depth, .acquire_band, .track_period, .track_depth,
    .track_band, .acquire_timeout, .fine_per_coarse, .trim_fine_per_coarse(WideTrimFinePerCoarse),
    .coarse(wide_coarse), .fine(wide_fine), .trim(wide_trim), .inj_en(wide_inj_en), .sync_req(wide_sync_req),
    .state(wide_state), .lock(wide_lock), .window_latest(wide_window_latest),
    .window_previous(wide_window_previous)
  );

  assign coarse   = wide ? wide_coarse : main_coarse;
  assign fine     = wide ? wide_fine : main_fine;
  assign trim     = wide ? wide_trim : main_trim;
  assign inj_en   = wide ? wide_inj_en : main_inj_en;
  assign polarity = wide ? dut_wide.u_align.polarity : dut.u_align.polarity;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (at %0t ps)", name, $time);
    end
  endtask

  // Clocks
  //
  // clk_log gets its own period and start phase in every case, because it is
  // not related to the reference until lock. The free-running half period of
  // 8.1 ns makes windows of 129.6 counts, a pair that can never pass for lock
  // and no window in a harmonic band. In lock it is exactly 8 ns.
  //
  // A sync stops clk_log for SyncStopPs after its next rising edge, as the
  // TSPC reset does, which moves its phase by about two reference cycles.

  localparam int FreeLogHalf = 8100;
  localparam int LockLogHalf = 8000;
  localparam int SyncStopPs  = 16000;

  int log_half = FreeLogHalf;
  bit running  = 1'b1;
  bit sync_emulated = 1'b1;
  bit sync_pending  = 1'b0;
  int syncs = 0;

  initial while (running) #(RefPeriod / 2) ref_clk = !ref_clk;

  initial begin
    #1234;
    while (running) begin
      #(log_half) clk_log = !clk_log;
      if (clk_log && sync_pending) begin
        sync_pending = 1'b0;
        syncs++;
        #(SyncStopPs);
      end
    end
  end

  always @(posedge sync_req) if (sync_emulated) sync_pending = 1'b1;

  // Oscillator and detector model
  //
  // rising_edge is where a rising div2 edge sits, in ps after a reference
  // edge's sampling instant at trim 0. A pulse pulls it to lock_edge. Between
  // pulses the edge moves earlier by drift_ps a reference cycle, which is
  // ps_per_code for every code that the oscillator is below its target. The
  // trim's fine step is 1.5 ps and its coarse step coarse_trim_half_ps / 2.

  int  rising_edge = 0;
  int  lock_edge   = 0;
  int  target_code = 0;
  int  ps_per_code = 1;
  bit  pulse_armed = 1'b0;
  bit  decision;
  int  coarse_trim_half_ps = 125;

  function automatic int trim_delay(input logic [7:0] value);
    return (coarse_trim_half_ps * int'(value[7:6]) + 3 * int'(value[5:0])) / 2;
  endfunction

  function automatic int code_of(input logic [4:0] c, input logic [5:0] f);
    return 39 * int'(c) + int'(f);
  endfunction

  function automatic int drift_ps();
    return ps_per_code * (target_code - code_of(coarse, fine));
  endfunction

  function automatic int modulo(input int value, input int base);
    return ((value % base) + base) % base;
  endfunction

  // Position of the sample after the rising edge, 0 to 499 ps
  function automatic int sample_offset(input logic [7:0] value);
    return modulo(trim_delay(value) - rising_edge, Div2Period);
  endfunction

  always @(negedge ref_clk) pulse_armed = inj_en;

  always @(posedge ref_clk) begin
    if (early_mode == 2) begin
      #1;
      early <= #(SettleTime - 1) dut.u_align.moved ? !polarity : polarity;
    end
  end

  // The trim read here is the one set before this edge, since the logic
  // updates it with nonblocking assignments.
  // early_mode 1 holds the detector at 1. early_mode 2 changes its answer on
  // every sample, but each answer that the alignment acts on pushes the trim
  // upwards. It reads the alignment just after the edge, when its skip flag
  // says whether the next decision will be used.
  int early_mode = 0;

  always @(posedge ref_clk) begin
    decision = sample_offset(trim) < Div2Period / 2;
    if (early_mode == 1) decision = 1'b1;
    if (early_mode != 2) early <= #(SettleTime) decision;
    if (pulse_armed) rising_edge = lock_edge;
    rising_edge = rising_edge - drift_ps();
  end

  // Code monitor
  //
  // Every step must move the code (39 * coarse + fine) by exactly one.
  // wrong_steps counts steps against a drift of 3 codes or more, and
  // close_wrong_steps those against a drift of one code or more.

  logic [4:0] last_coarse;
  logic [5:0] last_fine;
  logic [2:0] last_state;
  int         steps_up;
  int         steps_down;
  int         bad_steps;
  int         wrong_steps;
  int         close_wrong_steps;
  bit         handover_up;
  bit         handover_down;

  always @(negedge clk_log) begin
    int code_before;
    int code_after;
    code_before = code_of(last_coarse, last_fine);
    code_after  = code_of(coarse, fine);
    if (rst_n && last_state == 3'd3 && code_after != code_before) begin
      if (code_after == code_before + 1) steps_up++;
      else if (code_after == code_before - 1) steps_down++;
      else bad_steps++;
      if ((code_after > code_before && target_code - code_before <= -3)
          || (code_after < code_before && target_code - code_before >= 3)) wrong_steps++;
      if ((code_after > code_before && target_code - code_before <= -1)
          || (code_after < code_before && target_code - code_before >= 1)) close_wrong_steps++;
      if (last_fine == 6'd63 && coarse == last_coarse + 5'd1 && fine == 6'd25) handover_up = 1'b1;
      if (last_fine == 6'd0 && coarse == last_coarse - 5'd1 && fine == 6'd38) handover_down = 1'b1;
    end
    last_coarse = coarse;
    last_fine   = fine;
    last_state  = state;
  end

  // Pulse gate monitor

  int cycle;
  int gate_lows;
  int last_low;
  int bad_gaps;
  bit injection_seen;
  bit trim_changed;
  logic [7:0] first_trim;
  logic [7:0] last_trim;

  always @(posedge ref_clk) begin
    cycle++;
    if (inj_en) injection_seen = 1'b1;
    if (trim != last_trim && !trim_changed) begin
      trim_changed = 1'b1;
      first_trim   = trim;
    end
    last_trim = trim;
    if (injection_seen && !inj_en) begin
      if (gate_lows > 0 && cycle - last_low != 8) bad_gaps++;
      gate_lows++;
      last_low = cycle;
    end
  end

  // Start one case
  //
  // The oscillator starts on its target unless the case moves the target.

  task automatic start_case(input bit warm, input int c, input int f, input int t,
                            input int start_offset, input int log_half_ps);
    rst_n       = 1'b0;
    log_half    = log_half_ps;
    warm_start  = warm;
    enable      = warm;
    early_mode  = 0;
    warm_coarse = 5'(c);
    warm_fine   = 6'(f);
    warm_trim   = 8'(t);
    target_code = code_of(5'(c), 6'(f));
    lock_edge   = trim_delay(8'(t)) - start_offset;
    rising_edge = lock_edge;
    repeat (3) @(posedge ref_clk);
    steps_up      = 0;
    steps_down    = 0;
    bad_steps     = 0;
    wrong_steps   = 0;
    close_wrong_steps = 0;
    handover_up   = 1'b0;
    handover_down = 1'b0;
    gate_lows     = 0;
    bad_gaps      = 0;
    injection_seen = 1'b0;
    trim_changed   = 1'b0;
    #777 rst_n = 1'b1;
    cycle = 0;
  endtask

  function automatic int distance(input int offset, input bit falling);
    int d;
    d = falling ? offset - Div2Period / 2 : modulo(offset + Div2Period / 2, Div2Period) - Div2Period / 2;
    return d < 0 ? -d : d;
  endfunction

  // Alignment from one end of the trim range

  int early_steps;

  task automatic align_run(input int t, input int start_offset, input bit falling,
                           output int reached, output int worst);
    int gap;
    start_case(1'b1, 12, 30, t, start_offset, FreeLogHalf);
    reached = -1;
    worst   = 0;
    while (cycle < 140) begin
      @(negedge ref_clk);
      gap = distance(sample_offset(trim), falling);
      if (reached < 0 && gap <= 3) begin
        reached     = cycle;
        early_steps = steps_up + steps_down;
      end
      if (cycle >= 80 && gap > worst) worst = gap;
    end
  endtask

  task automatic settle_run(input int t, input int start_offset, output int settled, output int worst);
    int gap;
    start_case(1'b1, 12, 30, t, start_offset, FreeLogHalf);
    settled = 0;
    worst   = 0;
    while (cycle < 160) begin
      @(negedge ref_clk);
      gap = distance(sample_offset(trim), polarity);
      if (gap > 3) settled = cycle + 1;
      if (cycle >= 100 && gap > worst) worst = gap;
    end
  endtask

  task automatic align_case(input int t, input int start_offset, input bit falling, input string name);
    int reached;
    int worst;
    align_run(t, start_offset, falling, reached, worst);
    $display("%s: edge reached at cycle %0d, worst distance %0d ps", name, reached, worst);
    check(reached >= 0 && reached <= 64, {name, " reaches the edge in 64 cycles"});
    check(worst <= 4, {name, " stays on the edge"});
    check(polarity == falling, {name, falling ? " flips at the end" : " needs no flip"});
    check(early_steps == 0, {name, " holds the codes until the trim is on the edge"});
  endtask

  // Tracking from a code off target

  task automatic track_case(input int c, input int f, input int offset_codes, input int log_half_ps,
                            input int cycles, input string name, input int t = 'h60, input int start_offset = 470);
    start_case(1'b1, c, f, t, start_offset, log_half_ps);
    target_code = code_of(5'(c), 6'(f)) + offset_codes;
    repeat (cycles) @(posedge ref_clk);
    $display("%s: %0d up, %0d down, %0d against the drift, code %0d for target %0d", name,
             steps_up, steps_down, wrong_steps, code_of(coarse, fine), target_code);
  endtask

  // Track gear on its own accumulator

  logic       unit_clk = 1'b0;
  logic       unit_rst_n = 1'b1;
  logic       unit_fast = 1'b0;
  logic       unit_slow = 1'b0;
  logic       unit_track = 1'b1;
  logic [4:0] unit_coarse;
  logic [5:0] unit_fine;

  tvn_track u_unit (
    .clk            (unit_clk),
    .rst_n          (unit_rst_n),
    .enable         (1'b1),
    .load           (1'b0),
    .load_coarse    (5'd0),
    .load_fine      (6'd0),
    .track_gear     (unit_track),
    .fast_event     (unit_fast),
    .slow_event     (unit_slow),
    .acquire_depth  (9'd2),
    .acquire_band   (9'd1),
    .track_depth    (9'd256),
    .track_band     (9'd64),
    .fine_per_coarse(6'd39),
    .coarse         (unit_coarse),
    .fine           (unit_fine)
  );

  // Feed one window of fast and slow events, fast ones first
  task automatic unit_window(input int fast_count, input int slow_count);
    for (int i = 0; i < fast_count + slow_count; i++) begin
      unit_fast = i < fast_count;
      unit_slow = i >= fast_count;
      #5 unit_clk = 1'b1;
      #5 unit_clk = 1'b0;
    end
    unit_fast = 1'b0;
    unit_slow = 1'b0;
  endtask

  task automatic unit_case(input bit track, input int fast_count, input int slow_count, input int expected,
                           input string name);
    int start_code;
    unit_track = track;
    start_code = 39 * int'(unit_coarse) + int'(unit_fine);
    unit_window(fast_count, slow_count);
    check(39 * int'(unit_coarse) + int'(unit_fine) - start_code == expected, name);
  endtask

  // Pulse gate at long periods, on the alignment alone

  logic       gate_rst_n = 1'b0;
  logic       gate_enable = 1'b0;
  logic       gate_track = 1'b0;
  logic [8:0] gate_acquire_period = 9'd8;
  logic [8:0] gate_track_period = 9'd256;
  logic [7:0] gate_trim;
  logic       gate_inj_en;
  logic       gate_fast;
  logic       gate_slow;

  tvn_align u_gate (
    .clk            (ref_clk),
    .rst_n          (gate_rst_n),
    .enable         (gate_enable),
    .track_gear     (gate_track),
    .trim_start     (8'h80),
    .early          (1'b0),
    .acquire_period (gate_acquire_period),
    .track_period   (gate_track_period),
    .fine_per_coarse(6'd42),
    .trim           (gate_trim),
    .inj_en         (gate_inj_en),
    .fast_toggle    (gate_fast),
    .slow_toggle    (gate_slow),
    .end_toggle     (),
    .hold_toggle    (),
    .at_end         ()
  );

  // The other gear keeps a short period, so a wrong gear choice shows
  task automatic gate_case(input bit track, input int period, input string name);
    int removed;
    int last_removed;
    int wrong_gaps;
    bit started;
    gate_rst_n          = 1'b0;
    gate_enable         = 1'b0;
    gate_track          = track;
    gate_acquire_period = track ? 9'd8 : 9'(period);
    gate_track_period   = track ? 9'(period) : 9'd8;
    repeat (2) @(posedge ref_clk);
    gate_rst_n = 1'b1;
    @(negedge ref_clk);
    gate_enable = 1'b1;
    removed      = 0;
    last_removed = 0;
    wrong_gaps   = 0;
    started      = 1'b0;
    for (int i = 0; i < 4 * period + 8; i++) begin
      @(posedge ref_clk);
      if (gate_inj_en) started = 1'b1;
      if (started && !gate_inj_en) begin
        if (removed > 0 && i - last_removed != period) wrong_gaps++;
        removed++;
        last_removed = i;
      end
    end
    gate_enable = 1'b0;
    $display("%s: %0d removed pulses in %0d cycles, %0d wrong gaps", name, removed, 4 * period + 8, wrong_gaps);
    check(removed >= 3 && wrong_gaps == 0, {name, ": one pulse in each period removed"});
  endtask

  // Alignment while the lock phase moves across a coarse trim boundary
  //
  // The sample starts on a rising edge at trim 0x38 (coarse 0, fine 56). The
  // edge then moves 1 ps later every 16 cycles for 400 cycles, past the top
  // of coarse 0 (fine 63 at 94.5 ps), so the dither has to cross into
  // coarse 1. Each move there must stay one fine step.

  task automatic boundary_case(input bit use_wide, input int coarse_half_ps, input string name);
    int gap;
    int worst;
    int largest_move;
    int move;
    int delay_before;
    wide                = use_wide;
    coarse_trim_half_ps = coarse_half_ps;
    start_case(1'b1, 12, 30, 'h38, 0, FreeLogHalf);
    worst        = 0;
    largest_move = 0;
    delay_before = trim_delay(trim);
    while (cycle < 600) begin
      @(negedge ref_clk);
      if (cycle >= 100 && cycle < 500 && cycle % 16 == 0) lock_edge++;
      gap  = distance(sample_offset(trim), polarity);
      move = trim_delay(trim) - delay_before;
      move = move < 0 ? -move : move;
      delay_before = trim_delay(trim);
      if (cycle >= 100 && gap > worst) worst = gap;
      if (cycle >= 100 && move > largest_move) largest_move = move;
    end
    $display("%s: trim 0x%02h at the end, largest move %0d ps, worst distance %0d ps", name, trim, largest_move,
             worst);
    check(trim[7:6] == 2'd1, {name, ": trim crosses into coarse 1"});
    check(largest_move <= 2, {name, ": no move larger than a fine step"});
    check(worst <= 4, {name, ": stays on the edge"});
    wide                = 1'b0;
    coarse_trim_half_ps = 125;
  endtask


  // Lock detection helpers

  localparam int WindowCycles = 64;

  // clk_log cycles until the state reads wanted, -1 if not within budget
  task automatic wait_for_state(input logic [2:0] wanted, input int budget, output int taken);
    taken = -1;
    for (int i = 0; i < budget && taken < 0; i++) begin
      @(posedge clk_log);
      if (state == wanted) taken = i;
    end
  endtask

  // Warm start on a locked clk_log, returning the cycles from ACQUIRE to LOCKED
  task automatic lock_case(input int t, input int start_offset, output int taken);
    int entered;
    start_case(1'b1, 12, 30, t, start_offset, LockLogHalf);
    wait_for_state(3'd3, 8, entered);
    wait_for_state(3'd4, 4 * WindowCycles, taken);
  endtask

  // Gaps between removed pulses over a number of reference cycles
  task automatic gate_gaps(input int cycles, output int removed, output int shortest, output int longest);
    int last;
    removed  = 0;
    shortest = 1 << 30;
    longest  = 0;
    last     = -1;
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_clk);
      if (!inj_en) begin
        if (last >= 0 && i - last < shortest) shortest = i - last;
        if (last >= 0 && i - last > longest) longest = i - last;
        removed++;
        last = i;
      end
    end
  endtask

  // True if the state reads wanted on every clk_log cycle of the span
  task automatic hold_state(input logic [2:0] wanted, input int cycles, output bit held);
    held = 1'b1;
    repeat (cycles) begin
      @(posedge clk_log);
      if (state != wanted) held = 1'b0;
    end
  endtask

  bit injected;
  int reached;
  int worst;
  int slowest;
  int misses;
  int taken;
  int removed;
  int shortest;
  int longest;
  bit held;

`ifdef VERILATOR
  import "DPI-C" function void exit(input int status);
`endif

  initial begin
    // Warm start

    start_case(1'b1, 12, 40, 'h95, 100, FreeLogHalf);
    repeat (4) @(posedge clk_log);
    check(state == 3'd3, "warm start enters ACQUIRE");
    check(coarse == 5'd12 && fine == 6'd40, "warm start loads coarse and fine");
    repeat (4) @(posedge ref_clk);
    check(trim_changed && first_trim == 8'h95, "warm start loads the trim");
    check(inj_en == 1'b1, "warm start turns injection on");

    // Cold reset holds START

    start_case(1'b0, 12, 40, 'h95, 100, FreeLogHalf);
    injected = 1'b0;
    repeat (100) begin
      @(posedge ref_clk);
      if (inj_en) injected = 1'b1;
    end
    check(state == 3'd0 && coarse == 5'd16 && fine == 6'd32 && trim == 8'h00 && !injected && !sync_req,
          "START holds coarse 16, fine 32, trim 0, injection off");

    // Pulse gate in the acquire gear

    start_case(1'b1, 12, 30, 'h40, 100, FreeLogHalf);
    repeat (200) @(posedge ref_clk);
    $display("pulse gate: %0d removed pulses in 200 cycles", gate_lows);
    check(gate_lows >= 23 && bad_gaps == 0, "one pulse in 8 removed");

    // Alignment from both ends, with and without a flip

    align_case('h00, 100, 1'b1, "trim 0, div2 high");
    align_case('h00, 300, 1'b0, "trim 0, div2 low");
    align_case('h00, 10, 1'b1, "trim 0, just after a rising edge");
    align_case('hff, 350, 1'b1, "trim 255, div2 low");
    align_case('hff, 100, 1'b0, "trim 255, div2 high");
    align_case('hff, 490, 1'b1, "trim 255, just before a rising edge");
    align_case('h00, 260, 1'b0, "trim 0, rising edge near the far end");
    align_case('hff, 240, 1'b0, "trim 255, rising edge near the far end");

    // Every start must settle on the edge that its final polarity aligns to.
    // An edge within a few steps of an end makes the loop flip there and go
    // to the other edge, which is then far from both ends.
    slowest = 0;
    misses  = 0;
    for (int offset = 5; offset < Div2Period; offset += 10) begin
      for (int end_index = 0; end_index < 2; end_index++) begin
        settle_run(end_index == 0 ? 'h00 : 'hff, offset, reached, worst);
        if (reached > 64 || worst > 4) begin
          misses++;
          $display("alignment from trim %0d at %0d ps after a rising edge: settled at cycle %0d, %0d ps off",
                   end_index == 0 ? 0 : 255, offset, reached, worst);
        end
        if (reached > slowest) slowest = reached;
      end
    end
    $display("alignment sweep: slowest settles in %0d cycles, %0d misses in 100 starts", slowest, misses);
    check(misses == 0, "alignment sweep over both ends");

    // Tracking a fast and a slow oscillator

    track_case(12, 20, 10, 7100, 600, "fast oscillator");
    check(steps_up >= 8 && wrong_steps == 0 && bad_steps == 0, "fast oscillator steps the fine code up");
    check(code_of(coarse, fine) - target_code <= 3 && target_code - code_of(coarse, fine) <= 3,
          "fast oscillator ends near its target");
    track_case(12, 40, -10, 8850, 600, "slow oscillator");
    check(steps_down >= 8 && wrong_steps == 0 && bad_steps == 0, "slow oscillator steps the fine code down");
    check(code_of(coarse, fine) - target_code <= 3 && target_code - code_of(coarse, fine) <= 3,
          "slow oscillator ends near its target");

    // The same on a falling edge, where the sign of a decision is reversed

    track_case(12, 20, 10, FreeLogHalf, 600, "fast oscillator, falling edge", 'h00, 100);
    check(polarity == 1'b1 && steps_up >= 8 && wrong_steps == 0 && bad_steps == 0,
          "fast oscillator on a falling edge steps the fine code up");
    track_case(12, 40, -10, FreeLogHalf, 600, "slow oscillator, falling edge", 'h00, 100);
    check(polarity == 1'b1 && steps_down >= 8 && wrong_steps == 0 && bad_steps == 0,
          "slow oscillator on a falling edge steps the fine code down");

    // Handover between fine and coarse

    track_case(10, 61, 5, FreeLogHalf, 600, "handover at fine 63");
    check(handover_up && bad_steps == 0, "fine 63 hands over to coarse + 1, fine 25");
    track_case(10, 2, -5, FreeLogHalf, 600, "handover at fine 0");
    check(handover_down && bad_steps == 0, "fine 0 hands over to coarse - 1, fine 38");
    track_case(31, 61, 20, FreeLogHalf, 600, "top of the coarse range");
    check(coarse == 5'd31 && fine == 6'd63, "coarse saturates at 31");
    track_case(0, 2, -20, FreeLogHalf, 600, "bottom of the coarse range");
    check(coarse == 5'd0 && fine == 6'd0, "coarse saturates at 0");

    // Tracking from 0, 1 and 2 codes either side of the target. The edge
    // starts 0, 1 and 2 ps later against the trim's grid, because the
    // detector's answer depends on where the dither puts the sample. The
    // code must end within one of the target, never step against a drift of
    // one code and make at most one step more than the offset. The second
    // copy's gate period of 9 lands its gates on both phases of the
    // alignment's two-cycle rhythm, which a period of 8 never does, so only
    // there does the trim hold after a gate change the outcome.

    for (int copy = 0; copy < 2; copy++) begin
      for (int offset_codes = -2; offset_codes <= 2; offset_codes++) begin
        for (int edge_shift = 0; edge_shift < 3; edge_shift++) begin
          string name;
          name = $sformatf("%0d codes off, edge shifted %0d ps", offset_codes, edge_shift);
          if (offset_codes > 0) name = {"+", name};
          if (copy == 1) name = {"period 9, ", name};
          wide = copy == 1;
          coarse_trim_half_ps = copy == 1 ? 182 : 125;
          track_case(12, 30, offset_codes, FreeLogHalf, 1500, name, 'h60, 470 + edge_shift);
          check(code_of(coarse, fine) - target_code <= 1 && target_code - code_of(coarse, fine) <= 1,
                {name, ": ends within one code"});
          check(close_wrong_steps == 0 && bad_steps == 0, {name, ": no step against the drift"});
          check(steps_up + steps_down <= (offset_codes < 0 ? -offset_codes : offset_codes) + 1,
                {name, ": settles without hunting"});
        end
      end
    end
    wide = 1'b0;
    coarse_trim_half_ps = 125;

    // Pulse gate at the largest period and at the first one beyond 8 bits

    gate_case(1'b0, 511, "acquire gear, period 511");
    gate_case(1'b1, 511, "track gear, period 511");
    gate_case(1'b1, 257, "track gear, period 257");

    // Coarse trim boundary, at the default 42 fine codes to a 62.5 ps step
    // and at 61 to a 91 ps step

    boundary_case(1'b0, 125, "coarse trim boundary, 62.5 ps step");
    boundary_case(1'b1, 182, "coarse trim boundary, 91 ps step");

    // Unit accumulator, track gear (depth 256, band 64) and acquire gear

    #5 unit_rst_n = 1'b0;
    #5 unit_rst_n = 1'b1;
    unit_case(1'b1, 256, 0, 1, "track gear: 256 fast step up");
    unit_case(1'b1, 160, 96, 0, "track gear: sum of 64 stays in the band");
    unit_case(1'b1, 161, 95, 1, "track gear: sum of 66 steps up");
    unit_case(1'b1, 95, 161, -1, "track gear: sum of -66 steps down");
    unit_case(1'b0, 1, 1, 0, "acquire gear: disagreeing pair holds");
    unit_case(1'b0, 0, 2, -1, "acquire gear: two slow step down");


    // LOCKED after a warm start on a locked clk_log. The pair that starts
    // with ACQUIRE must already count, and the sync that LOCKED raises moves
    // clk_log by two reference cycles, which only the count restart hides.

    acquire_timeout = tvn_pkg::AcquireTimeout;
    lock_case('h60, 470, taken);
    $display("warm start: LOCKED %0d clk_log cycles after ACQUIRE", taken);
    check(taken >= 2 * WindowCycles && taken <= 2 * WindowCycles + 16,
          "warm start reaches LOCKED two windows after ACQUIRE");
    check(lock && sync_req && dut.track_gear, "LOCKED raises lock and the sync request and selects the track gear");
    repeat (40) @(posedge ref_clk);
    gate_gaps(800, removed, shortest, longest);
    $display("track gear: %0d removed pulses in 800 cycles, gaps %0d to %0d", removed, shortest, longest);
    check(removed == 3 && shortest == 256 && longest == 256, "track gear removes one pulse in 256");
    hold_state(3'd4, 4 * WindowCycles, held);
    check(held && syncs == 1, "LOCKED holds across its own sync");
    check(window_latest >= 9'd127 && window_latest <= 9'd129 && window_previous >= 9'd127
          && window_previous <= 9'd129, "COUNT reads 128 a window in lock");

    // Loss of lock by a window pair: clk_log leaves the locked ratio by 1.25%

    log_half = FreeLogHalf;
    wait_for_state(3'd1, 3 * WindowCycles, taken);
    $display("window pair: SEARCH %0d clk_log cycles after clk_log moved, pair %0d", taken,
             window_latest + window_previous);
    check(taken >= 0 && !lock && !sync_req, "a window pair off 256 returns to SEARCH");
    repeat (4) @(posedge ref_clk);
    check(!inj_en, "SEARCH turns injection off");

    // Loss of lock by the trim: the detector keeps pushing it into the top
    // end while it still dithers

    lock_case('h60, 470, taken);
    early_mode = 2;
    wait_for_state(3'd1, 3 * WindowCycles, taken);
    $display("trim end: SEARCH %0d clk_log cycles after the pushes began, pair %0d", taken,
             window_latest + window_previous);
    check(taken >= 0 && !dut.u_monitor.holds_latest && !dut.u_monitor.holds_previous,
          "trim pushed into an end returns to SEARCH");

    // Loss of lock by a detector that holds one value

    lock_case('h60, 470, taken);
    early_mode = 1;
    wait_for_state(3'd1, 3 * WindowCycles, taken);
    $display("detector held: SEARCH %0d clk_log cycles after it stuck", taken);
    check(taken >= 0 && (dut.u_monitor.holds_latest || dut.u_monitor.holds_previous),
          "detector holding one value returns to SEARCH");

    // A trim that reaches an end once in lock flips to the other edge, half
    // a divide-by-2 period away, and keeps lock. The edge starts 17 ps below
    // the top of the trim and moves 1 ps later every 16 cycles for 640.

    lock_case('hf4, 0, taken);
    check(taken >= 0 && polarity == 1'b0, "lock near the top of the trim");
    held = 1'b1;
    for (int i = 0; i < 640 + 2 * 2 * WindowCycles; i++) begin
      @(posedge ref_clk);
      if (i < 640 && i % 16 == 0) lock_edge++;
      if (state != 3'd4) held = 1'b0;
    end
    $display("trim end in lock: trim 0x%02h, polarity %0d", trim, polarity);
    check(held && polarity == 1'b1 && trim < 8'h40, "one end push in lock moves to the other edge and keeps lock");

    // ACQUIRE timeout on the default of eight windows

    start_case(1'b1, 12, 30, 'h60, 470, FreeLogHalf);
    wait_for_state(3'd3, 8, taken);
    wait_for_state(3'd1, 10 * WindowCycles, taken);
    $display("ACQUIRE timeout: SEARCH %0d clk_log cycles after ACQUIRE", taken);
    check(taken >= 8 * WindowCycles && taken <= 8 * WindowCycles + 16, "ACQUIRE times out after eight windows");
    acquire_timeout = 8'd255;

    running = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
`ifdef VERILATOR
    // We leave through exit() to keep the summary last, because $finish and
    // $fatal print lines of their own here.
    exit(failed == 0 ? 0 : 1);
`else
    if (failed != 0) $fatal(1);
    $finish(0);
`endif
  end

endmodule
