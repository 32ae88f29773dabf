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

  tvn_logic dut (.*);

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
  // not related to the reference until lock.

  int log_half = 8050;
  bit running  = 1'b1;

  initial while (running) #(RefPeriod / 2) ref_clk = !ref_clk;

  initial begin
    #1234;
    while (running) #(log_half) clk_log = !clk_log;
  end

  // Oscillator and detector model
  //
  // rising_edge is where a rising div2 edge sits, in ps after a reference
  // edge's sampling instant at trim 0. A pulse pulls it to lock_edge. Between
  // pulses the edge moves earlier by drift_ps a reference cycle, which is
  // ps_per_code for every code that the oscillator is below its target.

  int  rising_edge = 0;
  int  lock_edge   = 0;
  int  target_code = 0;
  int  ps_per_code = 1;
  bit  pulse_armed = 1'b0;
  bit  decision;

  function automatic int trim_delay(input logic [7:0] value);
    return (125 * int'(value[7:6]) + 3 * int'(value[5:0])) / 2;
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

  // The trim read here is the one set before this edge, since the logic
  // updates it with nonblocking assignments.
  always @(posedge ref_clk) begin
    decision = sample_offset(trim) < Div2Period / 2;
    early <= #(SettleTime) decision;
    if (pulse_armed) rising_edge = lock_edge;
    rising_edge = rising_edge - drift_ps();
  end

  // Code monitor
  //
  // Every step must move the code (39 * coarse + fine) by exactly one, and
  // never against a drift of 3 ps or more.

  logic [4:0] last_coarse;
  logic [5:0] last_fine;
  logic [2:0] last_state;
  int         steps_up;
  int         steps_down;
  int         bad_steps;
  int         wrong_steps;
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
    start_case(1'b1, 12, 30, t, start_offset, 8050);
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
    start_case(1'b1, 12, 30, t, start_offset, 8050);
    settled = 0;
    worst   = 0;
    while (cycle < 160) begin
      @(negedge ref_clk);
      gap = distance(sample_offset(trim), dut.u_align.polarity);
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
    check(dut.u_align.polarity == falling, {name, falling ? " flips at the end" : " needs no flip"});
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

  bit injected;
  int reached;
  int worst;
  int slowest;
  int misses;

`ifdef VERILATOR
  import "DPI-C" function void exit(input int status);
`endif

  initial begin
    // Warm start

    start_case(1'b1, 12, 40, 'h95, 100, 8050);
    repeat (4) @(posedge clk_log);
    check(state == 3'd3, "warm start enters ACQUIRE");
    check(coarse == 5'd12 && fine == 6'd40, "warm start loads coarse and fine");
    repeat (4) @(posedge ref_clk);
    check(trim_changed && first_trim == 8'h95, "warm start loads the trim");
    check(inj_en == 1'b1, "warm start turns injection on");

    // Cold reset holds START

    start_case(1'b0, 12, 40, 'h95, 100, 8050);
    injected = 1'b0;
    repeat (100) begin
      @(posedge ref_clk);
      if (inj_en) injected = 1'b1;
    end
    check(state == 3'd0 && coarse == 5'd16 && fine == 6'd32 && trim == 8'h00 && !injected && !sync_req,
          "START holds coarse 16, fine 32, trim 0, injection off");

    // Pulse gate in the acquire gear

    start_case(1'b1, 12, 30, 'h40, 100, 8050);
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

    track_case(12, 20, 10, 8050, 600, "fast oscillator, falling edge", 'h00, 100);
    check(dut.u_align.polarity == 1'b1 && steps_up >= 8 && wrong_steps == 0 && bad_steps == 0,
          "fast oscillator on a falling edge steps the fine code up");
    track_case(12, 40, -10, 8050, 600, "slow oscillator, falling edge", 'h00, 100);
    check(dut.u_align.polarity == 1'b1 && steps_down >= 8 && wrong_steps == 0 && bad_steps == 0,
          "slow oscillator on a falling edge steps the fine code down");

    // Handover between fine and coarse

    track_case(10, 61, 5, 8050, 600, "handover at fine 63");
    check(handover_up && bad_steps == 0, "fine 63 hands over to coarse + 1, fine 25");
    track_case(10, 2, -5, 8050, 600, "handover at fine 0");
    check(handover_down && bad_steps == 0, "fine 0 hands over to coarse - 1, fine 38");
    track_case(31, 61, 20, 8050, 600, "top of the coarse range");
    check(coarse == 5'd31 && fine == 6'd63, "coarse saturates at 31");
    track_case(0, 2, -20, 8050, 600, "bottom of the coarse range");
    check(coarse == 5'd0 && fine == 6'd0, "coarse saturates at 0");

    // Unit accumulator, track gear (depth 256, band 64) and acquire gear

    #5 unit_rst_n = 1'b0;
    #5 unit_rst_n = 1'b1;
    unit_case(1'b1, 256, 0, 1, "track gear: 256 fast step up");
    unit_case(1'b1, 160, 96, 0, "track gear: sum of 64 stays in the band");
    unit_case(1'b1, 161, 95, 1, "track gear: sum of 66 steps up");
    unit_case(1'b1, 95, 161, -1, "track gear: sum of -66 steps down");
    unit_case(1'b0, 1, 1, 0, "acquire gear: disagreeing pair holds");
    unit_case(1'b0, 0, 2, -1, "acquire gear: two slow step down");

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
