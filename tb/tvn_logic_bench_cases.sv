// Cases of the logic bench

package tvn_logic_bench_cases;

  localparam int Cold1225     = 0;
  localparam int Cold125      = 1;
  localparam int Cold1275     = 2;
  localparam int Range140     = 3;
  localparam int Range110     = 4;
  localparam int Error09      = 5;
  localparam int Error15      = 6;
  localparam int Harmonic31   = 7;
  localparam int Harmonic33   = 8;
  localparam int Loss4        = 9;
  localparam int Loss40       = 10;
  localparam int Loss62       = 11;
  localparam int Pushed       = 12;
  localparam int TrimLow      = 13;
  localparam int TrimHigh     = 14;
  localparam int TrimBoundary = 15;
  localparam int LongPeriod   = 16;
  localparam int OffsetMinus2 = 17;
  localparam int OffsetMinus1 = 18;
  localparam int Offset0      = 19;
  localparam int OffsetPlus1  = 20;
  localparam int OffsetPlus2  = 21;
  localparam int OffsetPeriodMinus2 = 22;
  localparam int Warming      = 27;
  localparam int WarmingPeriod9 = 28;
  localparam int Cases        = 29;

  function automatic string case_name(input int index);
    case (index)
      Cold1225:     return "cold_start_122.5MHz";
      Cold125:      return "cold_start_125MHz";
      Cold1275:     return "cold_start_127.5MHz";
      Range140:     return "out_of_range_140MHz";
      Range110:     return "out_of_range_110MHz";
      Error09:      return "free_error_0.9_lock_range";
      Error15:      return "free_error_1.5_lock_range";
      Harmonic31:   return "harmonic_31";
      Harmonic33:   return "harmonic_33";
      Loss4:        return "ref_lost_window_cycle_4";
      Loss40:       return "ref_lost_window_cycle_40";
      Loss62:       return "ref_lost_window_cycle_62";
      Pushed:       return "pushed_out_of_lock";
      TrimLow:      return "edge_at_trim_0";
      TrimHigh:     return "edge_at_trim_255";
      TrimBoundary: return "edge_at_coarse_trim_boundary";
      LongPeriod:   return "gear_period_511";
      OffsetMinus2: return "offset_minus_2";
      OffsetMinus1: return "offset_minus_1";
      Offset0:      return "offset_0";
      OffsetPlus1:  return "offset_plus_1";
      OffsetPlus2:  return "offset_plus_2";
      22:           return "offset_minus_2_period_9";
      23:           return "offset_minus_1_period_9";
      24:           return "offset_0_period_9";
      25:           return "offset_plus_1_period_9";
      26:           return "offset_plus_2_period_9";
      Warming:      return "sample_path_warming";
      WarmingPeriod9: return "sample_path_warming_period_9";
      default:      return "unknown";
    endcase
  endfunction

  // Model copies by the change to the sample path's fixed delay (the model's TRIM_PS). The loop
  // locks its divided edges 247.5 ps after ref_in, and the trim adds 0 to 282 ps to ref_in +
  // 80 ps + that delay, so these changes put the edge 1 ps above trim 0, 1 ps below trim 255,
  // and 0.5 ps below the start of coarse trim 2.
  localparam int Variants = 4;

  function automatic real variant_delay_ps(input int copy);
    case (copy)
      1:       return 106.5;
      2:       return 76.5;
      3:       return -17.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic int variant_of(input int index);
    case (index)
      TrimLow:      return 1;
      TrimHigh:     return 2;
      TrimBoundary: return 3;
      default:      return 0;
    endcase
  endfunction

endpackage
