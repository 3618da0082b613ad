// Behavioural stand-ins for the kit cells that power_ctl instances, for simulation only.

// sky130_fd_sc_hd__and2b_4: X = !A_N & B
module sky130_fd_sc_hd__and2b_4 (
  input  logic A_N,
  input  logic B,
  output logic X
);
  assign X = !A_N & B;
endmodule

// sky130_fd_sc_hd__lpflow_isobufsrc_1: X = A & !SLEEP
module sky130_fd_sc_hd__lpflow_isobufsrc_1 (
  input  logic A,
  input  logic SLEEP,
  output logic X
);
  assign X = A & !SLEEP;
endmodule
