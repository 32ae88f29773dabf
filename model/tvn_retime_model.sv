`timescale 1ps / 1fs

// Retimer. ref_buf is sampled on each rising div2, and the div2 edge where that sample first
// reads high is the retimed reference edge. On it the divider state is captured as it was
// before the ripple that the same div2 edge starts. A sync request seen on a retimed edge,
// and not seen on the one before, holds the TSPC stages in reset until the next retimed edge.
module tvn_retime_model #(
  parameter real DELAY_PS = 80.0
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic ref_buf,
  input  logic div2,
  input  logic div4,
  input  logic div8,
  input  logic div16,
  input  logic sync_req,
  output logic rst,
  output logic phase2,
  output logic phase1,
  output logic phase0
);

  logic reference = 1'b0;
  logic request   = 1'b0;

  initial begin
    rst = 1'b0;
    {phase2, phase1, phase0} = 3'b000;
  end

  always @(posedge div2) begin
    if (ref_buf && !reference) begin
      {phase2, phase1, phase0} <= #(DELAY_PS) {div16, div8, div4};
      rst <= #(DELAY_PS) (sync_req && !request);
      request = sync_req;
    end
    reference = ref_buf;
  end

endmodule
