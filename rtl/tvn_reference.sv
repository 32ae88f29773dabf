// Reference-domain counters of the monitors and the search. A binary count
// of reference edges is sent out as Gray code, so the logic clock can sample
// it at any time and read either the old or the new value. A running sum of
// the divider's cycle errors goes out the same way, so the lock detector can
// see a slipping output. A toggle flips every fourth edge for the activity
// detector. For the search, each request sums the change of the divider
// phase over a number of reference cycles, which is the frequency error in
// divide-by-2 cycles, and answers with an acknowledge toggle once the sum is
// held for reading.

module tvn_reference (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [2:0]         phase,
  input  logic               count_request,
  input  logic [8:0]         count_cycles,
  output logic               count_ack,
  output logic signed [11:0] count_error,
  output logic [8:0]         gray,
  output logic [8:0]         drift_gray,
  output logic               activity
);

  // Code changes settle in 50 ns, and the request takes up to three cycles
  // to arrive, so the sum starts this many cycles after it.
  localparam logic [3:0] SettleCycles = 4'd8;

  logic [8:0] count;
  logic [8:0] count_next;
  logic [1:0] activity_count;

  assign count_next = count + 9'd1;

  // Edge count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // Activity toggle
  //
  // A toggle on every second edge would change once per logic cycle in lock
  // and could be read as still by a synchronizer that sits on its edge, so
  // it flips on every fourth edge instead.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      activity_count <= '0;
      activity       <= 1'b0;
    end else begin
      activity_count <= activity_count + 2'd1;
      if (activity_count == 2'd3) activity <= !activity;
    end
  end

  // Divider phase
  //
  // The chain counts down, so the phase falls by one for every divide-by-2
  // cycle. At exactly 32 times the reference it falls by 16 a cycle, which
  // reads as no change modulo 8, and the previous phase minus the new one,
  // read as a signed number from -4 to 3, is the cycle's error. A positive
  // sum means the oscillator is fast.

  logic [2:0]         last_phase;
  logic [2:0]         step;
  logic               request_sync;
  logic               request_seen;
  logic               counting;
  logic [3:0]         settle;
  logic [8:0]         remaining;
  logic signed [11:0] total;

  assign step = last_phase - phase;

  tvn_sync u_request_sync (.clk, .rst_n, .d(count_request), .q(request_sync));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_phase   <= '0;
      request_seen <= 1'b0;
      counting     <= 1'b0;
      settle       <= '0;
      remaining    <= '0;
      total        <= '0;
      count_ack    <= 1'b0;
      count_error  <= '0;
    end else begin
      last_phase <= phase;

      // A new request restarts the sum, even one that arrives mid-count.
      if (request_sync != request_seen) begin
        request_seen <= request_sync;
        counting     <= 1'b1;
        settle       <= SettleCycles;
        remaining    <= count_cycles;
        total        <= '0;
      end else if (counting) begin
        if (settle != 4'd0) begin
          settle <= settle - 4'd1;
        end else if (remaining != 9'd0) begin
          remaining <= remaining - 9'd1;
          total     <= total + 12'(signed'(step));
        end else begin
          counting    <= 1'b0;
          count_error <= total;
          count_ack   <= request_seen;
        end
      end
    end
  end

  // Divider drift
  //
  // Each cycle's error is clipped to one either way before it is summed, so
  // the Gray word changes in one bit per edge as the edge count does. A slip
  // of several divide-by-2 cycles in one reference cycle then reads as one,
  // which still shows the lock detector a drift.

  logic [8:0] drift;
  logic [8:0] drift_next;

  assign drift_next = step == 3'd0 ? drift : step[2] ? drift - 9'd1 : drift + 9'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drift      <= '0;
      drift_gray <= '0;
    end else begin
      drift      <= drift_next;
      drift_gray <= drift_next ^ (drift_next >> 1);
    end
  end

endmodule
