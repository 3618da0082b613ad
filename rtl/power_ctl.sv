// Always-on clock gate, reset synchroniser and output isolation of the thermal sensor.
module power_ctl (
  input  logic       clk,
  input  logic       pd,
  input  logic       done,
  input  logic       range_in,
  input  logic [9:0] code_in,
  output logic       gclk,
  output logic       rst_n,
  output logic [9:0] code,
  output logic       range,
  output logic       valid
);

  // POWER-DOWN LEVEL
  // The clock gate and the synchroniser take pd through always_comb, which runs
  // once at time zero after every process has started. A pd held high from
  // power-up then resets the flops in simulation as well, as the kit's flops do.
  logic pd_level;

  always_comb pd_level = pd;

  // CLOCK GATE
  // A plain AND keeps every clocked cell still while pd is high. A latch-based
  // gate would toggle its own latch with the free-running clock. The x4 drive
  // keeps the edge on about 80 flop clocks within the kit's 1.5 ns transition
  // limit until a clock tree is built; x1 gave 1.6 ns at tt.
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and2b_4 clock_gate (.A_N(pd_level), .B(clk), .X(gclk));

  // RESET SYNCHRONISER
  logic sync_first;

  always_ff @(posedge gclk or posedge pd_level)
    if (pd_level)
      {rst_n, sync_first} <= 2'b00;
    else
      {rst_n, sync_first} <= {sync_first, 1'b1};

  // OUTPUT ISOLATION
  // The gated rail is clamped low in power-down, so every output is forced low too.
  for (genvar i = 0; i < 10; i++) begin : code_iso
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__lpflow_isobufsrc_1 iso (.A(code_in[i]), .SLEEP(pd), .X(code[i]));
  end

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__lpflow_isobufsrc_1 range_iso (.A(range_in), .SLEEP(pd), .X(range));

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__lpflow_isobufsrc_1 valid_iso (.A(done), .SLEEP(pd), .X(valid));

endmodule
