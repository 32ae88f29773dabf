// Reset values of the GEARS fields, shared by the register block and the d_cosim wrapper

package tvn_pkg;

  // Each top takes only the constants it needs.
  /* verilator lint_off UNUSEDPARAM */

  localparam logic [8:0] AcquirePeriod     = 9'd8;
  localparam logic [8:0] AcquireDepth      = 9'd2;
  localparam logic [8:0] AcquireBand       = 9'd1;
  localparam logic [1:0] AcquireSkip       = 2'd2;
  // The second injection segment stays off in ACQUIRE: with both segments
  // the gated samples read the tank's recovery from the stronger pulse, and
  // tracking walked five codes past the zero-error code at tt.
  localparam logic       AcquireBoost      = 1'b0;
  localparam logic [8:0] TrackPeriod       = 9'd256;
  localparam logic [8:0] TrackDepth        = 9'd256;
  localparam logic [8:0] TrackBand         = 9'd64;
  localparam logic [1:0] TrackSkip         = 2'd1;
  localparam logic [8:0] SearchCycles      = 9'd64;
  localparam logic [8:0] PresetCycles      = 9'd256;
  localparam logic [7:0] AcquireTimeout    = 8'd8;
  localparam logic [5:0] FinePerCoarse     = 6'd39;
  localparam logic [5:0] TrimFinePerCoarse = 6'd42;

  // One count of a 256-cycle preset is 2 * 125 MHz / 256 = 0.98 MHz, about
  // 1.5 fine codes at a 0.65 MHz fine step, held here in sixteenths. Only
  // the first PRESET move uses it, because the step runs up to 1.09 MHz at
  // ss_hot and PRESET measures its own factor after that move.
  localparam logic [5:0] PresetFactor      = 6'd24;

  // Stored codes
  localparam logic [4:0] StartCoarse       = 5'd16;
  localparam logic [5:0] StartFine         = 6'd32;
  localparam logic [7:0] StartTrim         = 8'd128;

  // Sequencer states
  localparam logic [2:0] Start   = 3'd0;
  localparam logic [2:0] Search  = 3'd1;
  localparam logic [2:0] Preset  = 3'd2;
  localparam logic [2:0] Acquire = 3'd3;
  localparam logic [2:0] Locked  = 3'd4;
  localparam logic [2:0] Fail    = 3'd5;

  // FAILCODE
  localparam logic [1:0] FailNone    = 2'd0;
  localparam logic [1:0] FailTop     = 2'd1;
  localparam logic [1:0] FailBottom  = 2'd2;
  localparam logic [1:0] FailTimeout = 2'd3;

  /* verilator lint_on UNUSEDPARAM */

endpackage
