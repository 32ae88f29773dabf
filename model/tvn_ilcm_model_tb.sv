`timescale 1ps / 1fs

// Closed-loop testbench: the block models and tvn_control, warm-started two fine codes above
// and below the zero-error code with a 90 degree phase error, both cases side by side.
module tvn_ilcm_model_tb;

  // oscillator and injection
  parameter real F_MID_GHZ       = 3.944;
  parameter real COARSE_STEP_MHZ = 23.74;
  parameter real FINE_PER_COARSE = 43.9;
  parameter real UNIT_FF         = 6.85;
  parameter real CORR_OFFSET     = 0.033092;
  parameter real CORR_SINE       = -0.043331;
  parameter real CORR_COSINE     = -0.035264;

  // block delays
  parameter real BUFFER_PS       = 80.0;
  parameter real PULSE_DELAY_PS  = 360.0;
  parameter real PULSE_WIDTH_PS  = 45.0;
  parameter real TRIM_PS         = 60.0;
  parameter real TRIM_COARSE_PS  = 62.5;
  parameter real TRIM_FINE_PS    = 1.5;
  parameter real DECIDE_PS       = 500.0;
  parameter real DIV2_PS         = 35.0;
  parameter real CONVERTER_PS    = 60.0;
  parameter real TSPC_PS         = 70.0;
  parameter real RETIME_PS       = 80.0;
  parameter real OUTBUF_PS       = 40.0;

  // reference and run
  parameter real REF_MHZ         = 125.0;
  parameter real PHASE_ERROR_DEG = 90.0;
  parameter int  CYCLES          = 2000;
  parameter int  WINDOW          = 16;
  parameter int  WARM_TRIM       = 128;
  parameter real RESET_PS        = 20000.0;

  // pass limits
  parameter real PERIOD_PPM_MAX  = 10.0;
  parameter real PHASE_MOVE_MAX  = 1.0;

  localparam real CentrePs  = BUFFER_PS + PULSE_DELAY_PS + PULSE_WIDTH_PS / 2.0;
  localparam real RefPs     = 1.0e6 / REF_MHZ;
  localparam real TargetGhz = 32.0 * REF_MHZ * 1.0e-3;

`ifdef VERILATOR
  import "DPI-C" function void tvn_exit(input int status);
