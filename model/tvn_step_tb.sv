`timescale 1ps / 1fs

// Reference phase step on the injection model, with one corner's measured figures
module tvn_step_tb;

  // measured figures, all set by the loop bench
  parameter real CORR_OFFSET  = 0.0;
  parameter real CORR_SINE    = 0.0;
  parameter real CORR_COSINE  = 0.0;
  parameter real F_ZERO_GHZ   = 0.0;
  parameter real PERIOD_PS    = 0.0;
  parameter real WIDTH_PS     = 0.0;
  parameter real PHASE_LOCK   = -1.0;
  parameter real STEP_PS      = 0.0;
  parameter int  PULSES       = 0;

  // The lock pulse is centred one period in, and the start phase puts the tank at PHASE_LOCK there.
  localparam real FirstPs    = PERIOD_PS;
  localparam real PhaseStart = PHASE_LOCK - F_ZERO_GHZ * 1.0e-3 * FirstPs;

  real  vss       = 0.0;
  real  frequency = F_ZERO_GHZ;
  real  tank;
  logic pulse     = 1'b0;

  tvn_inj_model #(
    .CORR_OFFSET(CORR_OFFSET),
    .CORR_SINE  (CORR_SINE),
    .CORR_COSINE(CORR_COSINE),
    .PHASE_START(PhaseStart)
  ) xinj (tank, frequency, pulse, vss);

  task automatic inject(input realtime centre);
    #(centre - WIDTH_PS / 2.0 - $realtime);
    pulse = 1'b1;
    #(WIDTH_PS);
    pulse = 1'b0;
    // let the model take the falling edge before its arrival phase is read
    #1;
  endtask

  initial begin
    if (F_ZERO_GHZ <= 0.0 || PERIOD_PS <= 0.0 || WIDTH_PS <= 0.0 || WIDTH_PS >= PERIOD_PS / 2.0
        || PHASE_LOCK < 0.0 || PHASE_LOCK >= 0.5 || PULSES < 1
        || (CORR_SINE == 0.0 && CORR_COSINE == 0.0) || STEP_PS == 0.0) begin
      $fatal(1, "a measured figure is missing or out of range");
    end

    // lock pulse, then the stepped ones
    inject(FirstPs);
    $display("lock_phase = %.9f", xinj.arrival);
    for (int pulse_index = 1; pulse_index <= PULSES; pulse_index++) begin
      inject(FirstPs + pulse_index * PERIOD_PS + STEP_PS);
      $display("step_phase %0d = %.9f", pulse_index, xinj.arrival);
    end
    $finish;
  end

endmodule
