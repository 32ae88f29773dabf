`timescale 1ps / 1fs

// StrongARM detector and output latch
module tvn_bbpd_model #(
  parameter real         DECIDE_PS = 500.0,
  parameter real         NOISE_PS  = 0.0,
  parameter longint unsigned SEED  = 64'd1
) (
  input  real  div2_p,
  input  real  div2_n,
  input  logic samp_clk,
  output logic early,
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss
  /* verilator lint_on UNUSEDSIGNAL */
);

  initial early = 1'b0;

  if (NOISE_PS == 0.0) begin : quiet

    // The latch holds the decision until the next sample.
    always @(posedge samp_clk) early <= #(DECIDE_PS) (div2_p > div2_n);

  end else begin : noisy

    // Input noise as a Gaussian shift of each sampling moment, from a seeded xorshift64 and
    // Box-Muller, so that a run repeats exactly in any simulator.
    longint unsigned state = SEED == 0 ? 64'd1 : SEED;

    function automatic real uniform();
      state = state ^ (state << 13);
      state = state ^ (state >> 7);
      state = state ^ (state << 17);
      return (real'(state >> 11) + 1.0) / 9007199254740993.0;
    endfunction

    function automatic real gaussian();
      real radius;
      radius = $sqrt(-2.0 * $ln(uniform()));
      return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // last change of the input's sign, to decide as if sampled before the clock edge
    logic    level        = 1'b0;
    logic    level_before = 1'b0;
    realtime changed_ps   = -1.0e9;

    always @(div2_p or div2_n) begin
      if ((div2_p > div2_n) != level) begin
        level_before = level;
        level        = div2_p > div2_n;
        changed_ps   = $realtime;
      end
    end

    always @(posedge samp_clk) begin
      real shift_ps;
      shift_ps = NOISE_PS * gaussian();
      if (shift_ps >= 0.0) begin
        #(shift_ps);
        early <= #(DECIDE_PS - shift_ps) (div2_p > div2_n);
      end else begin
        early <= #(DECIDE_PS) ($realtime - changed_ps < -shift_ps ? level_before : (div2_p > div2_n));
      end
    end

  end

endmodule
