`timescale 1ps / 1fs

// Logic bench: the block models closed around tvn_logic, which is driven through its SPI pins.
// The cases run one after another, each from a reset of the logic.
module tvn_logic_bench #(
  parameter real F_MID_GHZ         = 3.944,
  parameter real COARSE_STEP_MHZ   = 23.74,
  parameter real FINE_PER_COARSE   = 43.9,
  parameter real UNIT_FF           = 6.85,
  parameter real COARSE_BIT0_UNITS = 2.0,
  parameter real COARSE_BIT1_UNITS = 4.0,
  parameter real COARSE_BIT2_UNITS = 8.0,
  parameter real COARSE_BIT3_UNITS = 16.0,
  parameter real COARSE_BIT4_UNITS = 32.0,
  parameter real FINE_BIT0_UNITS   = 1.0,
  parameter real FINE_BIT1_UNITS   = 2.0,
  parameter real FINE_BIT2_UNITS   = 4.0,
  parameter real FINE_BIT3_UNITS   = 8.0,
  parameter real FINE_BIT4_UNITS   = 16.0,
  parameter real FINE_BIT5_UNITS   = 32.0,
  parameter real PUSHING_MHZ_PER_V = -184.0,
  parameter real CORR_OFFSET       = 0.033092,
  parameter real CORR_SINE         = -0.043331,
  parameter real CORR_COSINE       = -0.035264,
  parameter real BUFFER_PS         = 80.0,
  parameter real PULSE_DELAY_PS    = 360.0,
  parameter real PULSE_WIDTH_PS    = 45.0,
  parameter real TRIM_PS           = 60.0,
  parameter real TRIM_COARSE_PS    = 62.5,
  parameter real TRIM_FINE_PS      = 1.5,
  parameter real DECIDE_PS         = 500.0,
  parameter real DETECTOR_NOISE_PS = 0.0,
  parameter longint unsigned DETECTOR_SEED = 64'd1,
  parameter real DIV2_PS           = 35.0,
  parameter real CONVERTER_PS      = 60.0,
  parameter real TSPC_PS           = 70.0,
  parameter real RETIME_PS         = 80.0,
  parameter real OUTBUF_PS         = 40.0
);

  import tvn_logic_bench_cases::*;

`ifdef VERILATOR
  import "DPI-C" function void tvn_exit(input int status);
