// Logic top of the thermal sensor: always-on power control and the SAR on the gated rail.
module ammdiodethermal_logic (
  input  logic       clk,
  input  logic       pd,
  input  logic       q,
  output logic       pre_a,
  output logic       run_a,
  output logic       pre_b,
  output logic       run_b,
  output logic       share,
  output logic       dac_rst,
  output logic       step_on,
  output logic [9:0] plate_on,
  output logic       cmp_en,
  output logic       cmp_latch,
  output logic [9:0] code,
  output logic       range,
  output logic       valid
);

  logic       gclk, rst_n, done, range_raw, off_hi;
  logic [9:0] code_raw, sel;

  power_ctl power (
    .clk,
    .pd,
    .done,
    .range_in (range_raw),
    .code_in  (code_raw),
    .gclk,
    .rst_n,
    .code,
    .range,
    .valid
  );

  sar_ctrl sar (
    .clk   (gclk),
    .rst_n,
    .q,
    .pre_a,
    .run_a,
    .pre_b,
    .run_b,
    .share,
    .dac_rst,
    .off_hi,
    .sel,
    .plate_on,
    .step_on,
    .cmp_en,
    .cmp_latch,
    .code  (code_raw),
    .range (range_raw),
    .done
  );

endmodule
