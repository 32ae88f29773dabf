// Self-checking testbench of the tracking logic with a behavioural detector

`timescale 1ps / 1ps

module tvn_logic_tb;

  localparam int RefPeriod  = 8000;
  localparam int Div2Period = 500;
  localparam int SettleTime = 2000;
  localparam int AcquireSkip = 2;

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
  logic       inj_boost;
  logic       sync_req;
  logic [2:0] state;

  // Register fields
  //
  // The tracking cases run unlocked for longer than the default ACQUIRE
  // timeout, so they raise it to the largest value.

  logic       enable     = 1'b0;
  logic       start      = 1'b0;
  logic       manual     = 1'b0;
  logic       inject_off = 1'b0;
  logic       freeze     = 1'b0;
  logic [8:0] acquire_period  = tvn_pkg::AcquirePeriod;
  logic [8:0] acquire_depth   = tvn_pkg::AcquireDepth;
  logic [8:0] acquire_band    = tvn_pkg::AcquireBand;
  logic [1:0] acquire_skip    = tvn_pkg::AcquireSkip;
  // the second segment on, so that its timing is checked
  logic       acquire_boost   = 1'b1;
  logic [8:0] track_period    = tvn_pkg::TrackPeriod;
  logic [8:0] track_depth     = tvn_pkg::TrackDepth;
  logic [8:0] track_band      = tvn_pkg::TrackBand;
  logic [1:0] track_skip      = tvn_pkg::TrackSkip;
  logic [8:0] search_cycles   = tvn_pkg::SearchCycles;
  logic [8:0] preset_cycles   = tvn_pkg::PresetCycles;
  logic [7:0] acquire_timeout = 8'd255;
  logic [5:0] fine_per_coarse = tvn_pkg::FinePerCoarse;
  logic [5:0] trim_fine_per_coarse = tvn_pkg::TrimFinePerCoarse;
  logic [5:0] preset_factor   = tvn_pkg::PresetFactor;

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
  logic       fail;
  logic       harmonic_low;
  logic       harmonic_high;
  logic       ref_lost;
  logic [8:0] window_latest;
  logic [8:0] window_previous;
  logic [1:0] failcode;

  tvn_control dut (
    .*,
    .stored_coarse(warm_coarse), .stored_fine(warm_fine), .stored_trim(warm_trim),
    .coarse(main_coarse), .fine(main_fine), .trim(main_trim), .inj_en(main_inj_en), .inj_boost
  );

  /* verilator lint_off PINCONNECTEMPTY */
  tvn_control dut_wide (
    .*,
    .stored_coarse(warm_coarse), .stored_fine(warm_fine), .stored_trim(warm_trim),
    .acquire_period(WideAcquirePeriod), .trim_fine_per_coarse(WideTrimFinePerCoarse),
    .coarse(wide_coarse), .fine(wide_fine), .trim(wide_trim), .inj_en(wide_inj_en), .inj_boost(), .sync_req(wide_sync_req),
    .state(wide_state), .lock(), .fail(), .harmonic_low(), .harmonic_high(), .ref_lost(),
    .window_latest(), .window_previous(), .failcode()
  );
  /* verilator lint_on PINCONNECTEMPTY */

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

  // log_jitter_ps moves every clk_log edge by up to that much either way
  // around its ideal time, and log_shift_ps delays the clock once.
  int log_half = FreeLogHalf;
  int log_jitter_ps = 0;
  int log_shift_ps  = 0;
  int jitter_now    = 0;
  int jitter_next   = 0;
  bit running  = 1'b1;
  bit sync_emulated = 1'b1;
  bit sync_pending  = 1'b0;
  int syncs = 0;

  // ref_stopped holds the reference low, as a lost reference does.
  int ref_half    = RefPeriod / 2;
  bit ref_stopped = 1'b0;

  always @(posedge ref_clk) last_ref_edge = int'($time);

  initial begin
    while (running) begin
      #(ref_half);
      if (!ref_stopped || ref_clk) ref_clk = !ref_clk;
    end
  end

  initial begin
    #1234;
    while (running) begin
      jitter_next = log_jitter_ps == 0 ? 0 : int'($urandom_range(2 * log_jitter_ps)) - log_jitter_ps;
      #(log_half + jitter_next - jitter_now) clk_log = !clk_log;
      jitter_now = jitter_next;
      if (log_shift_ps != 0) begin
        #(log_shift_ps);
        log_shift_ps = 0;
      end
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


  // Behavioural oscillator for the sequence cases
  //
  // With osc_model set, the free-running frequency follows the codes on a
  // straight line, osc_mid_mhz at coarse 16 and fine 32 and lower for higher
  // codes. The divider phase falls by one for every divide-by-2 cycle and is
  // captured 500 ps after each reference edge, and clk_log runs at the
  // oscillator over 64. While injection is on, the oscillator sits exactly on
  // 32 times the reference if it runs within lock_range_mhz of it, or on a
  // forced harmonic until injection next stops.

  bit     osc_model       = 1'b0;
  real    osc_mid_mhz     = 4000.0;
  real    coarse_step_mhz = 25.0;
  real    fine_step_mhz   = 0.6;
  real    lock_range_mhz  = 8.0;
  int     forced_harmonic = 0;
  real    osc_cycles      = 0.0;
  real    osc_mhz         = 4000.0;
  longint div2_count;

  function automatic real free_mhz(input int c, input int f);
    return osc_mid_mhz - coarse_step_mhz * (real'(c) - 16.0) - fine_step_mhz * (real'(f) - 32.0);
  endfunction

  function automatic real ref_mhz();
    return 1.0e6 / (2.0 * real'(ref_half));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Code whose free-running frequency is nearest 32 times the reference
  function automatic int zero_error_code();
    int  best;
    real best_error;
    best       = 0;
    best_error = 1.0e9;
    for (int c = 0; c < 32; c++) begin
      for (int f = 0; f < 64; f++) begin
        if (magnitude(free_mhz(c, f) - 32.0 * ref_mhz()) < best_error) begin
          best_error = magnitude(free_mhz(c, f) - 32.0 * ref_mhz());
          best       = code_of(5'(c), 6'(f));
        end
      end
    end
    return best;
  endfunction

  // A removed pulse does not end a forced harmonic, four missing in a row do.
  int missing_pulses = 0;

  always @(posedge ref_clk) begin
    if (osc_model) begin
      missing_pulses = pulse_armed ? 0 : missing_pulses + 1;
      if (missing_pulses >= 4) forced_harmonic = 0;
      osc_mhz = free_mhz(int'(coarse), int'(fine));
      if (pulse_armed && forced_harmonic != 0) osc_mhz = real'(forced_harmonic) * ref_mhz();
      else if (pulse_armed && magnitude(osc_mhz - 32.0 * ref_mhz()) <= lock_range_mhz) osc_mhz = 32.0 * ref_mhz();
      osc_cycles += osc_mhz / ref_mhz();
      div2_count = longint'($floor(osc_cycles / 2.0));
      phase    <= #500 3'(-div2_count);
      log_half = int'(32.0e6 / osc_mhz);
    end
  end

  // Divider phase without the behavioural oscillator
  //
  // It holds still, except that with slip_cycles set it falls by one more
  // count every slip_cycles reference cycles, an output that slips two
  // cycles at a time, and with phase_wobble it reads one count lower at
  // random, as a reference edge that sits on a div2 edge does at the retimer.

  int         slip_cycles  = 0;
  int         slip_count   = 0;
  bit         phase_wobble = 1'b0;
  logic [2:0] still_phase  = 3'd0;

  always @(posedge ref_clk) begin
    if (!osc_model) begin
      slip_count++;
      if (slip_cycles == 0 || slip_count >= slip_cycles) slip_count = 0;
      if (slip_cycles != 0 && slip_count == 0) still_phase = still_phase - 3'd1;
      phase <= #500 (phase_wobble && $urandom_range(1) == 1) ? still_phase - 3'd1 : still_phase;
    end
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
  int run_length;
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
    // Removed pulses come in runs of AcquireSkip, one run every 8 cycles
    if (injection_seen && !inj_en) begin
      if (run_length == 0) begin
        if (gate_lows > 0 && cycle - last_low != 8) bad_gaps++;
        last_low = cycle;
      end
      gate_lows++;
      run_length++;
    end else if (inj_en) begin
      if (run_length != 0 && run_length != AcquireSkip) bad_gaps++;
      run_length = 0;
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
    ref_stopped = 1'b0;
    forced_harmonic = 0;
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
    run_length    = 0;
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
    // the events and the step decision are registered on their way to the codes
    repeat (2) begin
      #5 unit_clk = 1'b1;
      #5 unit_clk = 1'b0;
    end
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
    .inject_on      (1'b0),
    .inject_off     (1'b0),
    .trim_start     (8'h80),
    .early          (1'b0),
    .acquire_period (gate_acquire_period),
    .track_period   (gate_track_period),
    .acquire_skip   (2'd1),
    .track_skip     (2'd1),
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


  // Top with the register block
  //
  // SCK runs at one eighth of clk_log at most, so a bit takes 132 ns here.

  localparam int SpiHalf = 66000;

  logic       spi_sclk = 1'b0;
  logic       spi_csn  = 1'b1;
  logic       spi_mosi = 1'b0;
  logic       spi_miso;
  logic [4:0] top_coarse;
  logic [5:0] top_fine;
  logic [7:0] top_trim;
  logic       top_inj_en;
  logic       top_inj_boost;
  logic       top_sync_req;
  logic       top_lock;
  logic       top_fail;

  tvn_logic top (
    .clk_log, .ref_clk, .rst_n, .early, .phase,
    .coarse(top_coarse), .fine(top_fine), .trim(top_trim), .inj_en(top_inj_en), .inj_boost(top_inj_boost),
    .sync_req(top_sync_req),
    .lock(top_lock), .fail(top_fail), .spi_sclk, .spi_csn, .spi_mosi, .spi_miso
  );

  // One frame, MSB first: read bit, address, 32 data bits
  task automatic spi(input bit read, input logic [6:0] address, input logic [31:0] data,
                     output logic [31:0] value);
    logic [39:0] frame;
    frame   = {read, address, data};
    value   = '0;
    spi_csn = 1'b0;
    #(SpiHalf);
    for (int i = 39; i >= 0; i--) begin
      spi_mosi = frame[i];
      #(SpiHalf) spi_sclk = 1'b1;
      if (i < 32) value[i] = spi_miso;
      #(SpiHalf) spi_sclk = 1'b0;
    end
    #(SpiHalf) spi_csn = 1'b1;
    #(SpiHalf);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    spi(1'b0, address, data, ignored);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [31:0] value);
    spi(1'b1, address, 32'd0, value);
  endtask

  task automatic read_case(input logic [6:0] address, input logic [31:0] expected, input string name);
    logic [31:0] value;
    spi_read(address, value);
    if (value != expected) $display("%s: read 0x%08h, expected 0x%08h", name, value, expected);
    check(value == expected, name);
  endtask

  // Cold start on the behavioural oscillator. It reports the coarse code
  // after SEARCH, the code when ACQUIRE begins, whether PRESET moved the
  // coarse code, the PRESET counts and the clk_log cycles from enable to
  // LOCKED.
  task automatic cold_case(input real mid_mhz, input int half_ps, output int searched, output int preset_code,
                           output bit moved, output int counts, output int locked_after);
    int taken;
    int spent;
    osc_model   = 1'b1;
    osc_mid_mhz = mid_mhz;
    ref_half    = half_ps;
    start_case(1'b0, 16, 32, 'h80, 470, FreeLogHalf);
    target_code = zero_error_code();
    lock_edge   = trim_delay(8'h80) - 470;
    enable      = 1'b1;
    searched    = -1;
    preset_code = -1;
    moved       = 1'b0;
    landed_coarse = -1;
    landed_fine   = -1;
    wait_for_state(3'd2, 2000, taken);
    spent = taken;
    if (taken >= 0) searched = int'(coarse);
    preset_counts = 0;
    wait_for_state(3'd3, 600, taken);
    spent += taken;
    counts = preset_counts;
    if (taken >= 0) begin
      preset_code   = code_of(coarse, fine);
      moved         = int'(coarse) != searched;
      landed_coarse = int'(coarse);
      landed_fine   = int'(fine);
    end
    wait_for_state(3'd4, 1000, taken);
    locked_after = taken < 0 ? -1 : spent + taken;
  endtask

  // One PRESET count at 125 MHz, in MHz
  localparam real CountMhz = 2.0 * 125.0 / 256.0;

  // PRESET decisions, one for each count, and the codes that PRESET leaves
  int preset_counts = 0;
  int landed_coarse = -1;
  int landed_fine   = -1;

  always @(negedge clk_log) if (dut.preset_step) preset_counts++;

  // Fine code nearest the zero error at one coarse code
  function automatic int nearest_fine(input int c);
    return int'($floor(32.0 + (free_mhz(c, 32) - 32.0 * ref_mhz()) / fine_step_mhz + 0.5));
  endfunction

  // Expected end of the search: the largest coarse code still fast at fine 32
  function automatic int expected_search();
    int result;
    result = 0;
    for (int c = 0; c < 32; c++) if (free_mhz(c, 32) >= 32.0 * ref_mhz()) result = c;
    return result;
  endfunction

  bit injected;
  int reached;
  int worst;
  int slowest;
  int misses;
  int taken;
  int searched;
  int preset_code;
  bit moved;
  int counts;
  int locked_after;
  logic [31:0] value;
  real cold_mids [3] = '{4017.0, 4024.0, 3790.0};
  int  loss_points [4] = '{5, 30, 55, 62};
  int removed;
  int lowest_window;
  int highest_window;
  int last_ref_edge;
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
    check(inj_boost == 1'b1, "ACQUIRE turns the second injection segment on");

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
    check(gate_lows >= 46 && bad_gaps == 0, "two pulses in 8 removed");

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
    repeat (4) @(posedge ref_clk);
    check(!inj_boost, "LOCKED drops the second injection segment");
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

    // Divider drift: an output that slips four divide-by-2 cycles a pair
    // while clk_log keeps the locked ratio, so every pair still counts 256.
    // It must neither enter LOCKED nor stay there.

    acquire_timeout = 8'd255;
    slip_cycles     = 64;
    lock_case('h60, 470, taken);
    $display("divider drift from ACQUIRE: LOCKED after %0d clk_log cycles, pair %0d, drift %0d", taken,
             window_latest + window_previous, dut.u_monitor.pair_drift);
    check(taken < 0 && state == 3'd3 && window_latest + window_previous == 9'd256,
          "a drifting divider keeps ACQUIRE with the pair at 256");
    slip_cycles = 0;
    wait_for_state(3'd4, 3 * WindowCycles, taken);
    check(taken >= 0, "LOCKED once the drift stops");
    hold_state(3'd4, 3 * WindowCycles, held);
    slip_cycles = 64;
    wait_for_state(3'd1, 3 * WindowCycles, taken);
    $display("divider drift in LOCKED: SEARCH %0d clk_log cycles after it began, pair %0d", taken,
             window_latest + window_previous);
    check(held && taken >= 0 && window_latest + window_previous == 9'd256,
          "a drifting divider in LOCKED returns to SEARCH with the pair at 256");
    slip_cycles     = 0;
    acquire_timeout = tvn_pkg::AcquireTimeout;

    // A retimed edge on a div2 edge reads one count either way at random,
    // which must not hold off lock.

    phase_wobble = 1'b1;
    lock_case('h60, 470, taken);
    hold_state(3'd4, 4 * WindowCycles, held);
    $display("wobbling divider phase: LOCKED %0d clk_log cycles after ACQUIRE", taken);
    check(taken >= 2 * WindowCycles && taken <= 2 * WindowCycles + 16 && held,
          "a phase that reads one count either way locks on time and holds");
    phase_wobble = 1'b0;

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

    // Lock with every clk_log edge within 60 ps of a reference edge, so that
    // single Gray reads fall either side of a count. The sync is not
    // emulated here, to keep the edges there.

    sync_emulated = 1'b0;
    lock_case('h60, 470, taken);
    check(taken >= 0, "lock with the reads on reference edges");
    @(posedge ref_clk);
    @(posedge clk_log);
    log_shift_ps  = (int'($time) - last_ref_edge) % 8000 == 0 ? 0 : 8000 - (int'($time) - last_ref_edge) % 8000;
    log_jitter_ps = 60;
    lowest_window  = 512;
    highest_window = 0;
    held = 1'b1;
    for (int i = 0; i < 10 * WindowCycles; i++) begin
      @(posedge clk_log);
      if (int'(window_latest) < lowest_window) lowest_window = int'(window_latest);
      if (int'(window_latest) > highest_window) highest_window = int'(window_latest);
      if (state != 3'd4) held = 1'b0;
    end
    $display("reads on reference edges: windows of %0d to %0d", lowest_window, highest_window);
    check(held && lowest_window < highest_window, "lock holds while single windows read one count either side");
    log_jitter_ps = 0;
    sync_emulated = 1'b1;

    // ACQUIRE timeout on the default of eight windows

    start_case(1'b1, 12, 30, 'h60, 470, FreeLogHalf);
    wait_for_state(3'd3, 8, taken);
    wait_for_state(3'd1, 10 * WindowCycles, taken);
    $display("ACQUIRE timeout: SEARCH %0d clk_log cycles after ACQUIRE", taken);
    check(taken >= 8 * WindowCycles && taken <= 8 * WindowCycles + 16, "ACQUIRE times out after eight windows");
    acquire_timeout = 8'd255;


    // SEARCH and PRESET on the behavioural oscillator, then lock. The first
    // oscillator runs 17 MHz fast at coarse 16 and fine 32, the second 24 MHz
    // fast, where PRESET must move the coarse code (its search counts 511
    // cycles a bit, so that coarse 17 at 1 MHz slow is never kept), and the
    // third needs coarse 7.

    foreach (cold_mids[index]) begin
      string name;
      name = $sformatf("cold start, %.1f MHz at coarse 16", cold_mids[index]);
      search_cycles = index == 1 ? 9'd511 : tvn_pkg::SearchCycles;
      cold_case(cold_mids[index], RefPeriod / 2, searched, preset_code, moved, counts, locked_after);
      $display("%s: search ends at coarse %0d (expected %0d), code %0d after %0d PRESET counts for %0d, %s, LOCKED after %0d clk_log cycles",
               name, searched, expected_search(), preset_code, counts, target_code, moved ? "coarse moved" : "no move",
               locked_after);
      check(searched == expected_search(), {name, ": search ends on the last fast coarse code"});
      check(preset_code >= target_code - 1 && preset_code <= target_code + 1,
            {name, ": PRESET ends within one code of the zero-error code"});
      check(moved == (index == 1), {name, index == 1 ? ": PRESET moves the coarse code" : ": PRESET sets the fine code"});
      check(locked_after > 0, {name, ": LOCKED"});
      if (index != 1) check(locked_after * 16 <= 20000, {name, ": LOCKED within 20 us of enable"});
      check(code_of(coarse, fine) >= target_code - 1 && code_of(coarse, fine) <= target_code + 1,
            {name, ": locked within one code"});
    end
    search_cycles = tvn_pkg::SearchCycles;

    // PRESET on fine steps that preset_factor does not assume. It takes a
    // 0.65 MHz step, so at 1.107 MHz (1.7 times) the first move overshoots by
    // 0.7 of the error and at 0.39 MHz it stops 0.4 short. The factor that
    // PRESET measures from that move must bring the frequency within one
    // count (0.977 MHz) of the zero error in at most four counts, which at
    // 1.107 MHz is also within one code. From 4024 MHz the first move would
    // pass fine 63, where the 1.7 times step still reaches the zero error, so
    // PRESET must try fine 63 before it moves the coarse code. The coarse step
    // is kept at 39 fine steps, because the detector model counts codes as
    // 39 * coarse + fine.

    for (int index = 0; index < 3; index++) begin
      string name;
      real   mid;
      int    landed;
      mid             = index == 1 ? 4024.0 : index == 2 ? 4012.0 : 4017.0;
      fine_step_mhz   = index == 2 ? 0.39 : 1.107;
      coarse_step_mhz = 39.0 * fine_step_mhz;
      name = $sformatf("cold start, %.1f MHz at coarse 16, %.3f MHz fine step", mid, fine_step_mhz);
      cold_case(mid, RefPeriod / 2, searched, preset_code, moved, counts, locked_after);
      landed = landed_coarse < 0 ? -100 : landed_fine - nearest_fine(landed_coarse);
      $display("%s: search ends at coarse %0d, coarse %0d fine %0d after %0d PRESET counts (%0d from the zero error, %.2f MHz), measured factor %0d, LOCKED after %0d clk_log cycles",
               name, searched, landed_coarse, landed_fine, counts, landed,
               free_mhz(landed_coarse, landed_fine) - 32.0 * ref_mhz(), dut.preset_gain, locked_after);
      if (index != 2) check(landed >= -1 && landed <= 1, {name, ": PRESET ends within one code of the zero-error code"});
      check(landed_coarse >= 0 && magnitude(free_mhz(landed_coarse, landed_fine) - 32.0 * ref_mhz()) <= CountMhz,
            {name, ": PRESET ends within one count of the zero error"});
      check(counts >= 2 && counts <= 4, {name, ": PRESET measures its factor within four counts"});
      if (index != 2) check(dut.preset_gain >= 6'd13 && dut.preset_gain <= 6'd15,
                            {name, ": measured factor of 14 sixteenths"});
      if (index == 1) check(!moved, {name, ": PRESET tries fine 63 before the coarse code"});
      check(locked_after > 0 && locked_after * 16 <= 20000, {name, ": LOCKED within 20 us of enable"});
    end
    fine_step_mhz   = 0.6;
    coarse_step_mhz = 25.0;

    // A fine bank that does not move the frequency gives no factor, and
    // PRESET must still end after four counts.

    fine_step_mhz = 0.0;
    cold_case(4017.0, RefPeriod / 2, searched, preset_code, moved, counts, locked_after);
    $display("dead fine bank: coarse %0d fine %0d after %0d PRESET counts", landed_coarse, landed_fine, counts);
    check(landed_coarse >= 0 && counts == 4, "dead fine bank: PRESET ends after four counts");
    fine_step_mhz = 0.6;

    // FAIL for a reference out of range: 140 MHz needs 4.48 GHz, above the
    // oscillator at coarse 0 and fine 0, and 110 MHz needs 3.52 GHz, below
    // it at coarse 31 and fine 63. Each must search twice and then fail.

    for (int side = 0; side < 2; side++) begin
      string name;
      int    searches;
      name = side == 0 ? "reference at 140 MHz" : "reference at 110 MHz";
      osc_model   = 1'b1;
      osc_mid_mhz = 4000.0;
      ref_half    = side == 0 ? 3571 : 4545;
      start_case(1'b0, 16, 32, 'h80, 470, FreeLogHalf);
      enable   = 1'b1;
      searches = 0;
      taken    = -1;
      for (int i = 0; i < 2000 && taken < 0; i++) begin
        @(posedge clk_log);
        if (state == 3'd1 && dut.search_bit == 3'd4 && dut.load) searches++;
        if (state == 3'd5) taken = i;
      end
      $display("%s: FAIL after %0d clk_log cycles and %0d searches, FAILCODE %0d, coarse %0d", name, taken,
               searches, failcode, coarse);
      check(taken > 0 && fail && !lock && searches == 2, {name, ": FAIL after a second search"});
      check(failcode == (side == 0 ? tvn_pkg::FailBottom : tvn_pkg::FailTop), {name, ": FAILCODE"});
      repeat (20) @(posedge ref_clk);
      check(!inj_en && state == 3'd5, {name, ": FAIL holds with injection off"});
    end
    ref_half = RefPeriod / 2;

    // FAIL after two ACQUIRE timeouts, with a detector that holds one value

    osc_model   = 1'b1;
    osc_mid_mhz = 4017.0;
    start_case(1'b0, 16, 32, 'h80, 470, FreeLogHalf);
    target_code     = zero_error_code();
    acquire_timeout = tvn_pkg::AcquireTimeout;
    enable          = 1'b1;
    early_mode      = 1;
    wait_for_state(3'd5, 3000, taken);
    $display("two timeouts: FAIL after %0d clk_log cycles, FAILCODE %0d", taken, failcode);
    check(taken > 2 * 8 * WindowCycles && failcode == tvn_pkg::FailTimeout, "FAIL after two ACQUIRE timeouts");
    acquire_timeout = 8'd255;

    // Wrong harmonic: from lock at 32 times the reference, injection pulls
    // the oscillator to 31 or 33 times. The flag must rise within two windows,
    // the sequence return to SEARCH and lock again at 32.

    for (int side = 0; side < 2; side++) begin
      string name;
      name = side == 0 ? "31st harmonic" : "33rd harmonic";
      osc_model   = 1'b1;
      osc_mid_mhz = 4000.0;
      start_case(1'b1, 16, 32, 'h60, 470, LockLogHalf);
      target_code = zero_error_code();
      wait_for_state(3'd4, 4 * WindowCycles, taken);
      check(taken >= 0 && !harmonic_low && !harmonic_high, {name, ": lock at 32 first"});
      forced_harmonic = side == 0 ? 31 : 33;
      wait_for_state(3'd1, 3 * WindowCycles, taken);
      $display("%s: window %0d, SEARCH %0d clk_log cycles after the pull", name, window_latest, taken);
      check(taken >= 0 && taken * 16 <= 2100 + 200 && (side == 0 ? harmonic_low && !harmonic_high
                                                                  : harmonic_high && !harmonic_low),
            {name, ": flagged within two windows"});
      wait_for_state(3'd4, 1000, taken);
      check(taken >= 0 && code_of(coarse, fine) >= target_code - 1 && code_of(coarse, fine) <= target_code + 1,
            {name, ": relocks at 32 with the flag kept"});
      check(side == 0 ? harmonic_low : harmonic_high, {name, ": flag held until the next start"});
    end

    // Reference lost at several points of a window while locked. It must be
    // flagged within 0.2 us, with the codes and the state held and no
    // harmonic flag, and the sequence must restart at SEARCH once it returns.

    foreach (loss_points[index]) begin
      string name;
      int    flagged;
      int    code_before;
      bit    still;
      name = $sformatf("reference lost at window cycle %0d", loss_points[index]);
      osc_model   = 1'b1;
      osc_mid_mhz = 4000.0;
      start_case(1'b1, 16, 32, 'h60, 470, LockLogHalf);
      target_code = zero_error_code();
      wait_for_state(3'd4, 4 * WindowCycles, taken);
      repeat (3 * WindowCycles) @(posedge clk_log);
      while (dut.u_monitor.window_cycle != 6'(loss_points[index])) @(posedge clk_log);
      @(negedge ref_clk);
      ref_stopped = 1'b1;
      code_before = code_of(coarse, fine);
      flagged = -1;
      still   = 1'b1;
      for (int i = 0; i < 125; i++) begin
        @(posedge clk_log);
        if (flagged < 0 && ref_lost) flagged = i;
        if (code_of(coarse, fine) != code_before || state != 3'd4 || harmonic_low || harmonic_high) still = 1'b0;
      end
      $display("%s: flagged after %0d clk_log cycles", name, flagged);
      check(flagged >= 0 && flagged * 16 <= 200, {name, ": flagged within 0.2 us"});
      check(still && ref_lost, {name, ": codes and state held, no harmonic flag"});
      ref_stopped = 1'b0;
      wait_for_state(3'd1, 40, taken);
      check(taken >= 0, {name, ": SEARCH once the reference returns"});
      if (index == 0) begin
        wait_for_state(3'd4, 1000, taken);
        check(taken >= 0, {name, ": locks again"});
      end
    end
    osc_model = 1'b0;

    // CTRL freeze and injection off on the control block

    start_case(1'b1, 12, 20, 'h60, 470, FreeLogHalf);
    target_code = code_of(5'd12, 6'd20) + 10;
    freeze = 1'b1;
    repeat (600) @(posedge ref_clk);
    check(code_of(coarse, fine) == code_of(5'd12, 6'd20) && state == 3'd3, "freeze holds the codes and the state");
    freeze = 1'b0;
    repeat (600) @(posedge ref_clk);
    check(code_of(coarse, fine) > code_of(5'd12, 6'd20), "tracking resumes after freeze");
    inject_off = 1'b1;
    injected   = 1'b0;
    repeat (4) @(posedge ref_clk);
    repeat (100) begin
      @(posedge ref_clk);
      if (inj_en) injected = 1'b1;
    end
    check(!injected, "injection off holds inj_en low");
    inject_off = 1'b0;

    // SPI: reset values of every register, then writes and read-back

    start_case(1'b0, 16, 32, 'h80, 470, FreeLogHalf);
    read_case(7'h00, 32'h0000_0000, "CTRL reset value");
    read_case(7'h01, 32'h0000_0000, "STATUS in START");
    read_case(7'h02, 32'h0000_2010, "CODES in START");
    read_case(7'h04, 32'h0000_0000, "FAILCODE reset value");
    read_case(7'h05, {2'd0, 1'b0, 2'd2, 9'd1, 9'd2, 9'd8}, "GEARS0 reset value");
    read_case(7'h06, {3'd0, 2'd1, 9'd64, 9'd256, 9'd256}, "GEARS1 reset value");
    read_case(7'h07, {6'd0, 8'd8, 9'd256, 9'd64}, "GEARS2 reset value");
    read_case(7'h08, {10'd0, 6'd24, 2'd0, 6'd42, 2'd0, 6'd39}, "GEARS3 reset value");
    spi_read(7'h03, value);
    $display("COUNT: latest %0d, previous %0d", value[8:0], value[24:16]);
    check(value[8:0] >= 9'd129 && value[8:0] <= 9'd130 && value[24:16] >= 9'd129 && value[24:16] <= 9'd130
          && value[15:9] == '0 && value[31:25] == '0, "COUNT holds two windows of 129.6 counts");
    spi_write(7'h05, {2'd0, 1'b1, 2'd3, 9'h155, 9'h0aa, 9'h133});
    spi_write(7'h06, {3'd0, 2'd2, 9'h0aa, 9'h155, 9'h0cc});
    spi_write(7'h07, {6'd0, 8'ha5, 9'h15a, 9'h0a5});
    spi_write(7'h08, {10'd0, 6'h2a, 2'd0, 6'h15, 2'd0, 6'h3c});
    read_case(7'h05, {2'd0, 1'b1, 2'd3, 9'h155, 9'h0aa, 9'h133}, "GEARS0 read-back");
    read_case(7'h06, {3'd0, 2'd2, 9'h0aa, 9'h155, 9'h0cc}, "GEARS1 read-back");
    read_case(7'h07, {6'd0, 8'ha5, 9'h15a, 9'h0a5}, "GEARS2 read-back");
    read_case(7'h08, {10'd0, 6'h2a, 2'd0, 6'h15, 2'd0, 6'h3c}, "GEARS3 read-back");
    check(top.u_control.track_period == 9'h0cc && top.u_control.preset_factor == 6'h2a
          && top.u_control.acquire_timeout == 8'ha5 && top.u_control.acquire_skip == 2'd3
          && top.u_control.track_skip == 2'd2 && top.u_control.acquire_boost, "GEARS fields reach the control block");
    spi_write(7'h05, {2'd0, 1'b0, 2'd2, 9'd1, 9'd2, 9'd8});
    spi_write(7'h06, {3'd0, 2'd1, 9'd64, 9'd256, 9'd256});
    spi_write(7'h08, {10'd0, 6'd24, 2'd0, 6'd42, 2'd0, 6'd39});

    // Manual codes: CODES written, then CTRL with enable and manual
    spi_write(7'h02, {8'd0, 8'h81, 2'd0, 6'd50, 3'd0, 5'd9});
    spi_write(7'h00, 32'h0000_0009);
    read_case(7'h00, 32'h0000_0009, "CTRL read-back");
    read_case(7'h02, {8'd0, 8'h81, 2'd0, 6'd50, 3'd0, 5'd9}, "CODES read-back through manual codes");
    check(top_coarse == 5'd9 && top_fine == 6'd50 && top_trim == 8'h81 && top_inj_en,
          "manual codes reach the outputs with injection on");
    spi_write(7'h00, 32'h0000_0019);
    read_case(7'h00, 32'h0000_0019, "CTRL read-back with injection off");
    check(!top_inj_en, "CTRL injection off");

    // STATUS and FAILCODE from a FAIL: one-window timeouts with a held
    // detector, from a warm start
    spi_write(7'h07, {6'd0, 8'd1, 9'd256, 9'd64});
    early_mode = 1;
    spi_write(7'h00, 32'h0000_0005);
    taken = -1;
    for (int i = 0; i < 2000 && taken < 0; i++) begin
      @(posedge clk_log);
      if (top_fail) taken = i;
    end
    read_case(7'h01, 32'h0000_0015, "STATUS in FAIL");
    read_case(7'h04, 32'h0000_0003, "FAILCODE after two timeouts");
    check(taken >= 0 && !top_lock, "fail pin");

    // A start command leaves FAIL and clears FAILCODE
    spi_write(7'h00, 32'h0000_0003);
    read_case(7'h00, 32'h0000_0001, "CTRL start reads back as 0");
    read_case(7'h04, 32'h0000_0000, "start clears FAILCODE");
    check(!top_fail, "start clears the fail pin");
    early_mode = 0;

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