`endif

  // Pulse centre after ref_in (buffer, pulse delay, half width)
  localparam real CentrePs = BUFFER_PS + PULSE_DELAY_PS + PULSE_WIDTH_PS / 2.0;

  localparam real SpiHalfPs    = 80000.0;
  localparam int  WindowCycles = 64;

  // STATUS, CTRL and the other addresses
  localparam logic [6:0] CtrlAddress     = 7'h00;
  localparam logic [6:0] StatusAddress   = 7'h01;
  localparam logic [6:0] CodesAddress    = 7'h02;
  localparam logic [6:0] FailcodeAddress = 7'h04;
  localparam logic [6:0] Gears0Address   = 7'h05;
  localparam logic [6:0] Gears1Address   = 7'h06;
  localparam logic [6:0] Gears2Address   = 7'h07;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Results

  string key = "";
  string misses [$];

  task automatic check(input logic ok, input string what);
    if (!ok) misses.push_back(what);
  endtask

  // Supply, reference and the closed loop

  real  vdd = 1.8;
  real  vss = 0.0;
  logic rst_n = 1'b1;
  logic ref_in = 1'b0;

  logic [4:0] coarse;
  logic [5:0] fine;
  logic [7:0] trim;
  logic [2:0] divider_phase;
  logic       clk_out;
  logic       clk_log;
  logic       ref_buf;
  logic       early;
  logic       inj_en;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       inj_boost;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       sync_req;
  logic       lock;
  logic       fail;
  logic       spi_sclk = 1'b0;
  logic       spi_csn  = 1'b1;
  logic       spi_mosi = 1'b0;
  logic       spi_miso;

  // Model copies
  //
  // The trim cases move the sample path's fixed delay, which is a parameter of the model, so
  // there is one copy for each delay. Only the copy of the running case has its supply, and
  // the logic sees that copy's outputs.

  int   variant = 0;
  logic clk_out_of [Variants];
  logic clk_log_of [Variants];
  logic ref_buf_of [Variants];
  logic early_of [Variants];
  logic [2:0] phase_of [Variants];

  for (genvar copy = 0; copy < Variants; copy++) begin : models
    real supply;

    assign supply = variant == copy ? vdd : 0.0;

    tvn_ilcm_model #(
      .F_MID_GHZ        (F_MID_GHZ),
      .COARSE_STEP_MHZ  (COARSE_STEP_MHZ),
      .FINE_PER_COARSE  (FINE_PER_COARSE),
      .UNIT_FF          (UNIT_FF),
      .COARSE_BIT0_UNITS(COARSE_BIT0_UNITS),
      .COARSE_BIT1_UNITS(COARSE_BIT1_UNITS),
      .COARSE_BIT2_UNITS(COARSE_BIT2_UNITS),
      .COARSE_BIT3_UNITS(COARSE_BIT3_UNITS),
      .COARSE_BIT4_UNITS(COARSE_BIT4_UNITS),
      .FINE_BIT0_UNITS  (FINE_BIT0_UNITS),
      .FINE_BIT1_UNITS  (FINE_BIT1_UNITS),
      .FINE_BIT2_UNITS  (FINE_BIT2_UNITS),
      .FINE_BIT3_UNITS  (FINE_BIT3_UNITS),
      .FINE_BIT4_UNITS  (FINE_BIT4_UNITS),
      .FINE_BIT5_UNITS  (FINE_BIT5_UNITS),
      .PUSHING_MHZ_PER_V(PUSHING_MHZ_PER_V),
      .CORR_OFFSET      (CORR_OFFSET),
      .CORR_SINE        (CORR_SINE),
      .CORR_COSINE      (CORR_COSINE),
      .BUFFER_PS        (BUFFER_PS),
      .PULSE_DELAY_PS   (PULSE_DELAY_PS),
      .PULSE_WIDTH_PS   (PULSE_WIDTH_PS),
      .TRIM_PS          (TRIM_PS + variant_delay_ps(copy)),
      .TRIM_COARSE_PS   (TRIM_COARSE_PS),
      .TRIM_FINE_PS     (TRIM_FINE_PS),
      .DECIDE_PS        (DECIDE_PS),
      .DETECTOR_NOISE_PS(DETECTOR_NOISE_PS),
      .DETECTOR_SEED    (DETECTOR_SEED),
      .DIV2_PS          (DIV2_PS),
      .CONVERTER_PS     (CONVERTER_PS),
      .TSPC_PS          (TSPC_PS),
      .RETIME_PS        (RETIME_PS),
      .OUTBUF_PS        (OUTBUF_PS)
    ) xilcm (
      supply, vss, ref_in, clk_out_of[copy], clk_log_of[copy], ref_buf_of[copy], early_of[copy],
      phase_of[copy][2], phase_of[copy][1], phase_of[copy][0],
      coarse[4], coarse[3], coarse[2], coarse[1], coarse[0],
      fine[5], fine[4], fine[3], fine[2], fine[1], fine[0],
      trim[7], trim[6], trim[5], trim[4], trim[3], trim[2], trim[1], trim[0],
      inj_en, sync_req
    );
  end

  assign clk_out       = clk_out_of[variant];
  assign clk_log       = clk_log_of[variant];
  assign ref_buf       = ref_buf_of[variant];
  assign early         = early_of[variant];
  assign divider_phase = phase_of[variant];

  // Internals of the running copy
  function automatic real core_ghz();
    case (variant)
      0:       return models[0].xilcm.core_frequency;
      1:       return models[1].xilcm.core_frequency;
      2:       return models[2].xilcm.core_frequency;
      default: return models[3].xilcm.core_frequency;
    endcase
  endfunction

  function automatic real tank_ghz();
    case (variant)
      0:       return models[0].xilcm.xinj.frequency;
      1:       return models[1].xilcm.xinj.frequency;
      2:       return models[2].xilcm.xinj.frequency;
      default: return models[3].xilcm.xinj.frequency;
    endcase
  endfunction

  function automatic real tank_cycles(input realtime when);
    case (variant)
      0:       return models[0].xilcm.xinj.phase_at(when);
      1:       return models[1].xilcm.xinj.phase_at(when);
      2:       return models[2].xilcm.xinj.phase_at(when);
      default: return models[3].xilcm.xinj.phase_at(when);
    endcase
  endfunction

  function automatic logic pulse_gate();
    case (variant)
      0:       return models[0].xilcm.xrefbuf.gate;
      1:       return models[1].xilcm.xrefbuf.gate;
      2:       return models[2].xilcm.xrefbuf.gate;
      default: return models[3].xilcm.xrefbuf.gate;
    endcase
  endfunction

  logic inj_pulse;

  assign inj_pulse = variant == 0 ? models[0].xilcm.inj_pulse : variant == 1 ? models[1].xilcm.inj_pulse
                   : variant == 2 ? models[2].xilcm.inj_pulse : models[3].xilcm.inj_pulse;

  tvn_logic xlogic (
    .clk_log,
    .ref_clk(ref_buf),
    .rst_n,
    .early,
    .phase  (divider_phase),
    .coarse,
    .fine,
    .trim,
    .inj_en,
    .inj_boost,
    .sync_req,
    .lock,
    .fail,
    .spi_sclk,
    .spi_csn,
    .spi_mosi,
    .spi_miso
  );

  // Frequency of every code
  //
  // A spare bank and line pair is swept once, so that codes can be chosen for a target.

  logic [4:0] probe_coarse = '0;
  logic [5:0] probe_fine   = '0;
  real        probe_t10;
  real        probe_t2;
  real        probe_frequency;
  real        code_ghz [32][64];
  logic       table_ready = 1'b0;

  tvn_bank_coarse_model #(
    .UNIT_FF   (UNIT_FF),
    .BIT0_UNITS(COARSE_BIT0_UNITS),
    .BIT1_UNITS(COARSE_BIT1_UNITS),
    .BIT2_UNITS(COARSE_BIT2_UNITS),
    .BIT3_UNITS(COARSE_BIT3_UNITS),
    .BIT4_UNITS(COARSE_BIT4_UNITS)
  ) xprobe_coarse (
    probe_t10, 0.0, probe_coarse[4], probe_coarse[3], probe_coarse[2], probe_coarse[1],
    probe_coarse[0], vdd, vss
  );
  tvn_bank_fine_model #(
    .UNIT_FF   (UNIT_FF),
    .BIT0_UNITS(FINE_BIT0_UNITS),
    .BIT1_UNITS(FINE_BIT1_UNITS),
    .BIT2_UNITS(FINE_BIT2_UNITS),
    .BIT3_UNITS(FINE_BIT3_UNITS),
    .BIT4_UNITS(FINE_BIT4_UNITS),
    .BIT5_UNITS(FINE_BIT5_UNITS)
  ) xprobe_fine (
    probe_t2, 0.0, probe_fine[5], probe_fine[4], probe_fine[3], probe_fine[2], probe_fine[1],
    probe_fine[0], vdd, vss
  );
  tvn_line_model #(
    .F_MID_GHZ(F_MID_GHZ),
    .C_T10_MID(UNIT_FF * COARSE_BIT4_UNITS),
    .C_T2_MID (UNIT_FF * FINE_BIT5_UNITS),
    .C_TANK_FF(F_MID_GHZ * 1.0e3 * UNIT_FF / COARSE_STEP_MHZ),
    .T2_WEIGHT(2.0 / FINE_PER_COARSE)
  ) xprobe_line (probe_frequency, probe_t10, 0.0, probe_t2);

  initial begin
    for (int c = 0; c < 32; c++) begin
      for (int f = 0; f < 64; f++) begin
        probe_coarse = 5'(c);
        probe_fine   = 6'(f);
        #0.001;
        code_ghz[c][f] = probe_frequency;
      end
    end
    table_ready = 1'b1;
  end

  // Code nearest a frequency, with the fine code kept four codes from either end
  task automatic nearest_code(input real target_ghz, output logic [4:0] best_coarse,
                              output logic [5:0] best_fine);
    real best;
    best        = 1.0e9;
    best_coarse = '0;
    best_fine   = '0;
    for (int c = 0; c < 32; c++) begin
      for (int f = 4; f < 60; f++) begin
        if (magnitude(code_ghz[c][f] - target_ghz) < best) begin
          best        = magnitude(code_ghz[c][f] - target_ghz);
          best_coarse = 5'(c);
          best_fine   = 6'(f);
        end
      end
    end
  endtask

  // One fine step at a code, MHz
  function automatic real fine_step_mhz(input logic [4:0] c, input logic [5:0] f);
    if (f == 6'd63) return (code_ghz[c][62] - code_ghz[c][63]) * 1.0e3;
    return (code_ghz[c][f] - code_ghz[c][f + 1]) * 1.0e3;
  endfunction

  // Free-running error against 32 times the reference, MHz
  real ref_mhz = 125.0;

  function automatic real free_error_mhz();
    return core_ghz() * 1.0e3 - 32.0 * ref_mhz;
  endfunction

  // Lock range on the side of a free-running error (MHz): a tank above 32 times the reference
  // needs the curve's most negative step, a tank below it the most positive.
  localparam real CorrAmplitude = $sqrt(CORR_SINE * CORR_SINE + CORR_COSINE * CORR_COSINE);

  function automatic real lock_range_mhz(input real error_mhz);
    return (error_mhz > 0.0 ? CorrAmplitude - CORR_OFFSET : CorrAmplitude + CORR_OFFSET) * ref_mhz;
  endfunction

  // Reference
  //
  // Each case starts its reference at its own phase. While ref_on is clear no rising edge comes,
  // and the edges keep their grid for when it returns.

  logic    ref_on    = 1'b1;
  logic    running   = 1'b1;
  realtime next_edge = 1000.0;

  initial begin
    while (running) begin
      #(next_edge - $realtime);
      if (ref_on) ref_in = 1'b1;
      next_edge += 1.0e6 / ref_mhz;
      #(0.5e6 / ref_mhz);
      ref_in = 1'b0;
    end
  end

  // Landing
  //
  // With land_cycles set, the first reference edge after injection starts is moved (by less than
  // one output period) so that its pulse finds the tank land_cycles after a rising crossing.
  // Below a quarter cycle the pulse pulls to that crossing, so the loop locks on the rising
  // crossings and the divided edges sit where the case expects them.

  real  land_cycles = -1.0;
  logic landed      = 1'b0;

  always @(posedge inj_en) begin
    real ghz;
    real cycles;
    real shift;
    if (land_cycles >= 0.0 && !landed) begin
      ghz    = tank_ghz();
      cycles = tank_cycles(next_edge + CentrePs);
      shift  = land_cycles - (cycles - $floor(cycles));
      if (shift < 0.0) shift += 1.0;
      next_edge += shift / (ghz * 1.0e-3);
      landed = 1'b1;
    end
  end

  // Sequence
  //
  // The first entry into each state after enable, and the states in the order visited.

  logic [2:0] state;
  realtime    enable_ps = -1.0;
  realtime    entered_ps [6] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
  string      path = "";

  assign state = xlogic.u_control.state;

  function automatic string state_letter(input logic [2:0] value);
    case (value)
      tvn_pkg::Start:   return "T";
      tvn_pkg::Search:  return "S";
      tvn_pkg::Preset:  return "P";
      tvn_pkg::Acquire: return "A";
      tvn_pkg::Locked:  return "L";
      tvn_pkg::Fail:    return "F";
      default:          return "?";
    endcase
  endfunction

  always @(posedge xlogic.enable) if (enable_ps < 0.0) enable_ps = $realtime;

  logic trace;
  initial trace = $test$plusargs("trace") != 0;

  always @(state) begin
    if (trace) $display("trace %s t=%.3f us state %s coarse %0d fine %0d trim %0d", case_name(current),
                        $realtime * 1.0e-6,
                        state_letter(state), coarse, fine, trim);
    if (enable_ps >= 0.0) begin
      if (entered_ps[state] < 0.0) entered_ps[state] = $realtime;
      path = {path, state_letter(state)};
    end
  end

  function automatic real since_us(input realtime from, input realtime to);
    return (to < 0.0 || from < 0.0) ? -1.0 : (to - from) * 1.0e-6;
  endfunction

  // Lock watch
  //
  // While the lock pin is high the free-running error must lie inside the lock range and the
  // output must not slip. The phase of the first clk_out rising edge after each reference edge
  // is unwrapped by whole output periods, and its spread over a lock is the wander. A case that
  // disturbs the loop clears watch, and the next fall of lock sets it again.

  logic    watch         = 1'b1;
  int      outside_lock  = 0;
  real     wander_ps     = 0.0;
  real     lock_low_ps   = 0.0;
  real     lock_high_ps  = 0.0;
  real     last_phase_ps = 0.0;
  logic    lock_started  = 1'b0;
  logic    waiting       = 1'b0;
  realtime ref_edge_ps   = 0.0;

  always @(negedge lock) begin
    watch        = 1'b1;
    lock_started = 1'b0;
  end

  always @(posedge clk_log) begin
    if (lock && watch && magnitude(free_error_mhz()) > lock_range_mhz(free_error_mhz())) outside_lock++;
  end

  always @(posedge ref_in) begin
    ref_edge_ps = $realtime;
    waiting     = 1'b1;
  end

  always @(posedge clk_out) begin
    real period_ps;
    real phase_ps;
    if (waiting) begin
      waiting   = 1'b0;
      period_ps = 1.0e6 / ref_mhz / 32.0;
      phase_ps  = $realtime - ref_edge_ps;
      if (lock && watch) begin
        if (!lock_started) begin
          lock_started = 1'b1;
          lock_low_ps  = phase_ps;
          lock_high_ps = phase_ps;
        end else begin
          while (phase_ps - last_phase_ps > period_ps / 2.0) phase_ps -= period_ps;
          while (last_phase_ps - phase_ps > period_ps / 2.0) phase_ps += period_ps;
          if (phase_ps < lock_low_ps) lock_low_ps = phase_ps;
          if (phase_ps > lock_high_ps) lock_high_ps = phase_ps;
          if (lock_high_ps - lock_low_ps > wander_ps) wander_ps = lock_high_ps - lock_low_ps;
        end
        last_phase_ps = phase_ps;
      end
    end
  end

  // Tracking steps
  //
  // A code change from one ACQUIRE or LOCKED cycle to the next is a tracking step. It goes
  // against the drift when the error before it was a fine step or more and grew. The zero-error
  // frequency lies between two codes, where the loop may dither, and a step that leaves that pair
  // for an error of a fine step or more strays.

  int         steps         = 0;
  int         steps_against = 0;
  int         steps_astray  = 0;
  logic [4:0] last_coarse   = 5'd16;
  logic [5:0] last_fine     = 6'd32;
  logic [2:0] last_state    = tvn_pkg::Start;

  function automatic logic tracking(input logic [2:0] value);
    return value == tvn_pkg::Acquire || value == tvn_pkg::Locked;
  endfunction

  always @(negedge clk_log) begin
    real before_mhz;
    real after_mhz;
    if (table_ready && (coarse != last_coarse || fine != last_fine) && tracking(last_state)
        && tracking(state)) begin
      steps++;
      before_mhz = code_ghz[last_coarse][last_fine] * 1.0e3 - 32.0 * ref_mhz;
      after_mhz  = code_ghz[coarse][fine] * 1.0e3 - 32.0 * ref_mhz;
      if (magnitude(before_mhz) >= fine_step_mhz(last_coarse, last_fine)
          && magnitude(after_mhz) > magnitude(before_mhz)) steps_against++;
      if (magnitude(before_mhz) < fine_step_mhz(last_coarse, last_fine)
          && magnitude(after_mhz) >= fine_step_mhz(coarse, fine)) steps_astray++;
    end
    last_coarse = coarse;
    last_fine   = fine;
    last_state  = state;
  end

  // Removed pulses in LOCKED, as gaps in reference cycles between them

  int gate_gaps [$];
  int cycles_since_gate = -1;

  always @(posedge ref_buf) begin
    if (lock && ref_on) begin
      if (!pulse_gate()) begin
        if (cycles_since_gate >= 1) gate_gaps.push_back(cycles_since_gate + 1);
        cycles_since_gate = 0;
      end else if (cycles_since_gate >= 0) begin
        cycles_since_gate++;
      end
    end else begin
      cycles_since_gate = -1;
    end
  end

  // Pulses, held codes and trim moves, for the cases that watch them

  int   pulse_count  = 0;
  logic hold_watch   = 1'b0;
  logic held_still   = 1'b1;
  logic trim_watch   = 1'b0;
  real  trim_move_ps = 0.0;
  real  trim_last_ps = 0.0;

  always @(posedge inj_pulse) pulse_count++;

  always @(posedge clk_log) begin
    if (hold_watch && (coarse != held_coarse || fine != held_fine || state != tvn_pkg::Locked
                       || xlogic.harmonic_low || xlogic.harmonic_high)) held_still = 1'b0;
  end

  logic [4:0] held_coarse = '0;
  logic [5:0] held_fine   = '0;

  function automatic real trim_delay_ps(input logic [7:0] value);
    return TRIM_COARSE_PS * real'(value[7:6]) + TRIM_FINE_PS * real'(value[5:0]);
  endfunction

  always @(trim) begin
    if (trim_watch && magnitude(trim_delay_ps(trim) - trim_last_ps) > trim_move_ps) begin
      trim_move_ps = magnitude(trim_delay_ps(trim) - trim_last_ps);
    end
    trim_last_ps = trim_delay_ps(trim);
  end

  // Sample path drift
  //
  // The model's sample path delay is a parameter, so while drifting is set the delay of model copy 0
  // is forced to the model's law plus drift_ps. The force is issued again at every change, because
  // in Verilator a forced expression of trim followed trim one change late.

  real  drift_ps = 0.0;
  logic drifting = 1'b0;
  real  sample_delay_ps;

  assign sample_delay_ps = TRIM_PS + trim_delay_ps(trim) + drift_ps;

  always @(sample_delay_ps or drifting) begin
    if (drifting) force models[0].xilcm.xsamptrim.delay_ps = sample_delay_ps;
  end

  // SPI master, mode 0, SCK at 6.25 MHz (below one eighth of clk_log at every code)

  task automatic spi(input bit read, input logic [6:0] address, input logic [31:0] data,
                     output logic [31:0] value);
    logic [39:0] frame;
    frame   = {read, address, data};
    value   = '0;
    spi_csn = 1'b0;
    #(SpiHalfPs);
    for (int i = 39; i >= 0; i--) begin
      spi_mosi = frame[i];
      #(SpiHalfPs) spi_sclk = 1'b1;
      if (i < 32) value[i] = spi_miso;
      #(SpiHalfPs) spi_sclk = 1'b0;
    end
    #(SpiHalfPs) spi_csn = 1'b1;
    #(SpiHalfPs);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [31:0] data);
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] ignored;
    /* verilator lint_on UNUSEDSIGNAL */
    spi(1'b0, address, data, ignored);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [31:0] value);
    spi(1'b1, address, 32'd0, value);
  endtask

  // STATUS as the register block packs it
  function automatic logic [31:0] status_word(input logic [2:0] value, input logic locked,
                                              input logic failed, input logic low, input logic high,
                                              input logic lost);
    return {24'd0, lost, high, low, failed, locked, value};
  endfunction

  // Case steps

  // Each case starts from a reset of the logic with the supply on its model copy. The next
  // reference edge moves by a few picoseconds from case to case.

  int current = 0;

  task automatic start_case(input real reference_mhz);
    wait (table_ready);
    rst_n         = 1'b0;
    variant       = variant_of(current);
    vdd           = 1.8;
    ref_mhz       = reference_mhz;
    ref_on        = 1'b1;
    next_edge    += 97.0;
    land_cycles   = -1.0;
    landed        = 1'b0;
    enable_ps     = -1.0;
    entered_ps    = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
    path          = "";
    watch         = 1'b1;
    outside_lock  = 0;
    wander_ps     = 0.0;
    lock_started  = 1'b0;
    steps         = 0;
    steps_against = 0;
    steps_astray  = 0;
    gate_gaps.delete();
    cycles_since_gate = -1;
    key           = "";
    misses.delete();
    #300000.0;
    rst_n = 1'b1;
    #700000.0;
  endtask

  task automatic warm_start(input logic [4:0] start_coarse, input logic [5:0] start_fine);
    spi_write(CodesAddress, {8'd0, 8'h80, 2'd0, start_fine, 3'd0, start_coarse});
    spi_write(CtrlAddress, 32'h0000_0005);
  endtask

  // Waits for a state, returning when it was entered, or -1 after budget_us
  task automatic wait_state(input logic [2:0] wanted, input real budget_us, output realtime at);
    realtime deadline;
    deadline = $realtime + budget_us * 1.0e6;
    at       = -1.0;
    while (state != wanted && $realtime < deadline) #1000;
    if (state == wanted) at = $realtime;
  endtask

  // Waits for a STATUS flag (5 harmonic_low, 6 harmonic_high, 7 ref_lost)
  task automatic wait_flag(input int flag, input real budget_us, output realtime at);
    realtime deadline;
    deadline = $realtime + budget_us * 1.0e6;
    at       = -1.0;
    while (!flag_value(flag) && $realtime < deadline) #1000;
    if (flag_value(flag)) at = $realtime;
  endtask

  function automatic logic flag_value(input int flag);
    case (flag)
      5:       return xlogic.harmonic_low;
      6:       return xlogic.harmonic_high;
      default: return xlogic.ref_lost;
    endcase
  endfunction

  // True if lock stays high for the whole span
  task automatic hold_lock(input real span_us, output logic held);
    realtime deadline;
    deadline = $realtime + span_us * 1.0e6;
    held     = lock;
    while ($realtime < deadline) begin
      #1000;
      if (!lock) held = 1'b0;
    end
  endtask

  function automatic logic near_zero_error();
    return magnitude(free_error_mhz()) <= 1.5 * fine_step_mhz(coarse, fine);
  endfunction

  function automatic string error_text();
    return $sformatf("coarse %0d fine %0d, %.2f MHz from 32 f_ref", coarse, fine, free_error_mhz());
  endfunction

  // Cases

  task automatic cold_case(input real reference_mhz);
    realtime     locked_ps;
    logic        held;
    logic [31:0] value;
    start_case(reference_mhz);
    spi_write(CtrlAddress, 32'h0000_0001);
    wait_state(tvn_pkg::Locked, 40.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED within 40 us of enable");
    check(path == "SPAL", {"states visited ", path, " instead of SPAL"});
    check(locked_ps >= 0.0 && since_us(enable_ps, locked_ps) <= 20.0, "LOCKED later than 20 us after enable");
    hold_lock(4.2, held);
    check(held, "lock not held for two window pairs");
    check(near_zero_error(), {"locked off the zero-error code, ", error_text()});
    spi_read(StatusAddress, value);
    check(value == status_word(tvn_pkg::Locked, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0),
          $sformatf("STATUS 0x%08h", value));
    key = $sformatf("lock %.2f us (SEARCH %.2f, PRESET %.2f, ACQUIRE %.2f, LOCKED %.2f us after enable), %s",
                    since_us(enable_ps, locked_ps), since_us(enable_ps, entered_ps[tvn_pkg::Search]),
                    since_us(enable_ps, entered_ps[tvn_pkg::Preset]),
                    since_us(enable_ps, entered_ps[tvn_pkg::Acquire]), since_us(enable_ps, locked_ps),
                    error_text());
  endtask

  task automatic range_case(input real reference_mhz, input logic [1:0] expected_code);
    realtime     failed_ps;
    int          pulses;
    logic [31:0] value;
    logic [31:0] code;
    start_case(reference_mhz);
    spi_write(CtrlAddress, 32'h0000_0001);
    wait_state(tvn_pkg::Fail, 60.0, failed_ps);
    check(failed_ps >= 0.0 && fail, "no FAIL within 60 us of enable");
    check(entered_ps[tvn_pkg::Locked] < 0.0, "LOCKED declared");
    pulses = pulse_count;
    spi_read(StatusAddress, value);
    spi_read(FailcodeAddress, code);
    pulses = pulse_count - pulses;
    check(value == status_word(tvn_pkg::Fail, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0), $sformatf("STATUS 0x%08h", value));
    check(code == 32'(expected_code), $sformatf("FAILCODE %0d, expected %0d", code, expected_code));
    check(pulses == 0 && state == tvn_pkg::Fail, $sformatf("%0d pulses in FAIL", pulses));
    key = $sformatf("FAIL %.2f us after enable, FAILCODE %0d, states %s, coarse %0d fine %0d",
                    since_us(enable_ps, failed_ps), code, path, coarse, fine);
  endtask

  // Warm start with the free-running error at a share of the lock range
  task automatic error_case(input real share);
    logic [4:0] start_coarse;
    logic [5:0] start_fine;
    realtime    locked_ps;
    realtime    final_ps;
    real        start_mhz;
    real        locked_mhz;
    logic       held;
    start_case(125.0);
    nearest_code((32.0 * ref_mhz + share * lock_range_mhz(share)) * 1.0e-3, start_coarse, start_fine);
    start_mhz   = code_ghz[start_coarse][start_fine] * 1.0e3 - 32.0 * ref_mhz;
    land_cycles = 0.2;
    warm_start(start_coarse, start_fine);
    wait_state(tvn_pkg::Locked, 30.0, locked_ps);
    locked_mhz = free_error_mhz();
    check(locked_ps >= 0.0, "no LOCKED within 30 us of ACQUIRE");
    check(magnitude(locked_mhz) <= lock_range_mhz(locked_mhz),
          $sformatf("LOCKED declared at %.2f MHz, outside the lock range", locked_mhz));
    hold_lock(4.2, held);
    check(held, "lock lost within two window pairs of LOCKED");

    // A loop that lost lock gets its own time to lock again.
    final_ps = locked_ps;
    if (!held) begin
      wait_state(tvn_pkg::Locked, 40.0, final_ps);
      hold_lock(4.2, held);
      check(final_ps >= 0.0 && held, "no lasting relock within 40 us");
    end
    check(near_zero_error(), {"ends off the zero-error code, ", error_text()});
    key = $sformatf("start %.2f MHz (%.2f of the %.2f MHz lock range), LOCKED %.2f us after ACQUIRE at %.2f MHz, last LOCKED %.2f us after ACQUIRE, states %s, %s",
                    start_mhz, start_mhz / lock_range_mhz(start_mhz), lock_range_mhz(start_mhz),
                    since_us(entered_ps[tvn_pkg::Acquire], locked_ps), locked_mhz,
                    since_us(entered_ps[tvn_pkg::Acquire], final_ps), path, error_text());
  endtask

  // Warm start from codes stale enough that injection locks on harmonic 31 or 33
  task automatic harmonic_case(input int harmonic);
    logic [4:0]  start_coarse;
    logic [5:0]  start_fine;
    realtime     flagged_ps;
    realtime     locked_ps;
    real         start_mhz;
    logic        wrong_flag;
    logic [31:0] value;
    start_case(125.0);
    nearest_code(real'(harmonic) * ref_mhz * 1.0e-3, start_coarse, start_fine);
    start_mhz = code_ghz[start_coarse][start_fine] * 1.0e3 - real'(harmonic) * ref_mhz;
    check(magnitude(start_mhz) < lock_range_mhz(start_mhz), "start outside the harmonic's lock range");
    warm_start(start_coarse, start_fine);
    wait_flag(harmonic == 31 ? 5 : 6, 10.0, flagged_ps);
    wrong_flag = harmonic == 31 ? xlogic.harmonic_high : xlogic.harmonic_low;
    check(flagged_ps >= 0.0, "no harmonic flag within 10 us");
    check(flagged_ps >= 0.0 && since_us(entered_ps[tvn_pkg::Acquire], flagged_ps) <= 2.5,
          "flag later than 2.5 us after ACQUIRE");
    check(!wrong_flag, "the other harmonic flagged");
    check(entered_ps[tvn_pkg::Locked] < 0.0, "LOCKED on the wrong harmonic");
    wait_state(tvn_pkg::Locked, 40.0, locked_ps);
    check(locked_ps >= 0.0, "no relock within 40 us of the flag");
    check(near_zero_error(), {"relocked off the zero-error code, ", error_text()});
    spi_read(StatusAddress, value);
    check(value == status_word(tvn_pkg::Locked, 1'b1, 1'b0, harmonic == 31, harmonic == 33, 1'b0),
          $sformatf("STATUS 0x%08h", value));
    key = $sformatf("start %.2f MHz from harmonic %0d, flag %.2f us after ACQUIRE, relock %.2f us after the flag, states %s",
                    start_mhz, harmonic, since_us(entered_ps[tvn_pkg::Acquire], flagged_ps),
                    since_us(flagged_ps, locked_ps), path);
  endtask

  // Locked warm start at the zero-error code
  task automatic lock_at_zero(input real budget_us, output realtime locked_ps);
    logic [4:0] start_coarse;
    logic [5:0] start_fine;
    start_case(125.0);
    nearest_code(32.0 * ref_mhz * 1.0e-3, start_coarse, start_fine);
    land_cycles = 0.2;
    warm_start(start_coarse, start_fine);
    wait_state(tvn_pkg::Locked, budget_us, locked_ps);
  endtask

  // Reference lost at one cycle of a monitor window, for 8 us
  task automatic loss_case(input int window_cycle);
    realtime     locked_ps;
    realtime     stop_ps;
    realtime     flagged_ps;
    realtime     searched_ps;
    realtime     relocked_ps;
    logic        still;
    logic [31:0] value;
    lock_at_zero(10.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED before the loss");
    repeat (3 * WindowCycles) @(posedge clk_log);
    while (int'(xlogic.u_control.u_monitor.window_cycle) != window_cycle) @(posedge clk_log);
    watch       = 1'b0;
    ref_on      = 1'b0;
    stop_ps     = next_edge;
    held_coarse = coarse;
    held_fine   = fine;
    still       = 1'b1;
    hold_watch = 1'b1;
    held_still = 1'b1;
    wait_flag(7, 0.5, flagged_ps);
    spi_read(StatusAddress, value);
    if ($realtime < stop_ps + 8.0e6) #(stop_ps + 8.0e6 - $realtime);
    hold_watch = 1'b0;
    still      = held_still;
    check(flagged_ps >= 0.0, "reference loss not flagged");
    check(flagged_ps >= 0.0 && since_us(stop_ps, flagged_ps) <= 0.2, "flag later than 0.2 us");
    check(still, "codes, state or harmonic flags moved while the reference was lost");
    check(value == status_word(tvn_pkg::Locked, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1), $sformatf("STATUS 0x%08h", value));
    ref_on = 1'b1;
    wait_state(tvn_pkg::Search, 1.0, searched_ps);
    check(searched_ps >= 0.0, "no SEARCH within 1 us of the reference's return");
    wait_state(tvn_pkg::Locked, 30.0, relocked_ps);
    check(relocked_ps >= 0.0, "no relock within 30 us of the return");
    check(near_zero_error(), {"relocked off the zero-error code, ", error_text()});
    key = $sformatf("flag %.3f us after the first missing edge, SEARCH %.2f us and LOCKED %.2f us after the return",
                    since_us(stop_ps, flagged_ps), since_us(stop_ps + 8.0e6, searched_ps),
                    since_us(stop_ps + 8.0e6, relocked_ps));
  endtask

  // A supply step pushes the locked oscillator out of its lock range
  task automatic push_case(input real share);
    realtime locked_ps;
    realtime pushed_ps;
    realtime dropped_ps;
    realtime relocked_ps;
    real     before_mhz;
    real     probe_mhz;
    real     push_mhz;
    logic    held;
    lock_at_zero(10.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED before the push");
    hold_lock(4.2, held);
    check(held, "lock not held for two window pairs before the push");
    before_mhz = free_error_mhz();

    // The step is scaled from a trial one, so the core model's own pushing figure sets it.
    vdd = 1.7;
    #0.001;
    probe_mhz = free_error_mhz() - before_mhz;
    watch     = 1'b0;
    vdd       = 1.8 - 0.1 * share * lock_range_mhz(probe_mhz) / magnitude(probe_mhz);
    #0.001;
    push_mhz  = free_error_mhz() - before_mhz;
    pushed_ps = $realtime;
    while (lock && $realtime < pushed_ps + 10.0e6) #1000;
    dropped_ps = lock ? -1.0 : $realtime;
    check(dropped_ps >= 0.0, "lock held 10 us after the push");
    check(dropped_ps >= 0.0 && since_us(pushed_ps, dropped_ps) <= 2.5, "loss of lock later than 2.5 us");
    wait_state(tvn_pkg::Locked, 40.0, relocked_ps);
    check(relocked_ps >= 0.0, "no relock within 40 us");
    check(near_zero_error(), {"relocked off the zero-error code, ", error_text()});
    key = $sformatf("push %.2f MHz at vdd %.3f V (%.2f of the lock range), lock dropped %.2f us later, relock %.2f us after that, %s",
                    push_mhz, vdd, magnitude(push_mhz) / lock_range_mhz(push_mhz), since_us(pushed_ps, dropped_ps),
                    since_us(dropped_ps, relocked_ps), error_text());
  endtask

  // Divided edge placed by the sample path's fixed delay (TRIM_PS of this lane)
  task automatic trim_case(input logic boundary);
    realtime locked_ps;
    logic    held;
    real     moved_ps;
    lock_at_zero(10.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED within 10 us of ACQUIRE");
    trim_move_ps = 0.0;
    trim_watch   = 1'b1;
    hold_lock(4.2, held);
    trim_watch   = 1'b0;
    moved_ps     = trim_move_ps;
    check(held, "lock not held for two window pairs");
    check(trim != 8'h00 && trim != 8'hff, $sformatf("trim at an end (0x%02h)", trim));
    check(near_zero_error(), {"locked off the zero-error code, ", error_text()});
    if (boundary) begin
      check(moved_ps <= 3.0, $sformatf("a trim move of %.1f ps in LOCKED", moved_ps));
    end
    key = $sformatf("LOCKED %.2f us after ACQUIRE, trim 0x%02h (%.1f ps), largest move in LOCKED %.1f ps, %s",
                    since_us(entered_ps[tvn_pkg::Acquire], locked_ps), trim,
                    trim_delay_ps(trim), moved_ps, error_text());
  endtask

  // Both gears at the largest period, with a depth of 2 in the track gear so that it steps
  task automatic period_case();
    logic [4:0] start_coarse;
    logic [5:0] start_fine;
    realtime    locked_ps;
    logic       held;
    int         wrong_gaps;
    start_case(125.0);
    spi_write(Gears0Address, {3'd0, 2'd2, 9'd1, 9'd2, 9'd511});
    spi_write(Gears1Address, {3'd0, 2'd1, 9'd1, 9'd2, 9'd511});
    spi_write(Gears2Address, {6'd0, 8'd255, 9'd256, 9'd64});
    nearest_code(32.0 * ref_mhz * 1.0e-3, start_coarse, start_fine);
    land_cycles = 0.2;
    warm_start(start_coarse, start_fine + 6'd2);
    wait_state(tvn_pkg::Locked, 30.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED within 30 us of ACQUIRE");
    hold_lock(24.0, held);
    check(held, "lock not held for 24 us");
    wrong_gaps = 0;
    foreach (gate_gaps[gap]) if (gate_gaps[gap] != 511) wrong_gaps++;
    check(gate_gaps.size() >= 3 && wrong_gaps == 0,
          $sformatf("%0d gaps between removed pulses in LOCKED, %0d not 511", gate_gaps.size(), wrong_gaps));
    check(near_zero_error(), {"ends off the zero-error code, ", error_text()});
    check(steps_against == 0, $sformatf("%0d steps against the drift", steps_against));
    check(steps_astray == 0, $sformatf("%0d steps away from the codes around the zero error", steps_astray));
    key = $sformatf("LOCKED %.2f us after ACQUIRE, %0d gaps of 511 cycles, %0d steps, %s",
                    since_us(entered_ps[tvn_pkg::Acquire], locked_ps), gate_gaps.size() - wrong_gaps, steps,
                    error_text());
  endtask

  // Warm start a few fine codes off the zero-error code, at the acquire gear's default period or
  // at an odd one, whose gates fall on both phases of the alignment's two-cycle rhythm
  task automatic offset_case(input int offset, input logic [8:0] period);
    logic [4:0] start_coarse;
    logic [5:0] start_fine;
    realtime    locked_ps;
    logic       held;
    start_case(125.0);
    if (period != tvn_pkg::AcquirePeriod) spi_write(Gears0Address, {3'd0, 2'd2, 9'd1, 9'd2, period});
    nearest_code(32.0 * ref_mhz * 1.0e-3, start_coarse, start_fine);
    land_cycles = 0.2;
    warm_start(start_coarse, 6'(int'(start_fine) + offset));
    wait_state(tvn_pkg::Locked, 10.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED within 10 us of ACQUIRE");
    hold_lock(4.2, held);
    check(held, "lock not held for two window pairs");
    check(near_zero_error(), {"ends off the zero-error code, ", error_text()});
    check(steps_against == 0, $sformatf("%0d steps against the drift", steps_against));
    check(steps_astray == 0, $sformatf("%0d steps away from the codes around the zero error", steps_astray));
    key = $sformatf("LOCKED %.2f us after ACQUIRE, %0d steps, %s",
                    since_us(entered_ps[tvn_pkg::Acquire], locked_ps), steps, error_text());
  endtask

  // Sample path warming in LOCKED by WarmingPs with a time constant of WarmingTauUs, and the track
  // gear at the acquire gear's figures and the given period, so that tracking steps within the case
  localparam real WarmingPs    = 40.0;
  localparam real WarmingTauUs = 10.0;
  localparam real WarmingUs    = 30.0;

  task automatic warming_case(input logic [8:0] period);
    logic [4:0] start_coarse;
    logic [5:0] start_fine;
    logic [7:0] start_trim;
    realtime    locked_ps;
    realtime    warm_ps;
    logic       held;
    start_case(125.0);
    spi_write(Gears1Address, {3'd0, 2'd2, 9'd1, 9'd2, period});
    nearest_code(32.0 * ref_mhz * 1.0e-3, start_coarse, start_fine);
    land_cycles = 0.2;
    warm_start(start_coarse, start_fine);
    wait_state(tvn_pkg::Locked, 10.0, locked_ps);
    check(locked_ps >= 0.0, "no LOCKED within 10 us of ACQUIRE");

    // The forced law must be the model's own, checked at the locked trim.
    drift_ps = 0.0;
    check(magnitude(models[0].xilcm.xsamptrim.delay_ps - sample_delay_ps) < 0.001,
          $sformatf("sample delay %.2f ps in the model, %.2f ps by the bench's law",
                    models[0].xilcm.xsamptrim.delay_ps, sample_delay_ps));
    start_trim = trim;
    drifting   = 1'b1;
    warm_ps    = $realtime;
    held       = lock;
    while ($realtime < warm_ps + WarmingUs * 1.0e6) begin
      #1000;
      drift_ps = WarmingPs * (1.0 - $exp(-($realtime - warm_ps) * 1.0e-6 / WarmingTauUs));
      if (!lock) held = 1'b0;
    end

    check(held, "lock lost while the sample path warmed");
    check(trim != 8'h00 && trim != 8'hff, $sformatf("trim at an end (0x%02h)", trim));
    check(near_zero_error(), {"ends off the zero-error code, ", error_text()});
    check(steps_against == 0, $sformatf("%0d steps against the drift", steps_against));
    check(steps_astray == 0, $sformatf("%0d steps away from the codes around the zero error", steps_astray));
    key = $sformatf("LOCKED %.2f us after ACQUIRE, sample path %.1f ps slower after %.0f us, trim 0x%02h to 0x%02h, %0d steps, %s",
                    since_us(entered_ps[tvn_pkg::Acquire], locked_ps), drift_ps, WarmingUs, start_trim, trim,
                    steps, error_text());
    drifting = 1'b0;
    release models[0].xilcm.xsamptrim.delay_ps;
    drift_ps = 0.0;
  endtask

  // Fine-step sequence: a cold start to LOCKED, then +finestep_us of LOCKED with every code change
  // printed. With +drift_ps_per_us the sample path delay follows a triangle from 0 up to
  // +drift_span_ps, down to -drift_span_ps and back, at that rate, which keeps the trim in its range.
  localparam real SequenceUpdatePs = 100000.0;

  function automatic real triangle(input real travel, input real span);
    real place;
    place = travel - 4.0 * span * $floor(travel / (4.0 * span));
    if (place < span) return place;
    if (place < 3.0 * span) return 2.0 * span - place;
    return place - 4.0 * span;
  endfunction

  task automatic sequence_run(input real span_us, input real drift_rate, input real drift_span);
    realtime    locked_ps;
    realtime    start_ps;
    realtime    update_ps;
    logic [4:0] shown_coarse;
    logic [5:0] shown_fine;
    int         changes;
    int         left_locked;
    start_case(125.0);
    spi_write(CtrlAddress, 32'h0000_0001);
    wait_state(tvn_pkg::Locked, 40.0, locked_ps);
    if (locked_ps < 0.0) begin
      $display("finestep.error no LOCKED within 40 us of enable");
      return;
    end

    drift_ps = 0.0;
    if (drift_rate != 0.0) drifting = 1'b1;
    start_ps     = $realtime;
    update_ps    = start_ps;
    shown_coarse = coarse;
    shown_fine   = fine;
    changes      = 0;
    left_locked  = 0;
    $display("finestep.start %.6f %0d %0d %0d", since_us(enable_ps, start_ps), coarse, fine, trim);
    while ($realtime < start_ps + span_us * 1.0e6) begin
      @(posedge clk_log);
      if (state != tvn_pkg::Locked) left_locked++;
      if (coarse != shown_coarse || fine != shown_fine) begin
        $display("finestep.change %.6f %0d %0d %0d", ($realtime - start_ps) * 1.0e-6, coarse, fine, trim);
        shown_coarse = coarse;
        shown_fine   = fine;
        changes++;
      end
      if (drifting && $realtime >= update_ps) begin
        drift_ps   = triangle(drift_rate * ($realtime - start_ps) * 1.0e-6, drift_span);
        update_ps += SequenceUpdatePs;
      end
    end
    $display("finestep.end %.6f %0d %0d %0d", ($realtime - start_ps) * 1.0e-6, coarse, fine, trim);
    $display("finestep.changes = %0d", changes);
    $display("finestep.outside_locked_cycles = %0d", left_locked);
    $display("finestep.drift_ps = %.4f", drift_ps);
    $display("finestep.drift_span_ps = %.4f", drifting ? drift_span : 0.0);
    drifting = 1'b0;
    release models[0].xilcm.xsamptrim.delay_ps;
    drift_ps = 0.0;
  endtask

  // Cases, each with a time limit, then the summary

  // +first=N and +last=M run part of the list
  int first    = 0;
  int last     = Cases - 1;
  int run      = 0;
  int failures = 0;

  real sequence_us = 0.0;
  real drift_rate   = 0.0;
  real drift_span   = 50.0;

  initial begin
    if ($value$plusargs("finestep_us=%f", sequence_us)) begin
      void'($value$plusargs("drift_ps_per_us=%f", drift_rate));
      void'($value$plusargs("drift_span_ps=%f", drift_span));
      current = Cases;
      sequence_run(sequence_us, drift_rate, drift_span);
      running = 1'b0;
`ifdef VERILATOR
      tvn_exit(0);
