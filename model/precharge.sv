//------------------------------------------------------------------------------
// precharge.sv  line precharge and its restore check
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module precharge (
  input  logic pre_n,
  input  real  vdd,
  input  real  bl_restored,
  input  real  blb_restored,
  input  real  ref_and_restored,
  input  real  ref_nor_restored,
  output logic precharging,
  output logic restored
);

  // A line left more than 1% of VDD short of the rail counts as not
  // precharged. That is a tenth of the separation budget at SET, so a
  // shortened precharge count shows up here before it turns a result.
  localparam real SHORTFALL = 0.01;

  real lowest;

  assign precharging = ~pre_n;

  initial restored = 1'b0;

  always @(negedge pre_n)
    restored = 1'b0;

  // The lines take their samples on the same edge, so look one step later.
  always @(posedge pre_n) begin
    #1;
    lowest = bl_restored;
    if (blb_restored < lowest)     lowest = blb_restored;
    if (ref_and_restored < lowest) lowest = ref_and_restored;
    if (ref_nor_restored < lowest) lowest = ref_nor_restored;
    restored = (pre_n === 1'b1) && (lowest >= (1.0 - SHORTFALL) * vdd);
  end

endmodule
