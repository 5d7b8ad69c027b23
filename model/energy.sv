//------------------------------------------------------------------------------
// energy.sv  supply energy of each operation
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module energy (
  input  logic rst_n,
  input  logic wl_en,
  input  logic cmp,
  input  logic sense,
  input  logic mode_fast,
  input  real  vdd,
  input  real  read_fast_pc,
  input  real  write_fast_pc,
  input  real  compute_fast_pc,
  input  real  read_low_power_pc,
  input  real  write_low_power_pc,
  input  real  compute_low_power_pc,
  output real  energy_pj
);

  real charge_pc;

  initial energy_pj = 0.0;

  always @(negedge rst_n)
    energy_pj = 0.0;

  // Each operation is charged once, as its wordline phase starts.
  always @(posedge wl_en)
    if (rst_n === 1'b1) begin
      if (cmp === 1'b1)
        charge_pc = mode_fast ? compute_fast_pc : compute_low_power_pc;
      else if (sense === 1'b1)
        charge_pc = mode_fast ? read_fast_pc : read_low_power_pc;
      else
        charge_pc = mode_fast ? write_fast_pc : write_low_power_pc;
      energy_pj = energy_pj + charge_pc * vdd;
    end

endmodule