`else
      $finish;
`endif
    end
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("last=%d", last));
    for (int index = first; index <= last && index < Cases; index++) begin
      current = index;
      case (index)
        Cold1225:     cold_case(122.5);
        Cold125:      cold_case(125.0);
        Cold1275:     cold_case(127.5);
        Range140:     range_case(140.0, tvn_pkg::FailBottom);
        Range110:     range_case(110.0, tvn_pkg::FailTop);
        Error09:      error_case(0.9);
        Error15:      error_case(-1.5);
        Harmonic31:   harmonic_case(31);
        Harmonic33:   harmonic_case(33);
        Loss4:        loss_case(4);
        Loss40:       loss_case(40);
        Loss62:       loss_case(62);
        Pushed:       push_case(1.25);
        TrimLow:      trim_case(1'b0);
        TrimHigh:     trim_case(1'b0);
        TrimBoundary: trim_case(1'b1);
        LongPeriod:   period_case();
        Warming:      warming_case(tvn_pkg::AcquirePeriod);
        WarmingPeriod9: warming_case(9'd9);
        default:      offset_case((index - OffsetMinus2) % 5 - 2, index < OffsetPeriodMinus2 ? 9'd8 : 9'd9);
      endcase
      check(outside_lock == 0, $sformatf("lock high for %0d clk_log cycles outside the lock range", outside_lock));
      check(wander_ps <= 62.5, $sformatf("output wandered %.1f ps while locked", wander_ps));

      $display("%-30s %s  %s", case_name(index), misses.size() == 0 ? "pass" : "MISS", key);
      foreach (misses[miss]) $display("%-30s       %s", "", misses[miss]);
      if (misses.size() != 0) failures++;
      run++;
    end

    running = 1'b0;
    $display("logic.cases = %0d", run);
    $display("logic.failures = %0d", failures);
`ifdef VERILATOR
    tvn_exit(failures == 0 ? 0 : 1);
`else
    if (failures != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
