// Reset test: no output bit of the logic may be unknown once reset is asserted

`timescale 1ps / 1ps

module tvn_logic_reset_tb;

  logic       clk_log  = 1'b0;
  logic       ref_clk  = 1'b0;
  logic       rst_n    = 1'b1;
  logic       early    = 1'b0;
  logic [2:0] phase    = 3'd0;
  logic       spi_sclk = 1'b0;
  logic       spi_csn  = 1'b1;
  logic       spi_mosi = 1'b0;
  logic       spi_miso;
  logic [4:0] coarse;
  logic [5:0] fine;
  logic [7:0] trim;
  logic       inj_en;
  logic       inj_boost;
  logic       sync_req;
  logic       lock;
  logic       fail;

  tvn_logic dut (.*);

  bit running = 1'b1;
  bit checking = 1'b0;
  int unknown = 0;

  initial while (running) #4000 ref_clk = !ref_clk;

  initial begin
    #1300;
    while (running) #8100 clk_log = !clk_log;
  end

  // Detector stand-in that toggles with the reference, and a divider phase
  // that moves by 16 divide-by-2 cycles and one more every fourth cycle
  always @(posedge ref_clk) early <= #2000 !early;
  always @(posedge ref_clk) phase <= #500 phase - 3'(($time / 8000) % 4 == 0);

  // Count every unknown output bit at every edge of either clock
  always @(ref_clk or clk_log) begin
    if (checking) begin
      unknown += $countbits({coarse, fine, trim, inj_en, inj_boost, sync_req, lock, fail, spi_miso}, 'x, 'z);
    end
  end

  // One SPI write, MSB first, with SCK at a tenth of clk_log
  task automatic spi_write(input logic [6:0] address, input logic [31:0] data);
    logic [39:0] frame;
    frame   = {1'b0, address, data};
    spi_csn = 1'b0;
    #81000;
    for (int i = 39; i >= 0; i--) begin
      spi_mosi = frame[i];
      #81000 spi_sclk = 1'b1;
      #81000 spi_sclk = 1'b0;
    end
    #81000 spi_csn = 1'b1;
  endtask

  initial begin
    // Cold, then warm from written codes, each from an asynchronous reset
    // between clock edges
    for (int run = 0; run < 2; run++) begin
      #21700 rst_n = 1'b0;
      #1 checking = 1'b1;
      #30000 rst_n = 1'b1;
      if (run == 1) spi_write(7'h02, {8'd0, 8'h81, 2'd0, 6'd50, 3'd0, 5'd9});
      spi_write(7'h00, run == 0 ? 32'h1 : 32'h5);
      #4000000;
    end
    running = 1'b0;
    $display("reset_unknown = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish(0);
  end

endmodule
