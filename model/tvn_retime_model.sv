`timescale 1ps / 1fs

// Retimer. ref_buf is sampled on each rising div2, and the div2 edge where that sample first
// reads high is the retimed reference edge. On it the divider state is captured as it was
// before the ripple that the same div2 edge starts. A sync request seen on a retimed edge,
// and not seen on the one before, holds the TSPC stages in reset until the next retimed edge.
// The divider state is kept here as the chain's count, which the circuit's hold latches give
// the capture. Read from div4 to div16 at the edge, it came mid-ripple once three TSPC delays
// outlast a div2 cycle, as the measured ones do at ss_hot.
module tvn_retime_model #(
  parameter real DELAY_PS = 80.0
) (
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic ref_buf,
  input  logic div2,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic div4,
  input  logic div8,
  input  logic div16,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic sync_req,
  output logic rst,
  output logic phase2,
  output logic phase1,
  output logic phase0
);

  logic       reference = 1'b0;
  logic       request   = 1'b0;
  logic [2:0] count     = 3'b000;

  initial begin
    rst = 1'b0;
    {phase2, phase1, phase0} = 3'b000;
  end

  // The chain counts down from 000 on each rising div2 and is held at 000 by rst.
  always @(posedge div2) begin
    if (ref_buf && !reference) begin
      {phase2, phase1, phase0} <= #(DELAY_PS) count;
      rst <= #(DELAY_PS) (sync_req && !request);
      request = sync_req;
    end
    reference = ref_buf;
    count     = rst ? 3'b000 : count - 3'd1;
  end

endmodule
