`timescale 1ps / 1fs

// Turvane analog top level from the block models, with the ports of tvn_ilcm
module tvn_ilcm_model #(
  parameter real F_MID_GHZ         = 3.944,
  parameter real COARSE_STEP_MHZ   = 23.74,
  parameter real FINE_PER_COARSE   = 43.9,
  parameter real UNIT_FF           = 6.85,
  parameter real COARSE_BIT0_UNITS = 2.0,
  parameter real COARSE_BIT1_UNITS = 4.0,
  parameter real COARSE_BIT2_UNITS = 8.0,
  parameter real COARSE_BIT3_UNITS = 16.0,
  parameter real COARSE_BIT4_UNITS = 32.0,
  parameter real FINE_BIT0_UNITS   = 1.0,
  parameter real FINE_BIT1_UNITS   = 2.0,
  parameter real FINE_BIT2_UNITS   = 4.0,
  parameter real FINE_BIT3_UNITS   = 8.0,
  parameter real FINE_BIT4_UNITS   = 16.0,
  parameter real FINE_BIT5_UNITS   = 32.0,
  parameter real PUSHING_MHZ_PER_V = -184.0,
  parameter real CORR_OFFSET       = 0.033092,
  parameter real CORR_SINE         = -0.043331,
  parameter real CORR_COSINE       = -0.035264,
  parameter real PHASE_START       = 0.0,
  parameter real BIAS_START_PS     = 500000.0,
  parameter real BUFFER_PS         = 80.0,
  parameter real PULSE_DELAY_PS    = 360.0,
  parameter real PULSE_WIDTH_PS    = 45.0,
  parameter real TRIM_PS           = 60.0,
  parameter real TRIM_COARSE_PS    = 62.5,
  parameter real TRIM_FINE_PS      = 1.5,
  parameter real DECIDE_PS         = 500.0,
  parameter real DETECTOR_NOISE_PS = 0.0,
  parameter longint unsigned DETECTOR_SEED = 64'd1,
  parameter real DIV2_PS           = 35.0,
  parameter real CONVERTER_PS      = 60.0,
  parameter real TSPC_PS           = 70.0,
  parameter real RETIME_PS         = 80.0,
  parameter real OUTBUF_PS         = 40.0
) (
  input  real  vdd,
  input  real  vss,
  input  logic ref_in,
  output logic clk_out,
  output logic clk_log,
  output logic ref_buf,
  output logic early,
  output logic phase2,
  output logic phase1,
  output logic phase0,
  input  logic coarse4,
  input  logic coarse3,
  input  logic coarse2,
  input  logic coarse1,
  input  logic coarse0,
  input  logic fine5,
  input  logic fine4,
  input  logic fine3,
  input  logic fine2,
  input  logic fine1,
  input  logic fine0,
  input  logic trim7,
  input  logic trim6,
  input  logic trim5,
  input  logic trim4,
  input  logic trim3,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,
  input  logic inj_en,
  input  logic sync_req
);

  // One coarse code (two units at t10) moves the frequency by COARSE_STEP_MHZ at the mid
  // codes, and FINE_PER_COARSE fine codes (one unit at t2 each) make one coarse code. The mid
  // codes (coarse 16 and fine 32) each have their top bit alone set.
  localparam real TankFf   = F_MID_GHZ * 1.0e3 * UNIT_FF / COARSE_STEP_MHZ;
  localparam real T2Weight = 2.0 / FINE_PER_COARSE;
  localparam real MidT10Ff = UNIT_FF * COARSE_BIT4_UNITS;
  localparam real MidT2Ff  = UNIT_FF * FINE_BIT5_UNITS;

  real  vbn_core;
  real  vbn_cml;
  /* verilator lint_off UNUSEDSIGNAL */
  real  vbp;
  /* verilator lint_on UNUSEDSIGNAL */
  real  cap_t10;
  real  cap_t2;
  real  line_frequency;
  real  core_frequency;
  real  tank_phase;
  real  div2_p;
  real  div2_n;
  logic inj_pulse;
  logic samp_clk;
  logic div2;
  logic div4;
  logic div8;
  logic div16;
  logic div32;
  logic rst;

  // bias
  tvn_bias_model #(.START_PS(BIAS_START_PS)) xbias (vdd, vss, vbn_core, vbn_cml, vbp);

  // reference path
  tvn_refbuf_model #(
    .BUFFER_PS     (BUFFER_PS),
    .PULSE_DELAY_PS(PULSE_DELAY_PS),
    .PULSE_WIDTH_PS(PULSE_WIDTH_PS)
  ) xrefbuf (vdd, vss, ref_in, inj_en, inj_pulse, ref_buf);

  tvn_samptrim_model #(
    .INTRINSIC_PS(TRIM_PS),
    .COARSE_PS   (TRIM_COARSE_PS),
    .FINE_PS     (TRIM_FINE_PS)
  ) xsamptrim (
    vdd, vss, ref_buf, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, samp_clk
  );

  // resonator
  tvn_bank_coarse_model #(
    .UNIT_FF   (UNIT_FF),
    .BIT0_UNITS(COARSE_BIT0_UNITS),
    .BIT1_UNITS(COARSE_BIT1_UNITS),
    .BIT2_UNITS(COARSE_BIT2_UNITS),
    .BIT3_UNITS(COARSE_BIT3_UNITS),
    .BIT4_UNITS(COARSE_BIT4_UNITS)
  ) xcoarse (
    cap_t10, 0.0, coarse4, coarse3, coarse2, coarse1, coarse0, vdd, vss
  );
  tvn_bank_fine_model #(
    .UNIT_FF   (UNIT_FF),
    .BIT0_UNITS(FINE_BIT0_UNITS),
    .BIT1_UNITS(FINE_BIT1_UNITS),
    .BIT2_UNITS(FINE_BIT2_UNITS),
    .BIT3_UNITS(FINE_BIT3_UNITS),
    .BIT4_UNITS(FINE_BIT4_UNITS),
    .BIT5_UNITS(FINE_BIT5_UNITS)
  ) xfine (
    cap_t2, 0.0, fine5, fine4, fine3, fine2, fine1, fine0, vdd, vss
  );
  tvn_line_model #(
    .F_MID_GHZ(F_MID_GHZ),
    .C_T10_MID(MidT10Ff),
    .C_T2_MID (MidT2Ff),
    .C_TANK_FF(TankFf),
    .T2_WEIGHT(T2Weight)
  ) xline (line_frequency, cap_t10, 0.0, cap_t2);
  tvn_core_model #(.PUSHING_MHZ_PER_V(PUSHING_MHZ_PER_V)) xcore (
    core_frequency, line_frequency, vdd, vss, vbn_core
  );
  tvn_inj_model #(
    .CORR_OFFSET(CORR_OFFSET),
    .CORR_SINE  (CORR_SINE),
    .CORR_COSINE(CORR_COSINE),
    .PHASE_START(PHASE_START)
  ) xinj (tank_phase, core_frequency, inj_pulse, vss);

  // dividers
  tvn_div2cml_model #(.DELAY_PS(DIV2_PS), .CONVERTER_PS(CONVERTER_PS)) xdiv2 (
    0.0, tank_phase, div2_p, div2_n, div2, vdd, vss, vbn_cml
  );
  tvn_tspc2_model #(.DELAY_PS(TSPC_PS)) xdiv4  (vdd, vss, div2, rst, div4);
  tvn_tspc2_model #(.DELAY_PS(TSPC_PS)) xdiv8  (vdd, vss, div4, rst, div8);
  tvn_tspc2_model #(.DELAY_PS(TSPC_PS)) xdiv16 (vdd, vss, div8, rst, div16);
  tvn_tspc2_model #(.DELAY_PS(TSPC_PS)) xdiv32 (vdd, vss, div16, rst, div32);
  tvn_tspc2_model #(.DELAY_PS(TSPC_PS)) xdiv64 (vdd, vss, div32, rst, clk_log);
  tvn_retime_model #(.DELAY_PS(RETIME_PS)) xretime (
    vdd, vss, ref_buf, div2, div4, div8, div16, sync_req, rst, phase2, phase1, phase0
  );

  // detector and output
  tvn_bbpd_model #(.DECIDE_PS(DECIDE_PS), .NOISE_PS(DETECTOR_NOISE_PS), .SEED(DETECTOR_SEED)) xbbpd (div2_p, div2_n, samp_clk, early, vdd, vss);
  tvn_outbuf_model #(.DELAY_PS(OUTBUF_PS)) xoutbuf (0.0, tank_phase, clk_out, vdd, vss);

endmodule
