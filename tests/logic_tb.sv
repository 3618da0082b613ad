// Self-checking testbench of ammdiodethermal_logic with a behavioural comparator.
`timescale 1ns / 1ps

module logic_tb;

  // CLOCK AND PINS
  // The duty cycle is uneven on purpose: t1 and t2 must still keep a ratio of
  // exactly 8 because both are counted between edges of one polarity.
  localparam real LOW_NS    = 600.0;
  localparam real HIGH_NS   = 400.0;
  localparam real PERIOD_NS = LOW_NS + HIGH_NS;
  localparam real SAMPLE_NS = 10.0;  // outputs are read this long after each edge
  localparam real SETTLE_NS = 60.0;  // gate-level delays allowed after an edge

  logic       clk = 1'b0;
  logic       pd;                  // unknown until the sequence asserts it at time zero
  logic       q   = 1'b0;
  wire        pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, cmp_en, cmp_latch;
  wire        range, valid;
  wire  [9:0] plate_on, code;

  ammdiodethermal_logic dut (.*);

  always begin
    #(LOW_NS)  clk = 1'b1;
    #(HIGH_NS) clk = 1'b0;
  end

  // COMPARATOR MODEL
  // x_true is X/(1-X) in LSBs. The trial code sits at code + 1000 with the
  // C_off step and at code + 300 without, and q = 1 keeps the trial bit. The
  // DAC reset is low at every latch, so the plates show the trial code.
  real x_true = 0.0;

  always @(posedge cmp_latch) q <= #5 (x_true > plate_on + (step_on ? 1000.0 : 300.0));

  // TEST CASES
  localparam int CASES = 11;
  real cases [CASES] = '{650.25, 1512.0, 1206.5, 1207.5, 300.5, 250.0, 2100.0, 1893.7,
                         1023.3, 1207.0, 1400.9};

  function automatic int expected_code(real x);
    real base = (x > 1207.0) ? 1000.0 : 300.0;
    int  value = int'($ceil(x - base)) - 1;
    return (value < 0) ? 0 : (value > 1023) ? 1023 : value;
  endfunction

  function automatic logic expected_range(real x);
    return x > 1207.0;
  endfunction

  // SCOREBOARD
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // EXPECTED CONTROLS
  // Levels at edge n of a conversion, written from the edge table as ranges.
  wire [18:0] controls = {pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, plate_on, cmp_en, cmp_latch};

  function automatic logic [18:0] expected_controls(int n, real x);
    int         bit_index, half;
    logic [9:0] decided, trial;
    logic       e_pre_a, e_run_a, e_pre_b, e_run_b, e_share, e_dac_rst, e_off_hi, e_cmp_en, e_latch;
    half      = (n - 22) % 8;
    bit_index = 9 - (n - 22) / 8;
    e_pre_b   = n < 2;
    e_run_b   = n >= 3 && n < 19;
    if (n < 22) begin
      e_pre_a   = n < 2;
      e_run_a   = n >= 3 && n < 5;
      e_dac_rst = n < 4;
      e_share   = n >= 6;
      e_cmp_en  = n >= 20;
      e_latch   = n == 21;
      e_off_hi  = 1'b1;
      trial     = 10'd207;
    end else begin
      e_pre_a   = half < 2;
      e_run_a   = half == 3 || half == 4;
      e_dac_rst = half >= 1 && half < 4;
      e_share   = half >= 6;
      e_cmp_en  = half >= 6;
      e_latch   = half == 7;
      e_off_hi  = expected_range(x);
      decided   = 10'(expected_code(x));
      trial     = ((decided >> (bit_index + 1)) << (bit_index + 1)) | (10'd1 << bit_index);
    end
    return {e_pre_a, e_run_a, e_pre_b, e_run_b, e_share, e_dac_rst, e_off_hi | e_dac_rst, trial | {10{e_dac_rst}},
            e_cmp_en, e_latch};
  endfunction

  // EDGE MONITOR
  int          n = -1;           // edge of the conversion, -1 before the first e0
  int          conversion = -1;
  int          table_errors, latch_errors, release_errors, hold_errors, unknown_errors;
  logic [18:0] previous_controls;
  logic [9:0]  previous_code;
  logic        previous_range;
  real         edge_time, run_a_rise, run_b_rise, t1, t2;
  logic        run_a_polarity, run_b_polarity;
  int          t1_errors;
  int          polarity_errors = 0;
  logic [18:0] rise_moves = '0, fall_moves = '0;   // controls seen changing on each polarity
  logic [18:0] moves;
  bit          result_edge = 0;
  int          checked_results = 0;

  task automatic start_conversion();
    conversion++;
    x_true         = cases[conversion % CASES];
    table_errors   = 0;
    latch_errors   = 0;
    release_errors = 0;
    t1_errors      = 0;
    t1             = 0.0;
    t2             = 0.0;
  endtask

  task automatic finish_conversion();
    int expected = expected_code(x_true);
    check(table_errors == 0, $sformatf("conversion %0d: %0d edges off the edge table", conversion, table_errors));
    check(latch_errors == 0, $sformatf("conversion %0d: cmp_latch rose with another control %0d times", conversion, latch_errors));
    check(release_errors == 0, $sformatf("conversion %0d: dac_rst released off h4 %0d times", conversion, release_errors));
    check(t1 == PERIOD_NS && t2 == 8.0 * t1 && t1_errors == 0,
          $sformatf("conversion %0d: t1 %0.1f ns, t2 %0.1f ns, %0d uneven bit decays", conversion, t1, t2, t1_errors));
    check(code == expected, $sformatf("conversion %0d: x %0.2f gave code %0d, expected %0d", conversion, x_true, code, expected));
    check(range == expected_range(x_true), $sformatf("conversion %0d: x %0.2f gave range %0b", conversion, x_true, range));
    check(valid === 1'b1, $sformatf("conversion %0d: valid low after the result edge", conversion));
    checked_results++;
    host_read(code, range);
  endtask

  // A host that reads 3 us after the result edge must see the same pair.
  task automatic host_read(input logic [9:0] code_at_edge, input logic range_at_edge);
    fork
      begin
        #3000;
        check(valid && code === code_at_edge && range === range_at_edge,
              $sformatf("host read 3 us after the result edge saw code %0d range %0b", code, range));
      end
    join_none
  endtask

  always @(clk) begin
    edge_time   = $realtime;
    result_edge = (n == 101);
    #(SAMPLE_NS);
    if ($isunknown({controls, code, range, valid}))
      unknown_errors++;
    if (!pd) begin
      if (pre_b && !previous_controls[16]) begin
        if (n >= 0)
          check(n == 101, $sformatf("conversion %0d lasted %0d edges instead of 102", conversion, n + 1));
        if (n == 101)
          finish_conversion();
        start_conversion();
        n = 0;
      end else if (n >= 0) begin
        n++;
      end

      if (n >= 0) begin
        if (controls !== expected_controls(n, x_true)) begin
          table_errors++;
          if (table_errors == 1)
            $display("  edge e%0d: controls %b, table %b", n, controls, expected_controls(n, x_true));
        end

        if (cmp_latch && !previous_controls[0] && ((controls ^ previous_controls) & ~19'b1) != 0)
          latch_errors++;

        // The plates follow dac_rst on its edges, so those moves are its own.
        moves = controls ^ previous_controls;
        if (moves[13])
          moves &= ~19'h01ffc;
        if (clk)
          rise_moves |= moves;
        else
          fall_moves |= moves;

        if (!dac_rst && previous_controls[13] && !(n == 4 || (n >= 22 && (n - 22) % 8 == 4)))
          release_errors++;

        if (run_a && !previous_controls[17]) begin
          run_a_rise     = edge_time;
          run_a_polarity = clk;
        end
        if (!run_a && previous_controls[17]) begin
          if (n == 5)
            t1 = edge_time - run_a_rise;
          else if (edge_time - run_a_rise != PERIOD_NS)
            t1_errors++;
          if (clk !== run_a_polarity)
            t1_errors++;
        end
        if (run_b && !previous_controls[15]) begin
          run_b_rise     = edge_time;
          run_b_polarity = clk;
        end
        if (!run_b && previous_controls[15]) begin
          t2 = edge_time - run_b_rise;
          if (clk !== run_b_polarity)
            t1_errors++;
        end
      end

      if ((code !== previous_code || range !== previous_range) && !result_edge)
        hold_errors++;
    end
    previous_controls = controls;
    previous_code     = code;
    previous_range    = range;
  end

  // Code and range may move only on a result edge, never between edges.
  always @(code or range)
    if (valid && !pd && !(result_edge && $realtime - edge_time < SETTLE_NS))
      hold_errors++;

  // IDLE STATE
  task automatic check_idle(input string when);
    check(controls === 19'b0000011_1111111111_00
          && code === 10'd0 && range === 1'b0 && valid === 1'b0,
          $sformatf("outputs not idle %s: controls %b code %0d range %b valid %b", when, controls, code, range, valid));
  endtask

  int gclk_edges = 0;
  always @(posedge dut.power.gclk) if (pd) gclk_edges++;

  // WAKE TIME
  // A pd fall in the high phase lets gclk rise at once, which takes up to half
  // a period off the two synchroniser edges.
  localparam real WAKE_MIN_NS = 52000.0;
  localparam real WAKE_MAX_NS = 54500.0;
  real pd_fall, first_valid;

  task automatic wake(input real clock_offset_ns);
    // pd falls clock_offset_ns after a rising clock edge.
    @(posedge clk);
    #(clock_offset_ns);
    pd = 1'b0;
    pd_fall = $realtime;
    @(posedge valid);
    first_valid = $realtime;
    $display("first valid code %0.2f us after pd fell", (first_valid - pd_fall) / 1000.0);
    check(first_valid - pd_fall >= WAKE_MIN_NS && first_valid - pd_fall <= WAKE_MAX_NS,
          $sformatf("first valid code %0.2f us after pd fell", (first_valid - pd_fall) / 1000.0));
  endtask

  // SEQUENCE
  initial begin
    pd = 1'b1;
    unknown_errors = 0;
    hold_errors    = 0;
    previous_controls = controls;

    #5000;
    check_idle("in power-down from time zero");

    wake(50.0);
    wait (checked_results == 9);

    // Power down in the middle of a conversion, then wake just before a rising edge.
    #20300;
    pd = 1'b1;
    n = -1;
    #3000;
    check_idle("3 us after pd rose mid-conversion");
    check(gclk_edges == 0, $sformatf("gated clock rose %0d times in power-down", gclk_edges));
    wake(950.0);
    wait (checked_results == 10);
    #3500;

    check(checked_results == 10, $sformatf("%0d results checked instead of 10", checked_results));
    // Only dac_rst (bit 13) and cmp_latch (bit 0) may move on both polarities.
    polarity_errors = $countones(rise_moves & fall_moves & ~19'h02001);
    check(polarity_errors == 0, $sformatf("%0d controls moved on both clock polarities: %b", polarity_errors, rise_moves & fall_moves));
    check(hold_errors == 0, $sformatf("code or range moved off a result edge %0d times", hold_errors));
    check(unknown_errors == 0, $sformatf("%0d edges with an unknown output after reset", unknown_errors));
    $display("reset_unknown = %0d", unknown_errors);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1000000;
    $display("FAIL: time-out");
    $display("reset_unknown = %0d", unknown_errors);
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
