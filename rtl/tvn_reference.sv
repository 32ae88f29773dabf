// Reference-domain counters of the monitors. A binary count of reference
// edges is sent out as Gray code, so the logic clock can sample it at any
// time and read either the old or the new value. A separate toggle flips
// every fourth edge and tells the activity detector that the reference runs.

module tvn_reference (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] gray,
  output logic       activity
);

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

endmodule
