// Reset test: no output bit of the logic may be unknown once reset is asserted

`timescale 1ps / 1ps

module tvn_logic_reset_tb;

  logic       clk_log = 1'b0;
  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic       early   = 1'b0;
  logic [2:0] phase   = 3'd0;
  logic       warm_start  = 1'b0;
  logic [4:0] warm_coarse = 5'd9;
  logic [5:0] warm_fine   = 6'd50;
  logic [7:0] warm_trim   = 8'h81;
  logic [4:0] coarse;
  logic [5:0] fine;
  logic [7:0] trim;
  logic       inj_en;
  logic       sync_req;
  logic [2:0] state;

  tvn_logic dut (.*);

  bit running = 1'b1;
  bit checking = 1'b0;
  int unknown = 0;

  initial while (running) #4000 ref_clk = !ref_clk;

  initial begin
    #1300;
    while (running) #8100 clk_log = !clk_log;
  end

  // Detector stand-in that toggles with the reference
  always @(posedge ref_clk) early <= #2000 !early;

  // Count every unknown output bit at every edge of either clock
  always @(ref_clk or clk_log) begin
    if (checking) begin
      unknown += $countbits({coarse, fine, trim, inj_en, sync_req, state}, 'x, 'z);
    end
  end

  initial begin
    // Cold, then warm, each from an asynchronous reset between clock edges
    for (int run = 0; run < 2; run++) begin
      warm_start = run == 1;
      #21700 rst_n = 1'b0;
      #1 checking = 1'b1;
      #30000 rst_n = 1'b1;
      #2000000;
    end
    running = 1'b0;
    $display("reset_unknown = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish(0);
  end

endmodule
