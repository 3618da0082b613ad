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
  // and odd edges are rising ones. The cycle counter moves on falling edges,
  // so cycle c spans e2c and e2c+1.
  localparam logic [5:0] CYCLE_IDLE  = 6'd63;  // wraps to cycle 0 on the first falling edge
  localparam logic [5:0] CYCLE_LAST  = 6'd50;  // e100 and e101 (bit 0 h6, h7)
  localparam logic [5:0] CYCLE_BIT9  = 6'd11;  // e22, bit 9 h0
  localparam logic [9:0] RANGE_TRIAL = 10'd207;

  logic [5:0] cycle, cycle_next;
  logic [5:0] fall_step, rise_step;
  logic [3:0] bit_index;
  logic [1:0] fall_phase, rise_phase;
  logic       in_bits_fall, in_bits_rise, counting;

  logic       pre_a_next, pre_b_next, share_next, cmp_en_next, off_hi_next, range_next, done_next;
  logic [9:0] sel_next, code_next;
  logic       run_a_next, run_b_next;
  logic       dac_rst_fall, dac_rst_rise, latch_fall, latch_rise;

  // EDGE DECODE
  // Falling edges look at the cycle they start, rising edges at the cycle
  // that the falling edge before them started.
  assign cycle_next   = (cycle == CYCLE_LAST || cycle == CYCLE_IDLE) ? 6'd0 : cycle + 6'd1;
  assign in_bits_fall = cycle_next >= CYCLE_BIT9;
  assign fall_step    = cycle_next - CYCLE_BIT9;
  assign fall_phase   = fall_step[1:0];      // h0, h2, h4, h6
  assign bit_index    = 4'd9 - 4'(fall_step[5:2]);

  assign counting     = cycle <= CYCLE_LAST;
  assign in_bits_rise = counting && cycle >= CYCLE_BIT9;
  assign rise_step    = cycle - CYCLE_BIT9;
  assign rise_phase   = rise_step[1:0];      // h1, h3, h5, h7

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

    if (cycle_next == 6'd0) begin
      pre_a_next   = 1'b1;
      pre_b_next   = 1'b1;
      share_next   = 1'b0;
      cmp_en_next  = 1'b0;
      off_hi_next  = 1'b1;
      sel_next     = RANGE_TRIAL;
      dac_rst_fall = 1'b1;
      latch_fall   = 1'b0;

      // Result edge, shared with the next e0
      if (cycle == CYCLE_LAST) begin
        code_next  = {sel[9:1], q};
        range_next = off_hi;
        done_next  = 1'b1;
      end
    end else if (!in_bits_fall) begin
      case (cycle_next)
        6'd1:  begin pre_a_next = 1'b0; pre_b_next = 1'b0; end  // e2
        6'd2:  dac_rst_fall = 1'b0;                             // e4
        6'd3:  share_next = 1'b1;                               // e6
        6'd10: cmp_en_next = 1'b1;                              // e20, after core B has stopped
        default: ;
      endcase
    end else begin
      case (fall_phase)
        2'd0: begin
          if (bit_index == 4'd9) begin
            off_hi_next = q;
            sel_next    = '0;
          end else begin
            sel_next[bit_index + 4'd1] = q;
          end
          sel_next[bit_index] = 1'b1;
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

    if (counting && !in_bits_rise) begin
      case (cycle)
        6'd1:  begin run_a_next = 1'b1; run_b_next = 1'b1; end  // e3
        6'd2:  run_a_next = 1'b0;                               // e5, t1
        6'd9:  run_b_next = 1'b0;                               // e19, t2 = 8 t1
        6'd10: latch_rise = 1'b1;                               // e21, range comparison
        default: ;
      endcase
    end else if (in_bits_rise) begin
      case (rise_phase)
        2'd0: dac_rst_rise = 1'b1;
        2'd1: run_a_next = 1'b1;
        2'd2: run_a_next = 1'b0;
        default: latch_rise = 1'b1;
      endcase
    end
  end

  // FALLING-EDGE REGISTERS
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle                                  <= CYCLE_IDLE;
      {pre_a, pre_b, share, cmp_en, off_hi}  <= '0;
      sel                                    <= '0;
      {code, range, done}                    <= '0;
    end else begin
      cycle                                  <= cycle_next;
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
