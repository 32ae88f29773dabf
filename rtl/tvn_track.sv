// Gated sign accumulator and oscillator codes. Each window of gated decisions
// (its depth set by the gear) is summed as +1 for fast and -1 for slow, and
// only a sum beyond the dead band moves the fine code by one. At either end of
// the fine range the coarse code takes the step and the fine code moves back
// by the fine codes in one coarse code, so the step stays about one fine code.

module tvn_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       load,
  input  logic [4:0] load_coarse,
  input  logic [5:0] load_fine,
  input  logic       track_gear,
  input  logic       fast_event,
  input  logic       slow_event,
  input  logic [8:0] acquire_depth,
  input  logic [8:0] acquire_band,
  input  logic [8:0] track_depth,
  input  logic [8:0] track_band,
  input  logic [5:0] fine_per_coarse,
  output logic [4:0] coarse,
  output logic [5:0] fine
);

  // Window sum

  logic        [8:0] depth;
  logic signed [9:0] band;
  logic        [8:0] count;
  logic signed [9:0] total;
  logic        [8:0] next_count;
  logic signed [9:0] next_total;
  logic              window_done;
  logic              step_up;
  logic              step_down;

  assign depth = track_gear ? track_depth : acquire_depth;
  assign band  = signed'({1'b0, track_gear ? track_band : acquire_band});

  // The events and the step decision are registered, so a step reaches the
  // codes two cycles after its event. A load or a cleared enable drops a step
  // still on its way, as either would have stopped it.
  logic fast_seen;
  logic slow_seen;

  assign next_count  = count + 9'(fast_seen) + 9'(slow_seen);
  assign next_total  = total + 10'(fast_seen) - 10'(slow_seen);
  assign window_done = enable && (next_count >= depth);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_seen <= 1'b0;
      slow_seen <= 1'b0;
      step_up   <= 1'b0;
      step_down <= 1'b0;
    end else begin
      fast_seen <= fast_event;
      slow_seen <= slow_event;
      step_up   <= !load && window_done && (next_total > band);
      step_down <= !load && window_done && (next_total < -band);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      total <= '0;
    end else if (!enable || window_done) begin
      count <= '0;
      total <= '0;
    end else begin
      count <= next_count;
      total <= next_total;
    end
  end

  // Codes

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 5'd16;
      fine   <= 6'd32;
    end else if (load) begin
      coarse <= load_coarse;
      fine   <= load_fine;
    end else if (step_up && enable) begin
      if (fine != 6'd63) begin
        fine <= fine + 6'd1;
      end else if (coarse != 5'd31) begin
        coarse <= coarse + 5'd1;
        fine   <= 6'd0 - fine_per_coarse;
      end
    end else if (step_down && enable) begin
      if (fine != 6'd0) begin
        fine <= fine - 6'd1;
      end else if (coarse != 5'd0) begin
        coarse <= coarse - 5'd1;
        fine   <= fine_per_coarse - 6'd1;
      end
    end
  end

endmodule
