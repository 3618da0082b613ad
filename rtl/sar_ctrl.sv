// SAR sequencer and result register of the thermal sensor, on both edges of its clock.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  output logic       pre_a,
  output logic       run_a,
  output logic       pre_b,
  output logic       run_b,
  output logic       share,
  output logic       dac_rst,
  output logic       off_hi,
  output logic [9:0] sel,
  output logic [9:0] plate_on,  // group's bottom plate held at vss: selected or reset
  output logic       step_on,   // the same for the C_off step
  output logic       cmp_en,
  output logic       cmp_latch,
  output logic [9:0] code,
  output logic       range,
  output logic       done
);

  // A conversion is 102 half-cycles. Even edges (e0, e2, ...) are falling
  // edges of clk, because the reset synchroniser releases on a rising edge,
  // and odd edges are rising ones. The step counter moves on falling edges.
  // Step s spans e2s-4 and e2s-3, two ahead of the cycle number, so that in
  // the bits the half-cycle pair and the bit come straight from its low and
  // high bits and no edge needs an adder to decode.
  localparam logic [5:0] STEP_IDLE   = 6'd0;   // after reset, the next falling edge is e0
  localparam logic [5:0] STEP_FIRST  = 6'd2;   // e0 and e1
  localparam logic [5:0] STEP_BIT9   = 6'd12;  // e20 and e21, before bit 9 h0
  localparam logic [5:0] STEP_LAST   = 6'd52;  // e100 and e101 (bit 0 h6, h7)
  localparam logic [9:0] RANGE_TRIAL = 10'd207;

  logic [5:0] step;
  logic [3:0] group;
  logic [1:0] phase;
  logic       result_edge, start_edge;

  logic       pre_a_next, pre_b_next, share_next, cmp_en_next, off_hi_next, range_next, done_next;
  logic [9:0] sel_next, code_next;
  logic       run_a_next, run_b_next;
  logic       dac_rst_fall, dac_rst_rise, latch_fall, latch_rise;

  // EDGE DECODE
  // A falling edge acts on the step that it ends, and a rising edge on the
  // step that the falling edge before it started.
  assign result_edge = step == STEP_LAST;
  assign start_edge  = result_edge || step == STEP_IDLE;
  assign group       = step[5:2];  // at h0, 12 less the bit
  assign phase       = step[1:0];

  // FALLING-EDGE CONTROLS
  always_comb begin
    pre_a_next   = pre_a;
    pre_b_next   = pre_b;
    share_next   = share;
    cmp_en_next  = cmp_en;
    off_hi_next  = off_hi;
    sel_next     = sel;
    code_next    = code;
    range_next   = range;
    done_next    = done;
    dac_rst_fall = dac_rst;
    latch_fall   = cmp_latch;

    if (start_edge) begin
      pre_a_next   = 1'b1;
      pre_b_next   = 1'b1;
      share_next   = 1'b0;
      cmp_en_next  = 1'b0;
      off_hi_next  = 1'b1;
      sel_next     = RANGE_TRIAL;
      dac_rst_fall = 1'b1;
      latch_fall   = 1'b0;

      // Result edge, shared with the next e0
      if (result_edge) begin
        code_next  = {sel[9:1], q};
        range_next = off_hi;
        done_next  = 1'b1;
      end
    end else if (step < STEP_BIT9) begin
      case (step)
        6'd2:  begin pre_a_next = 1'b0; pre_b_next = 1'b0; end  // e2
        6'd3:  dac_rst_fall = 1'b0;                             // e4
        6'd4:  share_next = 1'b1;                               // e6
        6'd11: cmp_en_next = 1'b1;                              // e20, after core B has stopped
        default: ;
      endcase
    end else begin
      case (phase)
        2'd0: begin
          if (group == 4'd3) begin
            off_hi_next = q;
            sel_next    = '0;
          end
          for (int i = 0; i < 10; i++) begin
            if (group == 4'(12 - i))
              sel_next[i] = 1'b1;
            if (group == 4'(13 - i) && i > 0)
              sel_next[i] = q;
          end
          share_next  = 1'b0;
          cmp_en_next = 1'b0;
          latch_fall  = 1'b0;
          pre_a_next  = 1'b1;
        end
        2'd1: pre_a_next = 1'b0;
        2'd2: dac_rst_fall = 1'b0;
        default: begin
          share_next  = 1'b1;
          cmp_en_next = 1'b1;
        end
      endcase
    end
  end

  // RISING-EDGE CONTROLS
  always_comb begin
    run_a_next   = run_a;
    run_b_next   = run_b;
    dac_rst_rise = dac_rst;
    latch_rise   = cmp_latch;

    if (step > STEP_BIT9 && step <= STEP_LAST) begin
      case (phase)
        2'd1: dac_rst_rise = 1'b1;              // h1
        2'd2: run_a_next = 1'b1;                // h3
        2'd3: run_a_next = 1'b0;                // h5
        default: latch_rise = 1'b1;             // h7
      endcase
    end else begin
      case (step)
        6'd3:  begin run_a_next = 1'b1; run_b_next = 1'b1; end  // e3
        6'd4:  run_a_next = 1'b0;                               // e5, t1
        6'd11: run_b_next = 1'b0;                               // e19, t2 = 8 t1
        6'd12: latch_rise = 1'b1;                               // e21, range comparison
        default: ;
      endcase
    end
  end

  // FALLING-EDGE REGISTERS
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      step                                   <= STEP_IDLE;
      {pre_a, pre_b, share, cmp_en, off_hi}  <= '0;
      sel                                    <= '0;
      {code, range, done}                    <= '0;
    end else begin
      step                                   <= start_edge ? STEP_FIRST : step + 6'd1;
      {pre_a, pre_b, share, cmp_en, off_hi}  <= {pre_a_next, pre_b_next, share_next, cmp_en_next, off_hi_next};
      sel                                    <= sel_next;
      {code, range, done}                    <= {code_next, range_next, done_next};
    end

  // RISING-EDGE REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {run_a, run_b} <= '0;
    else
      {run_a, run_b} <= {run_a_next, run_b_next};

  // DAC PLATES
  // The reset holds every plate as well as dac_top, so each plate switch takes
  // the OR of its select and the reset.
  assign plate_on = sel | {10{dac_rst}};
  assign step_on  = off_hi | dac_rst;

  // BOTH EDGES
  dual_edge_reg #(.IDLE(1'b1)) dac_rst_reg (.clk, .rst_n, .d_rise(dac_rst_rise), .d_fall(dac_rst_fall), .q(dac_rst));
  dual_edge_reg                latch_reg   (.clk, .rst_n, .d_rise(latch_rise),   .d_fall(latch_fall),   .q(cmp_latch));

endmodule

// Register that loads d_rise on rising and d_fall on falling edges, glitch-free.
module dual_edge_reg #(
  parameter logic IDLE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d_rise,
  input  logic d_fall,
  output logic q
);

  // The value is rise XOR fall XOR IDLE. Only one half changes on an edge, so
  // the output has no hazard, and both flops reset to zero, which is also the
  // power-up state of a two-state simulator.
  logic rise_half, fall_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rise_half <= 1'b0;
    else
      rise_half <= d_rise ^ fall_half ^ IDLE;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      fall_half <= 1'b0;
    else
      fall_half <= d_fall ^ rise_half ^ IDLE;

  assign q = rise_half ^ fall_half ^ IDLE;

endmodule
