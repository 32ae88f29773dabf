`timescale 1ps / 1fs

// Injection pair and tank phase. Between pulses the phase runs at the core's frequency.
// A pulse shorts the tank, which pulls the phase at the pulse centre towards the nearest
// zero crossing (either polarity) by PULL times the error, so the lock range is
// PULL * f_ref / 4 each side (17.5 MHz at 125 MHz).
module tvn_inj_model #(
  parameter real PULL        = 0.56,
  parameter real PHASE_START = 0.0
) (
  output real  tank_p,
  input  real  tank_n,
  input  logic inj_pulse,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  // Crossings closer than this to the computed time count as reached (about 2.5 fs).
  localparam real Tolerance = 1.0e-5;

  // phase(t) = anchor_phase + frequency * (t - anchor_time), t in ps, frequency in GHz
  real     anchor_phase = PHASE_START;
  realtime anchor_time  = 0.0;
  real     frequency    = 0.0;
  realtime pulse_start  = 0.0;
  real     crossing     = $floor(2.0 * PHASE_START) / 2.0;
  real     phase_error  = 0.0;   // at the last pulse centre, cycles
  event    retune;

  function automatic real phase_at(input realtime when);
    return anchor_phase + frequency * 1.0e-3 * (when - anchor_time);
  endfunction

  task automatic rebase(input real phase, input real new_frequency);
    anchor_phase = phase;
    anchor_time  = $realtime;
    frequency    = new_frequency;
    ->retune;
  endtask

  assign tank_p = crossing;

  // injection
  always @(posedge inj_pulse) pulse_start = $realtime;

  always @(negedge inj_pulse) begin
    real centre;
    centre      = phase_at((pulse_start + $realtime) / 2.0);
    phase_error = centre - $floor(2.0 * centre + 0.5) / 2.0;
    rebase(phase_at($realtime) - PULL * phase_error, frequency);
  end

  // Frequency changes and zero crossings. A frequency that was set before this process first
  // ran is picked up at the top of the loop.
  //
  // Each wait for a crossing starts a timer of its own, and a timer that a retune or a frequency
  // change has made stale ends without firing. A timer cancelled with disable fork instead stayed
  // listed under this process in Verilator until the next retune, which made runs without
  // injection slow down as they went.
  int   timer_id = 0;
  event due;

  task automatic timer(input int id, input realtime delay_ps);
    #(delay_ps);
    if (id == timer_id) ->due;
  endtask

  initial begin
    real     next;
    realtime wait_ps;
    forever begin
      if (tank_n != frequency) rebase(phase_at($realtime), tank_n);
      if (frequency <= 0.0) begin
        @(retune or tank_n);
      end else begin
        next    = crossing + 0.5;
        wait_ps = anchor_time + (next - anchor_phase) / (frequency * 1.0e-3) - $realtime;
        if (wait_ps < 0.0) wait_ps = 0.0;
        timer_id++;
        fork
          timer(timer_id, wait_ps);
        join_none
        @(retune or tank_n or due);
        if (phase_at($realtime) >= next - Tolerance) crossing = next;
      end
    end
  end

endmodule