`endif

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // +trace prints every code change and every cycle's output phase
  logic trace;
  initial trace = $test$plusargs("trace") != 0;

  real vdd = 1.8;
  real vss = 0.0;

  // Zero-error code
  //
  // A spare bank and line pair is swept through every code. The fine code is kept four codes
  // from either end, so both warm starts and the fine loop have room.

  logic [4:0] probe_coarse = '0;
  logic [5:0] probe_fine   = '0;
  real        probe_t10;
  real        probe_t2;
  real        probe_frequency;

  tvn_bank_coarse_model #(.UNIT_FF(UNIT_FF)) xprobe_coarse (
    probe_t10, 0.0, probe_coarse[4], probe_coarse[3], probe_coarse[2], probe_coarse[1],
    probe_coarse[0], vdd, vss
  );
  tvn_bank_fine_model #(.UNIT_FF(UNIT_FF)) xprobe_fine (
    probe_t2, 0.0, probe_fine[5], probe_fine[4], probe_fine[3], probe_fine[2], probe_fine[1],
    probe_fine[0], vdd, vss
  );
  tvn_line_model #(
    .F_MID_GHZ(F_MID_GHZ),
    .C_T10_MID(32.0 * UNIT_FF),
    .C_T2_MID (32.0 * UNIT_FF),
    .C_TANK_FF(F_MID_GHZ * 1.0e3 * UNIT_FF / COARSE_STEP_MHZ),
    .T2_WEIGHT(2.0 / FINE_PER_COARSE)
  ) xprobe_line (probe_frequency, probe_t10, 0.0, probe_t2);

  // Assignments placed ahead of the delayed sweep loop were run again after it in Verilator, so
  // every variable the sweep sets starts from its declaration instead.
  logic [4:0] zero_coarse     = '0;
  logic [5:0] zero_fine       = '0;
  real        zero_offset_mhz = 0.0;
  real        best_mhz        = 1.0e9;
  logic       rst_n           = 1'b1;
  logic       started         = 1'b0;

  initial begin
    for (int coarse = 0; coarse < 32; coarse++) begin
      for (int fine = 4; fine < 60; fine++) begin
        probe_coarse = 5'(coarse);
        probe_fine   = 6'(fine);
        #0.001;
        if (magnitude(probe_frequency - TargetGhz) * 1.0e3 < best_mhz) begin
          best_mhz        = magnitude(probe_frequency - TargetGhz) * 1.0e3;
          zero_coarse     = 5'(coarse);
          zero_fine       = 6'(fine);
          zero_offset_mhz = (probe_frequency - TargetGhz) * 1.0e3;
        end
      end
    end
    $display("zero_error_coarse = %0d", zero_coarse);
    $display("zero_error_fine = %0d", zero_fine);
    $display("zero_error_offset_mhz = %.4f", zero_offset_mhz);
    started = 1'b1;

    // reset asserted after time zero, so every asynchronous reset sees its edge
    rst_n = 1'b0;

    #(RESET_PS - $realtime);
    rst_n = 1'b1;
    wait (loops[0].done && loops[1].done);
    finish();
  end

  // Loops

  for (genvar index = 0; index < 2; index++) begin : loops
    localparam int Case = index;
    localparam logic [5:0] Offset = index == 0 ? 6'd2 : -6'd2;

    logic [4:0] coarse;
    logic [5:0] fine;
    logic [7:0] trim;
    logic [2:0] phase;
    logic [2:0] state;
    logic       clk_out;
    logic       clk_log;
    logic       ref_buf;
    logic       early;
    logic       inj_en;
    logic       sync_req;
    logic       ref_in = 1'b0;
    logic       done   = 1'b0;

    tvn_ilcm_model #(
      .F_MID_GHZ      (F_MID_GHZ),
      .COARSE_STEP_MHZ(COARSE_STEP_MHZ),
      .FINE_PER_COARSE(FINE_PER_COARSE),
      .UNIT_FF        (UNIT_FF),
      .CORR_OFFSET    (CORR_OFFSET),
      .CORR_SINE      (CORR_SINE),
      .CORR_COSINE    (CORR_COSINE),
      .BIAS_START_PS  (0.0),
      .BUFFER_PS      (BUFFER_PS),
      .PULSE_DELAY_PS (PULSE_DELAY_PS),
      .PULSE_WIDTH_PS (PULSE_WIDTH_PS),
      .TRIM_PS        (TRIM_PS),
      .TRIM_COARSE_PS (TRIM_COARSE_PS),
      .TRIM_FINE_PS   (TRIM_FINE_PS),
      .DECIDE_PS      (DECIDE_PS),
      .DIV2_PS        (DIV2_PS),
      .CONVERTER_PS   (CONVERTER_PS),
      .TSPC_PS        (TSPC_PS),
      .RETIME_PS      (RETIME_PS),
      .OUTBUF_PS      (OUTBUF_PS)
    ) xilcm (
      vdd, vss, ref_in, clk_out, clk_log, ref_buf, early, phase[2], phase[1], phase[0],
      coarse[4], coarse[3], coarse[2], coarse[1], coarse[0],
      fine[5], fine[4], fine[3], fine[2], fine[1], fine[0],
      trim[7], trim[6], trim[5], trim[4], trim[3], trim[2], trim[1], trim[0],
      inj_en, sync_req
    );

    /* verilator lint_off PINCONNECTEMPTY */
    tvn_control xlogic (
      .clk_log,
      .ref_clk             (ref_buf),
      .rst_n,
      .early,
      .phase,
      .enable              (1'b1),
      .start               (1'b0),
      .warm_start          (1'b1),
      .manual              (1'b0),
      .inject_off          (1'b0),
      .freeze              (1'b0),
      .stored_coarse       (zero_coarse),
      .stored_fine         (zero_fine + Offset),
      .stored_trim         (8'(WARM_TRIM)),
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
      .coarse,
      .fine,
      .trim,
      .inj_en,
      .inj_boost          (),
      .sync_req,
      .state,
      .lock                (),
      .fail                (),
      .harmonic_low        (),
      .harmonic_high       (),
      .ref_lost            (),
      .window_latest       (),
      .window_previous     (),
      .failcode            ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Reference
    //
    // When the logic first enables injection, the next reference edge is moved (by less than
    // half an output period) so that its pulse finds the tank PHASE_ERROR_DEG from a lock point.

    realtime next_edge = RESET_PS;
    logic    stepped   = 1'b0;

    initial begin
      wait (started);
      repeat (CYCLES + 1) begin
        #(next_edge - $realtime);
        ref_in = 1'b1;
        next_edge += RefPs;
        #(RefPs / 2.0);
        ref_in = 1'b0;
      end
      done = 1'b1;
    end

    always @(posedge inj_en) begin
      real ghz;
      real cycles;
      real shift;
      if (!stepped) begin
        ghz    = xilcm.xinj.frequency;
        cycles = xilcm.xinj.phase_at(next_edge + CentrePs);
        shift  = PHASE_ERROR_DEG / 360.0 - (cycles - $floor(2.0 * cycles) / 2.0);
        if (shift < 0.0) shift += 0.5;
        next_edge += shift / (ghz * 1.0e-3);
        stepped = 1'b1;
      end
    end

    // First pulse
    //
    // The model updates its error on the falling edge, so we read it a picosecond later.

    real  first_pulse_ps  = -1.0;
    real  first_error_deg = 0.0;

    always @(negedge xilcm.xinj.inj_pulse) begin
      #1;
      if (first_pulse_ps < 0.0) begin
        first_error_deg = 360.0 * (xilcm.xinj.arrival - (xilcm.xinj.arrival >= 0.25 ? 0.5 : 0.0));
        first_pulse_ps  = $realtime;
      end
    end

    // Settling

    real        settle_ps = -1.0;
    realtime    fine_times [$];
    logic [5:0] last_fine = '0;

    always @(coarse or fine or trim or state) begin
      if (fine != last_fine) fine_times.push_back($realtime);
      last_fine = fine;
      if (trace) begin
        $display("trace %0d t=%.3f ns coarse %0d fine %0d trim %0d state %0d", Case,
                 $realtime * 1.0e-3, coarse, fine, trim, state);
      end
      if (started && rst_n) begin
        if (coarse == zero_coarse && fine + 6'd1 >= zero_fine && fine <= zero_fine + 6'd1) begin
          if (settle_ps < 0.0) settle_ps = $realtime;
        end else begin
          settle_ps = -1.0;
        end
      end
    end

    // Output phase
    //
    // The first clk_out rising edge after each reference edge, relative to that edge.

    real     phase_ps [CYCLES + 1];
    realtime ref_ps [CYCLES + 1];
    realtime ref_edge = 0.0;
    int      edges    = 0;
    logic    waiting  = 1'b0;

    always @(posedge ref_in) begin
      ref_edge = $realtime;
      waiting  = 1'b1;
    end

    always @(posedge clk_out) begin
      if (waiting && edges <= CYCLES) begin
        phase_ps[edges] = $realtime - ref_edge;
        ref_ps[edges]   = ref_edge;
        if (trace) begin
          $display("trace %0d t=%.3f ns cycle %0d phase %.4f ps error %.5f", Case,
                   $realtime * 1.0e-3, edges, phase_ps[edges], xilcm.xinj.arrival);
        end
        edges++;
        waiting = 1'b0;
      end
    end

    // Results
    //
    // Period and phase movement over the last WINDOW reference cycles, with the phase
    // unwrapped by whole output periods.

    task automatic report();
      real period_ps;
      real unwrapped;
      real lowest;
      real highest;
      real previous;
      real period_ppm;
      real phase_move_ps;
      real settle_ns;
      int  fine_changes;
      string name;

      if (Case == 0) name = "fine_plus2";
      else name = "fine_minus2";
      period_ps = RefPs / 32.0;
      previous  = phase_ps[edges - WINDOW - 1];
      lowest    = previous;
      highest   = previous;
      for (int cycle = edges - WINDOW; cycle < edges; cycle++) begin
        unwrapped = phase_ps[cycle];
        while (unwrapped - previous > period_ps / 2.0) unwrapped -= period_ps;
        while (previous - unwrapped > period_ps / 2.0) unwrapped += period_ps;
        previous = unwrapped;
        if (unwrapped < lowest) lowest = unwrapped;
        if (unwrapped > highest) highest = unwrapped;
      end
      period_ppm    = 1.0e6 * (previous - phase_ps[edges - WINDOW - 1]) / (WINDOW * RefPs);
      phase_move_ps = highest - lowest;
      settle_ns     = settle_ps < 0.0 ? -1.0 : (settle_ps - first_pulse_ps) * 1.0e-3;
      fine_changes  = 0;
      foreach (fine_times[change]) begin
        if (fine_times[change] > ref_ps[edges - WINDOW - 1]) fine_changes++;
      end

      $display("%s_first_error_deg = %.2f", name, first_error_deg);
      $display("%s_settle_ns = %.3f", name, settle_ns);
      $display("%s_coarse = %0d", name, coarse);
      $display("%s_fine = %0d", name, fine);
      $display("%s_trim = %0d", name, trim);
      $display("%s_state = %0d", name, state);
      $display("%s_period_ppm = %.4f", name, period_ppm);
      $display("%s_phase_move_ps = %.4f", name, phase_move_ps);
      $display("%s_window_fine_changes = %0d", name, fine_changes);

      check({name, " codes"}, settle_ps >= 0.0,
            $sformatf("coarse %0d fine %0d against %0d/%0d", coarse, fine, zero_coarse, zero_fine));
      check({name, " period"}, magnitude(period_ppm) <= PERIOD_PPM_MAX,
            $sformatf("%.4f ppm", period_ppm));
      check({name, " phase"}, phase_move_ps < PHASE_MOVE_MAX, $sformatf("%.4f ps", phase_move_ps));
      check({name, " locked"}, state == tvn_pkg::Locked, $sformatf("state %0d", state));
    endtask
  end

  // Checks

  int passed = 0;
  int failed = 0;

  function automatic void check(input string name, input logic ok, input string detail);
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    if (ok) passed++;
    else failed++;
  endfunction

  task automatic finish();
    loops[0].report();
    loops[1].report();
    $display("%0d passed, %0d failed", passed, failed);
`ifdef VERILATOR
    tvn_exit(failed == 0 ? 0 : 1);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  endtask

endmodule
