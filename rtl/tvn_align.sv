// Reference-domain part of the tracking logic. Every reference edge captures
// the detector, runs the pulse gate and moves the sample trim towards a
// divided edge, acting on every second decision because a trim change needs
// two cycles to show in a decision. The decision that follows each removed
// pulse is not used for alignment. It is compared with the decision of the
// sample just before it, taken at the same trim, and where the two differ the
// drift crossed the sample point and is sent on as a fast or slow toggle.
// The lock detector gets a toggle for every push into a trim end and for
// every 64 detector samples of one value.

module tvn_align #(
  parameter int unsigned PeriodWidth = 9
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic                   track_gear,
  input  logic                   inject_on,
  input  logic                   inject_off,
  input  logic [7:0]             trim_start,
  input  logic                   early,
  input  logic [PeriodWidth-1:0] acquire_period,
  input  logic [PeriodWidth-1:0] track_period,
  input  logic [1:0]             acquire_skip,
  input  logic [1:0]             track_skip,
  input  logic [5:0]             fine_per_coarse,
  output logic [7:0]             trim,
  output logic                   inj_en,
  output logic                   fast_toggle,
  output logic                   slow_toggle,
  output logic                   end_toggle,
  output logic                   hold_toggle,
  output logic                   at_end
);

  localparam logic [1:0] StepFast = 2'd2;

  logic                   enable_q;
  logic [PeriodWidth-1:0] gate_count;
  logic [4:0]             gate_pipe;
  logic                   polarity;
  logic [1:0]             step_shift;
  logic                   last_early;
  logic                   started;
  logic                   moved;
  logic                   reference_early;
  logic                   gate_parity;
  logic                   disturbed;

  // Pulse gate

  logic [PeriodWidth-1:0] period;
  logic [1:0]             skip;
  logic                   gate_now;
  logic                   gate_first;

  // The counter is as wide as the period, because a narrower one wraps
  // before it reaches a long period and then no pulse is ever removed.
  // The last skip counts of each period remove a pulse each.
  assign period     = track_gear ? track_period : acquire_period;
  assign skip       = track_gear ? track_skip : acquire_skip;
  assign gate_now   = enable && (gate_count >= period - PeriodWidth'(skip));
  assign gate_first = enable && (gate_count == period - PeriodWidth'(skip));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q   <= 1'b0;
      gate_count <= '0;
      gate_pipe  <= '0;
      inj_en     <= 1'b0;
    end else begin
      enable_q   <= enable;
      gate_count <= (enable && gate_count < period - PeriodWidth'(1)) ? gate_count + PeriodWidth'(1) : '0;
      gate_pipe  <= {gate_pipe[3:0], gate_first};
      inj_en     <= !inject_off && ((enable && !gate_now) || inject_on);
    end
  end

  // Next trim position

  typedef struct packed {
    logic [7:0] trim;
    logic       flip;
    logic [1:0] shift;
  } trim_move;

  // A decision that pushes into an end means the edge of this polarity lies
  // beyond it, so the polarity flips and we step away with big steps. Only
  // the push flips it, so an edge just inside an end keeps its polarity.
  // Steps shrink from 16 to 4 to 1 fine codes at each reversal. A fine
  // overflow moves the coarse code by one and the fine code back by the fine
  // codes in a coarse step (fine_per_coarse, measured on the trim), and stops
  // at the end of the fine range if that value would take it past.
  function automatic logic [7:0] stepped(input logic [7:0] position,
                                         input logic       down,
                                         input logic [6:0] step,
                                         input logic [5:0] coarse_step);
    logic [6:0] sum;
    logic [6:0] difference;
    logic [6:0] carried;
    logic [6:0] borrowed;
    logic [1:0] coarse_bits;
    logic [5:0] fine_bits;

    coarse_bits = position[7:6];
    fine_bits   = position[5:0];
    sum         = {1'b0, fine_bits} + step;
    difference  = {1'b0, fine_bits} - step;
    carried     = sum - {1'b0, coarse_step};
    borrowed    = difference + {1'b0, coarse_step};

    if (!down) begin
      if (sum <= 7'd63) begin
        fine_bits = sum[5:0];
      end else if (coarse_bits == 2'd3) begin
        fine_bits = 6'd63;
      end else begin
        coarse_bits = coarse_bits + 2'd1;
        fine_bits   = carried[6] ? 6'd63 : carried[5:0];
      end
    end else begin
      if (!difference[6]) begin
        fine_bits = difference[5:0];
      end else if (coarse_bits == 2'd0) begin
        fine_bits = 6'd0;
      end else begin
        coarse_bits = coarse_bits - 2'd1;
        fine_bits   = borrowed[6] ? 6'd0 : borrowed[5:0];
      end
    end

    stepped = {coarse_bits, fine_bits};
  endfunction

  // Every step size is taken both ways in parallel with the decision logic,
  // which then only selects one, because the chain in series missed the
  // reference cycle at the slow corner.
  logic [3:0][7:0] trim_up;
  logic [3:0][7:0] trim_down;

  always_comb begin
    for (int size = 0; size < 4; size++) begin
      trim_up[size]   = stepped(trim, 1'b0, 7'd1 << (2 * size), fine_per_coarse);
      trim_down[size] = stepped(trim, 1'b1, 7'd1 << (2 * size), fine_per_coarse);
    end
  end

  function automatic trim_move next_move(input logic            decision,
                                         input logic [7:0]      position,
                                         input logic            sign,
                                         input logic [1:0]      current_shift,
                                         input logic            after_step,
                                         input logic            last_decision,
                                         input logic [3:0][7:0] moved_up,
                                         input logic [3:0][7:0] moved_down);
    logic       decrease;
    logic       into_end;
    logic       down;
    logic [1:0] shift;
    trim_move   result;

    decrease = decision ^ sign;
    into_end = decrease ? position == 8'h00 : position == 8'hff;
    down     = decrease ^ into_end;

    if (into_end) begin
      shift = StepFast;
    end else if (after_step && decision != last_decision && current_shift != 2'd0) begin
      shift = current_shift - 2'd1;
    end else begin
      shift = current_shift;
    end

    result.trim  = down ? moved_down[shift] : moved_up[shift];
    result.flip  = into_end;
    result.shift = shift;
    next_move    = result;
  endfunction

  // Both outcomes are computed a cycle ahead and registered, and early only
  // selects one, because the detector decides late in the reference cycle.
  // Every move is followed by a cycle without one, so the registered outcomes
  // always come from the state that the next move starts from.
  trim_move move_if_low;
  trim_move move_if_high;
  trim_move move;
  logic     gated;
  logic     act;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      move_if_low  <= '0;
      move_if_high <= '0;
    end else begin
      move_if_low  <= next_move(1'b0, trim, polarity, step_shift, started, last_early, trim_up, trim_down);
      move_if_high <= next_move(1'b1, trim, polarity, step_shift, started, last_early, trim_up, trim_down);
    end
  end

  assign move = early ? move_if_high : move_if_low;

  // The first gate_now removes the pulse of the next edge and the following
  // skip-1 ones the pulses after it, so the sample of the edge after the last
  // removed pulse has drifted for skip+1 cycles, and its decision arrives
  // skip+2 edges after the first gate_now. The trim holds still over the skip
  // edges after it, so that sample and the normal one before the first removed
  // pulse are taken at the same trim.
  logic hold;
  logic parity_edge;

  always_comb begin
    hold        = 1'b0;
    gated       = 1'b0;
    parity_edge = 1'b0;
    for (int index = 0; index < 5; index++) begin
      if (index < int'(skip))      hold        = hold | gate_pipe[index];
      if (index == int'(skip))     parity_edge = gate_pipe[index];
      if (index == int'(skip) + 1) gated       = gate_pipe[index];
    end
  end

  // While the alignment still takes big steps its gated decisions are
  // dropped, so the trim need not hold for them and the search keeps its pace.
  assign act = enable && enable_q && !moved
               && (step_shift != 2'd0 || (!gated && !hold && !(parity_edge && gate_parity)));

  // Alignment loop

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim       <= '0;
      polarity   <= 1'b0;
      step_shift <= StepFast;
      last_early <= 1'b0;
      started    <= 1'b0;
      moved      <= 1'b0;
    end else if (enable && !enable_q) begin
      trim       <= trim_start;
      polarity   <= 1'b0;
      step_shift <= StepFast;
      started    <= 1'b0;
      moved      <= 1'b1;
    end else begin
      // Every action moves the trim, so the next decision is skipped.
      moved <= act;
      if (act) begin
        trim       <= move.trim;
        step_shift <= move.shift;
        polarity   <= polarity ^ move.flip;
        started    <= !move.flip;
        last_early <= early;
      end
    end
  end

  // Trim ends and detector holds

  logic       last_sample;
  logic [6:0] run_length;
  logic [6:0] run_next;

  assign run_next = (early == last_sample) ? run_length + 7'd1 : 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      end_toggle  <= 1'b0;
      hold_toggle <= 1'b0;
      at_end      <= 1'b0;
      last_sample <= 1'b0;
      run_length  <= '0;
    end else begin
      at_end      <= trim == 8'h00 || trim == 8'hff;
      last_sample <= early;
      if (act && move.flip) end_toggle <= !end_toggle;
      if (!(enable && enable_q)) begin
        run_length <= '0;
      end else if (run_next == 7'd64) begin
        run_length  <= '0;
        hold_toggle <= !hold_toggle;
      end else begin
        run_length <= run_next;
      end
    end
  end

  // Gated decisions

  // Gated samples only mean something once the trim dithers on an edge, so
  // they are dropped while the alignment still takes big steps. Comparing
  // with the sample before removes the bias of the dither, whose phase is
  // locked to the gate period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_early <= 1'b0;
      disturbed       <= 1'b0;
      gate_parity     <= 1'b0;
      fast_toggle     <= 1'b0;
      slow_toggle     <= 1'b0;
    end else begin
      if (gate_first)       disturbed <= 1'b0;
      else if (hold && act) disturbed <= 1'b1;
      if (gate_pipe[1]) reference_early <= early;
      if (gated) gate_parity <= !gate_parity;
      if (enable && enable_q && gated && !disturbed && step_shift == 2'd0 && early != reference_early) begin
        if (early ^ polarity) fast_toggle <= !fast_toggle;
        else                  slow_toggle <= !slow_toggle;
      end
    end
  end

endmodule
