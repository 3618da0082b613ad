// SAR sequencer and result register of the thermal sensor, clocked on both clock edges.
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
  output logic       cmp_en,
  output logic       cmp_latch,
  output logic [9:0] code,
  output logic       range,
  output logic       done
);

  localparam logic [6:0] EDGE_IDLE   = 7'd127;  // wraps to e0 on the first edge after reset
  localparam logic [6:0] EDGE_LAST   = 7'd100;  // bit 0 h7
  localparam logic [6:0] EDGE_BIT9   = 7'd21;
  localparam logic [9:0] RANGE_TRIAL = 10'd207;

  logic [6:0] edge_count, edge_next;
  logic [6:0] bit_step;
  logic [3:0] bit_index;
  logic [2:0] bit_phase;
  logic [9:0] result_code;
  logic       pre_a_next, run_a_next, pre_b_next, run_b_next, share_next, dac_rst_next;
  logic       off_hi_next, cmp_en_next, cmp_latch_next, range_next, done_next;
  logic [9:0] sel_next, code_next;

  // EDGE DECODE
  assign edge_next   = (edge_count == EDGE_LAST) ? 7'd0 : edge_count + 7'd1;
  assign bit_step    = edge_next - EDGE_BIT9;
  assign bit_index   = 4'd9 - bit_step[6:3];
  assign bit_phase   = bit_step[2:0];
  assign result_code = {sel[9:1], q};

  // NEXT STATE
  always_comb begin
    pre_a_next     = pre_a;
    run_a_next     = run_a;
    pre_b_next     = pre_b;
    run_b_next     = run_b;
    share_next     = share;
    dac_rst_next   = dac_rst;
    off_hi_next    = off_hi;
    sel_next       = sel;
    cmp_en_next    = cmp_en;
    cmp_latch_next = cmp_latch;
    code_next      = code;
    range_next     = range;
    done_next      = done;

    if (edge_next == 7'd0) begin
      pre_a_next     = 1'b1;
      pre_b_next     = 1'b1;
      run_a_next     = 1'b0;
      run_b_next     = 1'b0;
      share_next     = 1'b0;
      cmp_en_next    = 1'b0;
      cmp_latch_next = 1'b0;
      dac_rst_next   = 1'b1;
      off_hi_next    = 1'b1;
      sel_next       = RANGE_TRIAL;

      // Result edge, shared with the next e0
      if (edge_count == EDGE_LAST) begin
        code_next  = result_code;
        range_next = off_hi;
        done_next  = 1'b1;
      end
    end else if (edge_next < EDGE_BIT9) begin
      case (edge_next)
        7'd2: begin
          pre_a_next = 1'b0;
          pre_b_next = 1'b0;
        end
        7'd3: begin
          run_a_next = 1'b1;
          run_b_next = 1'b1;
        end
        7'd4: dac_rst_next = 1'b0;
        7'd5: run_a_next = 1'b0;
        7'd6: begin
          share_next  = 1'b1;
          cmp_en_next = 1'b1;
        end
        7'd19: run_b_next = 1'b0;
        7'd20: cmp_latch_next = 1'b1;
        default: ;
      endcase
    end else begin
      case (bit_phase)
        3'd0: begin
          if (bit_index == 4'd9) begin
            off_hi_next = q;
            sel_next    = '0;
          end else begin
            sel_next[bit_index + 4'd1] = q;
          end
          sel_next[bit_index] = 1'b1;
          share_next     = 1'b0;
          cmp_en_next    = 1'b0;
          cmp_latch_next = 1'b0;
          pre_a_next     = 1'b1;
        end
        3'd1: dac_rst_next = 1'b1;
        3'd2: pre_a_next = 1'b0;
        3'd3: run_a_next = 1'b1;
        3'd4: dac_rst_next = 1'b0;
        3'd5: run_a_next = 1'b0;
        3'd6: begin
          share_next  = 1'b1;
          cmp_en_next = 1'b1;
        end
        default: cmp_latch_next = 1'b1;
      endcase
    end
  end

  // REGISTERS
  dual_edge_reg #(.WIDTH(7), .IDLE(EDGE_IDLE)) edge_reg (.clk, .rst_n, .d(edge_next), .q(edge_count));

  dual_edge_reg pre_a_reg     (.clk, .rst_n, .d(pre_a_next),     .q(pre_a));
  dual_edge_reg run_a_reg     (.clk, .rst_n, .d(run_a_next),     .q(run_a));
  dual_edge_reg pre_b_reg     (.clk, .rst_n, .d(pre_b_next),     .q(pre_b));
  dual_edge_reg run_b_reg     (.clk, .rst_n, .d(run_b_next),     .q(run_b));
  dual_edge_reg share_reg     (.clk, .rst_n, .d(share_next),     .q(share));
  dual_edge_reg cmp_en_reg    (.clk, .rst_n, .d(cmp_en_next),    .q(cmp_en));
  dual_edge_reg cmp_latch_reg (.clk, .rst_n, .d(cmp_latch_next), .q(cmp_latch));
  dual_edge_reg off_hi_reg    (.clk, .rst_n, .d(off_hi_next),    .q(off_hi));
  dual_edge_reg range_reg     (.clk, .rst_n, .d(range_next),     .q(range));
  dual_edge_reg done_reg      (.clk, .rst_n, .d(done_next),      .q(done));

  dual_edge_reg #(.IDLE(1'b1)) dac_rst_reg (.clk, .rst_n, .d(dac_rst_next), .q(dac_rst));

  dual_edge_reg #(.WIDTH(10)) sel_reg  (.clk, .rst_n, .d(sel_next),  .q(sel));
  dual_edge_reg #(.WIDTH(10)) code_reg (.clk, .rst_n, .d(code_next), .q(code));

endmodule

// Register that loads on both clock edges and switches glitch-free.
module dual_edge_reg #(
  parameter int              WIDTH = 1,
  parameter logic [WIDTH-1:0] IDLE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  // The value is rise XOR fall XOR IDLE. Only one half changes on an edge, so
  // the output has no hazard, and every flop resets to zero, which is also the
  // power-up state of a two-state simulator.
  logic [WIDTH-1:0] rise_half, fall_half;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rise_half <= '0;
    else
      rise_half <= d ^ fall_half ^ IDLE;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      fall_half <= '0;
    else
      fall_half <= d ^ rise_half ^ IDLE;

  assign q = rise_half ^ fall_half ^ IDLE;

endmodule
