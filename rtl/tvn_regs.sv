// SPI register block on clk_log. SCK, CSN and MOSI are oversampled through
// two-flop synchronizers, so SCK may run at up to one eighth of clk_log in
// mode 0. A frame is a command byte (read bit, then a 7-bit address) and
// 32 data bits, all MSB first, and MISO shifts the addressed register out
// during the data bits of every frame.

module tvn_regs
  import tvn_pkg::AcquirePeriod, tvn_pkg::AcquireDepth, tvn_pkg::AcquireBand, tvn_pkg::AcquireSkip, tvn_pkg::AcquireBoost,
         tvn_pkg::TrackPeriod, tvn_pkg::TrackSkip,
         tvn_pkg::TrackDepth, tvn_pkg::TrackBand, tvn_pkg::SearchCycles, tvn_pkg::PresetCycles,
         tvn_pkg::AcquireTimeout, tvn_pkg::FinePerCoarse, tvn_pkg::TrimFinePerCoarse,
         tvn_pkg::PresetFactor, tvn_pkg::StartCoarse, tvn_pkg::StartFine, tvn_pkg::StartTrim;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       spi_sclk,
  input  logic       spi_csn,
  input  logic       spi_mosi,
  output logic       spi_miso,

  // CTRL
  output logic       enable,
  output logic       start,
  output logic       warm_start,
  output logic       manual,
  output logic       inject_off,
  output logic       freeze,

  // CODES as written
  output logic [4:0] stored_coarse,
  output logic [5:0] stored_fine,
  output logic [7:0] stored_trim,

  // GEARS
  output logic [8:0] acquire_period,
  output logic [8:0] acquire_depth,
  output logic [8:0] acquire_band,
  output logic [1:0] acquire_skip,
  output logic       acquire_boost,
  output logic [8:0] track_period,
  output logic [8:0] track_depth,
  output logic [8:0] track_band,
  output logic [1:0] track_skip,
  output logic [8:0] search_cycles,
  output logic [8:0] preset_cycles,
  output logic [7:0] acquire_timeout,
  output logic [5:0] fine_per_coarse,
  output logic [5:0] trim_fine_per_coarse,
  output logic [5:0] preset_factor,

  // Read-only fields
  input  logic [2:0] state,
  input  logic       lock,
  input  logic       fail,
  input  logic       harmonic_low,
  input  logic       harmonic_high,
  input  logic       ref_lost,
  input  logic [4:0] coarse,
  input  logic [5:0] fine,
  input  logic [7:0] trim,
  input  logic [8:0] window_latest,
  input  logic [8:0] window_previous,
  input  logic [1:0] failcode
);

  // Address map
  localparam logic [6:0] CtrlAddress     = 7'h00;
  localparam logic [6:0] StatusAddress   = 7'h01;
  localparam logic [6:0] CodesAddress    = 7'h02;
  localparam logic [6:0] CountAddress    = 7'h03;
  localparam logic [6:0] FailcodeAddress = 7'h04;
  localparam logic [6:0] Gears0Address   = 7'h05;
  localparam logic [6:0] Gears1Address   = 7'h06;
  localparam logic [6:0] Gears2Address   = 7'h07;
  localparam logic [6:0] Gears3Address   = 7'h08;

  // Pin synchronizers

  logic [2:0] pins_meta;
  logic       sclk_sync;
  logic       csn_sync;
  logic       mosi_sync;
  logic       sclk_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pins_meta <= 3'b010;
      sclk_sync <= 1'b0;
      csn_sync  <= 1'b1;
      mosi_sync <= 1'b0;
      sclk_last <= 1'b0;
    end else begin
      pins_meta <= {spi_sclk, spi_csn, spi_mosi};
      sclk_sync <= pins_meta[2];
      csn_sync  <= pins_meta[1];
      mosi_sync <= pins_meta[0];
      sclk_last <= sclk_sync;
    end
  end

  logic sclk_rise;
  logic sclk_fall;

  assign sclk_rise = sclk_sync && !sclk_last;
  assign sclk_fall = !sclk_sync && sclk_last;

  // Read mux

  function automatic logic [31:0] register_value(input logic [6:0] address);
    case (address)
      CtrlAddress:     return {26'd0, freeze, inject_off, manual, warm_start, 1'b0, enable};
      StatusAddress:   return {24'd0, ref_lost, harmonic_high, harmonic_low, fail, lock, state};
      CodesAddress:    return {8'd0, trim, 2'd0, fine, 3'd0, coarse};
      CountAddress:    return {7'd0, window_previous, 7'd0, window_latest};
      FailcodeAddress: return {30'd0, failcode};
      Gears0Address:   return {2'd0, acquire_boost, acquire_skip, acquire_band, acquire_depth, acquire_period};
      Gears1Address:   return {3'd0, track_skip, track_band, track_depth, track_period};
      Gears2Address:   return {6'd0, acquire_timeout, preset_cycles, search_cycles};
      Gears3Address:   return {10'd0, preset_factor, 2'd0, trim_fine_per_coarse, 2'd0, fine_per_coarse};
      default:         return '0;
    endcase
  endfunction

  // Frame

  logic [5:0]  bit_count;
  logic [7:0]  command;
  logic [30:0] data;
  logic [31:0] read_data;
  logic [7:0]  command_next;
  // No register has a field in the top data bit.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] data_next;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        write;

  assign command_next = {command[6:0], mosi_sync};
  assign data_next    = {data, mosi_sync};
  assign write        = sclk_rise && bit_count == 6'd39 && !command[7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_count <= '0;
      command   <= '0;
      data      <= '0;
      read_data <= '0;
      spi_miso  <= 1'b0;
    end else if (csn_sync) begin
      bit_count <= '0;
      spi_miso  <= 1'b0;
    end else begin
      if (sclk_rise) begin
        if (bit_count != 6'd40) bit_count <= bit_count + 6'd1;
        if (bit_count < 6'd8) command <= command_next;
        else                  data    <= data_next[30:0];
        if (bit_count == 6'd7) read_data <= register_value(command_next[6:0]);
      end

      // Each data bit leaves on the falling edge before the master samples it.
      if (sclk_fall && bit_count >= 6'd8 && bit_count < 6'd40) begin
        spi_miso  <= read_data[31];
        read_data <= {read_data[30:0], 1'b0};
      end
    end
  end

  // Registers

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable               <= 1'b0;
      start                <= 1'b0;
      warm_start           <= 1'b0;
      manual               <= 1'b0;
      inject_off           <= 1'b0;
      freeze               <= 1'b0;
      stored_coarse        <= StartCoarse;
      stored_fine          <= StartFine;
      stored_trim          <= StartTrim;
      acquire_period       <= AcquirePeriod;
      acquire_depth        <= AcquireDepth;
      acquire_band         <= AcquireBand;
      acquire_skip         <= AcquireSkip;
      acquire_boost        <= AcquireBoost;
      track_period         <= TrackPeriod;
      track_depth          <= TrackDepth;
      track_band           <= TrackBand;
      track_skip           <= TrackSkip;
      search_cycles        <= SearchCycles;
      preset_cycles        <= PresetCycles;
      acquire_timeout      <= AcquireTimeout;
      fine_per_coarse      <= FinePerCoarse;
      trim_fine_per_coarse <= TrimFinePerCoarse;
      preset_factor        <= PresetFactor;
    end else begin
      start <= 1'b0;
      if (write) begin
        case (command[6:0])
          CtrlAddress: begin
            enable     <= data_next[0];
            start      <= data_next[1];
            warm_start <= data_next[2];
            manual     <= data_next[3];
            inject_off <= data_next[4];
            freeze     <= data_next[5];
          end
          CodesAddress: begin
            stored_coarse <= data_next[4:0];
            stored_fine   <= data_next[13:8];
            stored_trim   <= data_next[23:16];
          end
          Gears0Address: begin
            acquire_period <= data_next[8:0];
            acquire_depth  <= data_next[17:9];
            acquire_band   <= data_next[26:18];
            acquire_skip   <= data_next[28:27];
            acquire_boost  <= data_next[29];
          end
          Gears1Address: begin
            track_period <= data_next[8:0];
            track_depth  <= data_next[17:9];
            track_band   <= data_next[26:18];
            track_skip   <= data_next[28:27];
          end
          Gears2Address: begin
            search_cycles   <= data_next[8:0];
            preset_cycles   <= data_next[17:9];
            acquire_timeout <= data_next[25:18];
          end
          Gears3Address: begin
            fine_per_coarse      <= data_next[5:0];
            trim_fine_per_coarse <= data_next[13:8];
            preset_factor        <= data_next[21:16];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
