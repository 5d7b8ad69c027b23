//------------------------------------------------------------------------------
// reference_line.sv  line discharged by the half-strength path
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module reference_line (
  input  logic precharge,
  input  logic rwl,
  input  logic sample,
  input  real  vdd,
  input  real  cell_current_ua,
  input  real  ratio,
  input  real  exponent,
  input  real  capacitance_ff,
  input  real  precharge_ps,
  output real  sampled,
  output real  restored,
  output logic valid
);

  real current_ua;
  real voltage;
  real crossing;

  assign current_ua = ratio * cell_current_ua;

  bitline line (
    .precharge      (precharge),
    .pulls          ({2'b00, rwl}),
    .drive_low      (1'b0),
    .drive_high     (1'b0),
    .sample         (sample),
    .vdd            (vdd),
    .current_ua     (current_ua),
    .exponent       (exponent),
    .capacitance_ff (capacitance_ff),
    .precharge_ps   (precharge_ps),
    .threshold      (0.0),
    .voltage        (voltage),
    .sampled        (sampled),
    .restored       (restored),
    .crossing       (crossing),
    .valid          (valid)
  );

endmodule
