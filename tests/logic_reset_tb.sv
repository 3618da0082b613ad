// Reset test of ammdiodethermal_logic in Icarus: unknown outputs from power-up with every register unknown.
`timescale 1ns / 1ps

// One macro with its own pd, comparator and count of unknown output bits.
module reset_case #(
  parameter string NAME        = "",
  parameter bit    PD_AT_START = 1'b1,  // pd held high from time zero, or unknown until RAMP_NS
  parameter int    RAMP_NS     = 0,
  parameter int    WAKE_NS     = 0,
  parameter int    SLEEP_NS    = 0,
  parameter int    REWAKE_NS   = 0
) (
  input  logic clk,
  output int   unknown_bits,
  output int   valid_rises
);

  localparam int SCAN_NS  = 50;   // output scan interval, off every clock and pd edge
  localparam int REPORTED = 10;

  logic       pd = PD_AT_START ? 1'b1 : 1'bx;
  logic       q;
  wire        pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, cmp_en, cmp_latch;
  wire        range, valid;
  wire  [9:0] plate_on, code;

  ammdiodethermal_logic dut (.*);

  wire [30:0] outputs = {pre_a, run_a, pre_b, run_b, share, dac_rst, step_on, plate_on, cmp_en, cmp_latch,
                         code, range, valid};
  wire [11:0] host_pins = {code, range, valid};

  // PD SEQUENCE
  initial begin
    if (!PD_AT_START) begin
      #(RAMP_NS);
      pd = 1'b1;
    end
    #(WAKE_NS - $time);
    pd = 1'b0;
    #(SLEEP_NS - $time);
    pd = 1'b1;
    #(REWAKE_NS - $time);
    pd = 1'b0;
  end

  // GATED RAIL
  // While pd is high the gated rail is off, so what sar_ctrl drives into the
  // always-on side is unknown, and only the isolation keeps the pins defined.
  always begin
    wait (pd === 1'b1);
    force dut.code_raw  = 'x;
    force dut.range_raw = 1'bx;
    force dut.done      = 1'bx;
    wait (pd !== 1'b1);
    release dut.code_raw;
    release dut.range_raw;
    release dut.done;
  end

  // COMPARATOR
  // The SR latch is unknown from power-up and after every wake until its first
  // decision. Decisions come from a fixed seed.
  int seed = 7;

  always @(pd) q = 1'bx;
  always @(posedge cmp_latch) q = #5 1'($random(seed));

  // SCAN
  // Reset starts when pd is first high. From then on every output bit counts,
  // except the controls while pd is high, because their loads are on the same
  // gated rail.
  bit reset_seen = 1'b0;

  initial begin
    unknown_bits = 0;
    valid_rises  = 0;
    #(SCAN_NS / 2);
    forever begin
      int found;
      if (pd === 1'b1)
        reset_seen = 1'b1;
      found = 0;
      if (reset_seen)
        found = (pd === 1'b1) ? $countbits(host_pins, 1'bx, 1'bz) : $countbits(outputs, 1'bx, 1'bz);
      if (found > 0) begin
        if (unknown_bits == 0 || found != $countbits(outputs, 1'bx, 1'bz))
          $display("FAIL %s at %0.3f us, pd %b: %0d unknown output bits, outputs %b", NAME, $realtime / 1000.0, pd,
                   found, outputs);
        unknown_bits += found;
      end
      #(SCAN_NS);
    end
  end

  always @(posedge valid) valid_rises++;

endmodule

module logic_reset_tb;

  localparam int LOW_NS  = 600;
  localparam int HIGH_NS = 400;
  localparam int END_NS  = 180_000;

  // The clock runs from time zero, through power-down.
  logic clk = 1'b0;

  always begin
    #(LOW_NS)  clk = 1'b1;
    #(HIGH_NS) clk = 1'b0;
  end

  // CASES
  // held: pd high from power-up with no edge, released with clk high, so gclk
  // rises at once, and raised again in bit 5. ramp: pd unknown while the
  // supply ramps, high at 2.3 us, released with clk low, raised again in the
  // sample phase.
  int held_unknown, held_valid, ramp_unknown, ramp_valid;

  reset_case #(.NAME("held"), .PD_AT_START(1'b1), .WAKE_NS(20_700), .SLEEP_NS(103_300),
               .REWAKE_NS(110_650))
    held (.clk, .unknown_bits(held_unknown), .valid_rises(held_valid));

  reset_case #(.NAME("ramp"), .PD_AT_START(1'b0), .RAMP_NS(2_300), .WAKE_NS(20_200),
               .SLEEP_NS(81_750), .REWAKE_NS(85_250))
    ramp (.clk, .unknown_bits(ramp_unknown), .valid_rises(ramp_valid));

  initial begin
    #(END_NS);
    $display("valid rose %0d times in held and %0d times in ramp", held_valid, ramp_valid);
    $display("reset_unknown = %0d", held_unknown + ramp_unknown);
    $finish;
  end

endmodule
