`timescale 1ps / 1fs

// Injection pair and tank phase. Between pulses the phase runs at the core's frequency.
// A pulse moves the phase by the measured correction curve at its arrival phase a (the tank
// phase at the pulse centre, modulo a half cycle):
//   step = CORR_OFFSET + CORR_SINE * sin(4 pi a) + CORR_COSINE * cos(4 pi a)   (cycles)
// The defaults are segment A's curve from the loop bench's fit and curve runs at tt (hand run,
// schematic), each step read in the 2 ns before the next reference edge.
module tvn_inj_model #(
  parameter real CORR_OFFSET = 0.033092,
  parameter real CORR_SINE   = -0.043331,
  parameter real CORR_COSINE = -0.035264,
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
  localparam real Pi        = 3.14159265358979;

  // phase(t) = anchor_phase + frequency * (t - anchor_time), t in ps, frequency in GHz
  real     anchor_phase = PHASE_START;
  realtime anchor_time  = 0.0;
  real     frequency    = 0.0;
  realtime pulse_start  = 0.0;
  real     crossing     = $floor(2.0 * PHASE_START) / 2.0;
  real     arrival      = 0.0;   // at the last pulse centre, cycles
  real     step         = 0.0;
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
    centre  = phase_at((pulse_start + $realtime) / 2.0);
    arrival = centre - $floor(2.0 * centre) / 2.0;
    step    = CORR_OFFSET + CORR_SINE * $sin(4.0 * Pi * arrival) + CORR_COSINE * $cos(4.0 * Pi * arrival);
    rebase(phase_at($realtime) + step, frequency);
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
