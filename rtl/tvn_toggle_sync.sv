// Toggle from another clock domain, turned into a one-cycle pulse for each change

module tvn_toggle_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic pulse
);

  logic level;
  logic seen;

  tvn_sync u_sync (.clk, .rst_n, .d(toggle), .q(level));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) seen <= 1'b0;
    else        seen <= level;
  end

  assign pulse = level ^ seen;

endmodule
