// Testbench of ammdiodethermal_logic against a model of its conversion sequence, for Verilator.
`timescale 1ns / 1ps

module logic_bench;

  // CLOCK AND PINS
  // The duty cycle is uneven on purpose: t1 and t2 must still keep a ratio of
  // exactly 8, because both are counted between edges of one polarity.
  localparam int LOW_NS       = 600;
  localparam int HIGH_NS      = 400;
  localparam int PERIOD_NS    = LOW_NS + HIGH_NS;
  localparam int SAMPLE_NS    = 20;    // outputs are read this long after each edge
  localparam int HALF_CYCLES  = 102;
  localparam int RANGE_TRIAL  = 207;
  localparam int STEP_LSB     = 620;   // C_off step, in codes of the low window
  localparam int CONVERSIONS  = 48;    // results checked, each held through the next conversion
  localparam int REPORTED     = 25;    // failures printed in full

  logic       clk = 1'b0;
  logic       pd  = 1'b1;
  logic       q   = 1'b0;
  logic       pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, cmp_en, cmp_latch;
  logic       range, valid;
  logic [9:0] plate_on, code;

  ammdiodethermal_logic dut (.*);

  always begin
    #(LOW_NS)  clk = 1'b1;
    #(HIGH_NS) clk = 1'b0;
  end

  wire [18:0] controls = {pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, plate_on, cmp_en, cmp_latch};
  wire [11:0] pins     = {code, range, valid};

  localparam logic [18:0] IDLE_CONTROLS = 19'b0000011_1111111111_00;
  localparam logic [18:0] LATCH_BIT     = 19'b1;

  function automatic string control_name(int position);
    case (position)
      18: return "pre_a";
      17: return "run_a";
      16: return "pre_b";
      15: return "run_b";
      14: return "share";
      13: return "dac_rst";
      12: return "step_on";
      1:  return "cmp_en";
      0:  return "cmp_latch";
      default: return $sformatf("plate_on[%0d]", position - 2);
    endcase
  endfunction

  // FAILURES
  int failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endfunction

  // TARGETS
  // A target is the combined code (code + 620 range) that balances the DAC.
  // The list covers both ends, both sides of the range threshold at 827 and
  // both windows around it, clipping, and alternating bits. Random targets
  // follow from a fixed seed.
  localparam int LISTED = 26;
  localparam int LISTED_TARGETS [LISTED] = '{
    0, 1643, 826, 827, 825, 828, 824, 829, 1, 1642, -9, 1700, 341, 682,
    961, 1302, 511, 512, 1131, 1132, 620, 619, 206, 1450, 1023, 2};

  logic [31:0] seed = 32'h2545f491;

  function automatic int next_target(int number);
    if (number < LISTED)
      return LISTED_TARGETS[number];
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return int'(seed % 32'd1680) - 20;
  endfunction

  // COMPARATOR MODEL
  // q = 1 keeps the trial, which the comparator sees as the selected plates
  // plus the C_off step. The SR latch holds its decision until the next latch
  // and is clamped low in power-down.
  int target;

  always @(posedge cmp_latch) begin
    #5;
    q = target >= int'(plate_on) + (step_on ? STEP_LSB : 0);
  end

  always @(posedge pd) q = 1'b0;

  // MODEL OF THE SEQUENCE
  int         half = -1;                // half-cycle of the running conversion, -1 outside one
  int         synchroniser_edges = 0;   // rising gclk edges since pd fell
  int         completed = 0;            // results checked since the start
  int         target_number = 0;        // in the list, then from the seed
  logic       high;                     // expected range of the running conversion
  logic [9:0] result;                   // expected code of the running conversion
  logic       pin_valid = 1'b0;
  logic       pin_range = 1'b0;
  logic [9:0] pin_code  = '0;
  longint     wake_ns;

  function automatic void predict();
    int value;
    high   = target >= RANGE_TRIAL + STEP_LSB;
    value  = target - (high ? STEP_LSB : 0);
    result = (value < 0) ? 10'd0 : (value > 1023) ? 10'd1023 : 10'(value);
  endfunction

  function automatic bit during(int n, int first, int last);
    return n >= first && n <= last;
  endfunction

  // Control levels at half-cycle n of a conversion that ends on result and high.
  function automatic logic [18:0] expected_controls(int n);
    logic       e_pre_a, e_run_a, e_pre_b, e_run_b, e_share, e_dac_rst, e_off_hi, e_cmp_en, e_latch;
    logic [9:0] trial;
    int         h, bit_index, kept;

    // SAMPLE AND RANGE
    e_pre_b = during(n, 0, 1);
    e_run_b = during(n, 3, 18);
    if (n < 22) begin
      e_pre_a   = during(n, 0, 1);
      e_run_a   = during(n, 3, 4);
      e_dac_rst = during(n, 0, 3);
      e_share   = during(n, 6, 21);
      e_cmp_en  = during(n, 20, 21);
      e_latch   = n == 21;
      e_off_hi  = 1'b1;
      trial     = 10'(RANGE_TRIAL);

    // BITS 9 TO 0
    end else begin
      h         = (n - 22) % 8;
      bit_index = 9 - (n - 22) / 8;
      e_pre_a   = during(h, 0, 1);
      e_dac_rst = during(h, 1, 3);
      e_run_a   = during(h, 3, 4);
      e_share   = during(h, 6, 7);
      e_cmp_en  = during(h, 6, 7);
      e_latch   = h == 7;
      e_off_hi  = high;
      kept      = (int'(result) >> (bit_index + 1)) << (bit_index + 1);
      trial     = 10'(kept | (1 << bit_index));
    end

    return {e_pre_a, e_run_a, e_pre_b, e_run_b, e_share, e_dac_rst, e_off_hi | e_dac_rst,
            trial | {10{e_dac_rst}}, e_cmp_en, e_latch};
  endfunction

  always @(clk) begin
    if (!pd) begin
      if (half >= 0) begin
        half++;
        if (half == HALF_CYCLES) begin
          if (!pin_valid)
            $display("first valid code %0.2f us after pd fell", ($time - wake_ns) / 1000.0);
          pin_valid = 1'b1;
          pin_code  = result;
          pin_range = high;
          completed++;
          target_number++;
          target = next_target(target_number);
          predict();
          half = 0;
        end
      end else if (clk) begin
        synchroniser_edges++;
      end else if (synchroniser_edges >= 2) begin
        half = 0;
        predict();
      end
    end
  end

  // POWER-DOWN AND WAKE
  longint pd_ns = 0;
  int     wakes = 0;

  task automatic power_down();
    pd_ns     = $time;
    pd        = 1'b1;
    half      = -1;
    pin_valid = 1'b0;
  endtask

  // A fall of pd while clk is high lets gclk rise at once, which counts as the
  // first synchroniser edge.
  task automatic power_up();
    pd_ns              = $time;
    wake_ns            = $time;
    pd                 = 1'b0;
    synchroniser_edges = clk ? 1 : 0;
    half               = -1;
    wakes++;
  endtask

  // CHECKS AFTER EACH EDGE
  logic [18:0] previous_controls = IDLE_CONTROLS;
  int          checked_edges = 0;

  task automatic check_edge();
    logic [18:0] want, wrong;

    want = (pd || half < 0) ? IDLE_CONTROLS : expected_controls(half);
    if (controls !== want) begin
      wrong = controls ^ want;
      for (int i = 18; i >= 0; i--)
        if (wrong[i]) begin
          fail($sformatf("e%0d of conversion %0d (target %0d): %s is %b", half, completed, target,
                         control_name(i), controls[i]));
          break;
        end
    end

    if (pd) begin
      if (pins !== 12'b0)
        fail($sformatf("code %0d, range %b, valid %b while pd is high", code, range, valid));
    end else if (valid !== pin_valid) begin
      fail($sformatf("valid is %b, model %b", valid, pin_valid));
    end else if (pin_valid && (code !== pin_code || range !== pin_range)) begin
      fail($sformatf("code %0d range %b, expected %0d range %b", code, range, pin_code, pin_range));
    end

    if (cmp_latch && !previous_controls[0] && ((controls ^ previous_controls) & ~LATCH_BIT) != 0)
      fail($sformatf("cmp_latch rose at e%0d with other controls moving", half));

    previous_controls = controls;
    checked_edges++;
  endtask

  always @(clk) begin
    #(SAMPLE_NS);
    check_edge();
  end

  // CHANGES OFF THE EDGES
  // Controls and pins move only on a clock edge or on pd.
  function automatic bit clock_edge_time(longint t);
    return t % longint'(PERIOD_NS) == 0 || t % longint'(PERIOD_NS) == longint'(LOW_NS);
  endfunction

  always @(controls or pins)
    if (!clock_edge_time($time) && $time != pd_ns)
      fail($sformatf("outputs moved between edges: controls %b, code %0d, range %b, valid %b",
                     controls, code, range, valid));

  // GATED CLOCK
  always @(posedge dut.gclk)
    if (pd)
      fail("gclk rose while pd is high");

  // DECAY TIMES
  // t1 is one clock period in the sample phase and in every bit, and t2 eight.
  longint run_a_rise, run_b_rise;

  always @(posedge run_a) run_a_rise = $time;
  always @(posedge run_b) run_b_rise = $time;

  always @(negedge run_a)
    if (!pd && $time - run_a_rise != longint'(PERIOD_NS))
      fail($sformatf("run_a high for %0d ns", $time - run_a_rise));

  always @(negedge run_b)
    if (!pd && $time - run_b_rise != longint'(8 * PERIOD_NS))
      fail($sformatf("run_b high for %0d ns", $time - run_b_rise));

  // SEQUENCE
  // Three power-downs: in bit 5, in the sample phase while core B decays, and
  // just after a result edge, released with clk low and high in turn.
  initial begin
    target = next_target(0);
    predict();

    #5050;
    power_up();

    wait (completed == 12);
    #30300;
    power_down();
    #7000;
    @(posedge clk);
    #50;
    power_up();

    wait (completed == 24);
    #5300;
    power_down();
    #2200;
    @(negedge clk);
    #300;
    power_up();

    wait (completed == 36);
    #30;
    power_down();
    #650;
    power_up();

    wait (completed == CONVERSIONS + 1);
    #(2 * SAMPLE_NS);

    if (wakes != 4)
      fail($sformatf("%0d wakes instead of 4", wakes));
    $display("%0d results checked over %0d edges, %0d wakes", completed, checked_edges, wakes);
    $display("failures = %0d", failures);
    $finish;
  end

  // The waits above follow the model, so this only guards the bench itself.
  initial begin
    #10_000_000;
    $fatal(1, "time-out after %0d results", completed);
  end

endmodule
