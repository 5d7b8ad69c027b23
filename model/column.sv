//------------------------------------------------------------------------------
// column.sv  one bit column with references and sensing
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module column #(
  parameter int INDEX = 0
) (
  input  logic [15:0] wordline,
  input  logic        rwl,
  input  logic        pre_n,
  input  logic        sa_pre_n,
  input  logic        set,
  input  logic        we,
  input  logic        d,
  input  logic        ld_cmp,
  input  logic        ld_rd,
  input  real         vdd,
  input  real         cell_current_ua,
  input  real         cell_exponent,
  input  real         reference_ratio,
  input  real         reference_exponent,
  input  real         bl_cap_ff,
  input  real         blb_cap_ff,
  input  real         reference_cap_ff,
  input  real         precharge_ps,
  input  real         write_ps,
  input  real         sigma_mv,
  input  real         seed,
  input  real         resolve_ps,
  input  real         one_in,
  input  real         unpulled_in,
  output real         one_out,
  output real         unpulled_out,
  output logic        and_q,
  output logic        nor_q,
  output logic        rdata_q
);

  import line_equations::NEVER;

  //----------------------------------------------------------------------------
  // Cells and pulls
  //----------------------------------------------------------------------------

  // A selected cell holding 0 pulls BL, one holding 1 pulls BLB.
  logic [15:0] cells;
  logic [2:0]  bl_pulls;
  logic [2:0]  blb_pulls;

  always_comb begin
    bl_pulls  = 3'd0;
    blb_pulls = 3'd0;
    for (int row = 0; row < 16; row++)
      if (wordline[row] !== 1'b0) begin
        if (wordline[row] !== 1'b1 || $isunknown(cells[row])) begin
          bl_pulls  = 3'bxxx;
          blb_pulls = 3'bxxx;
        end else if (cells[row]) begin
          blb_pulls = blb_pulls + 3'd1;
        end else begin
          bl_pulls = bl_pulls + 3'd1;
        end
      end
  end

  //----------------------------------------------------------------------------
  // Precharge and write
  //----------------------------------------------------------------------------

  logic precharging;
  logic restored;
  logic bl_low, bl_high, blb_low, blb_high;
  real  bl_restored, blb_restored, ref_and_restored, ref_nor_restored;

  precharge pc (
    .pre_n            (pre_n),
    .vdd              (vdd),
    .bl_restored      (bl_restored),
    .blb_restored     (blb_restored),
    .ref_and_restored (ref_and_restored),
    .ref_nor_restored (ref_nor_restored),
    .precharging      (precharging),
    .restored         (restored)
  );

  write_driver wd (
    .we       (we),
    .d        (d),
    .wordline (wordline),
    .write_ps (write_ps),
    .bl_low   (bl_low),
    .bl_high  (bl_high),
    .blb_low  (blb_low),
    .blb_high (blb_high),
    .cells    (cells)
  );

  //----------------------------------------------------------------------------
  // Lines
  //----------------------------------------------------------------------------

  real  bl_v, blb_v, bl_set, blb_set, bl_crossing, blb_crossing;
  real  ref_and_set, ref_nor_set;
  logic bl_valid, blb_valid, ref_and_valid, ref_nor_valid;

  bitline bl (
    .precharge (precharging), .pulls (bl_pulls), .drive_low (bl_low), .drive_high (bl_high),
    .sample (set), .vdd (vdd), .current_ua (cell_current_ua), .exponent (cell_exponent),
    .capacitance_ff (bl_cap_ff), .precharge_ps (precharge_ps), .threshold (0.0),
    .voltage (bl_v), .sampled (bl_set), .restored (bl_restored), .crossing (bl_crossing),
    .valid (bl_valid)
  );

  bitline blb (
    .precharge (precharging), .pulls (blb_pulls), .drive_low (blb_low), .drive_high (blb_high),
    .sample (set), .vdd (vdd), .current_ua (cell_current_ua), .exponent (cell_exponent),
    .capacitance_ff (blb_cap_ff), .precharge_ps (precharge_ps), .threshold (0.0),
    .voltage (blb_v), .sampled (blb_set), .restored (blb_restored), .crossing (blb_crossing),
    .valid (blb_valid)
  );

  reference_line ref_and (
    .precharge (precharging), .rwl (rwl), .sample (set), .vdd (vdd),
    .cell_current_ua (cell_current_ua), .ratio (reference_ratio), .exponent (reference_exponent),
    .capacitance_ff (reference_cap_ff), .precharge_ps (precharge_ps),
    .sampled (ref_and_set), .restored (ref_and_restored), .valid (ref_and_valid)
  );

  reference_line ref_nor (
    .precharge (precharging), .rwl (rwl), .sample (set), .vdd (vdd),
    .cell_current_ua (cell_current_ua), .ratio (reference_ratio), .exponent (reference_exponent),
    .capacitance_ff (reference_cap_ff), .precharge_ps (precharge_ps),
    .sampled (ref_nor_set), .restored (ref_nor_restored), .valid (ref_nor_valid)
  );

  //----------------------------------------------------------------------------
  // Sensing and results
  //----------------------------------------------------------------------------

  logic and_one, and_zero, nor_one, nor_zero;
  logic and_valid, nor_valid;
  real  and_offset_mv, nor_offset_mv;

  assign and_valid = restored & bl_valid  & ref_and_valid;
  assign nor_valid = restored & blb_valid & ref_nor_valid;

  sense_amp #(.INDEX(2 * INDEX)) sa_and (
    .set (set), .sa_pre_n (sa_pre_n), .line_v (bl_set), .reference_v (ref_and_set),
    .inputs_valid (and_valid), .sigma_mv (sigma_mv), .seed (seed), .resolve_ps (resolve_ps),
    .one (and_one), .zero (and_zero), .offset_mv (and_offset_mv)
  );

  sense_amp #(.INDEX(2 * INDEX + 1)) sa_nor (
    .set (set), .sa_pre_n (sa_pre_n), .line_v (blb_set), .reference_v (ref_nor_set),
    .inputs_valid (nor_valid), .sigma_mv (sigma_mv), .seed (seed), .resolve_ps (resolve_ps),
    .one (nor_one), .zero (nor_zero), .offset_mv (nor_offset_mv)
  );

  out_latch and_latch   (.load (ld_cmp), .one (and_one), .zero (and_zero), .q (and_q));
  out_latch nor_latch   (.load (ld_cmp), .one (nor_one), .zero (nor_zero), .q (nor_q));
  out_latch rdata_latch (.load (ld_rd),  .one (and_one), .zero (and_zero), .q (rdata_q));

  //----------------------------------------------------------------------------
  // Separations at SET
  //----------------------------------------------------------------------------

  // Least separation of one-cell and of unpulled lines, carried down the row
  // of columns. NEVER stands for a column with no line of that kind.
  real one_own      = NEVER;
  real unpulled_own = NEVER;
  logic [2:0] bl_pulls_at_set, blb_pulls_at_set;

  always @(posedge set) begin
    bl_pulls_at_set  = bl_pulls;
    blb_pulls_at_set = blb_pulls;
    #1;
    one_own      = NEVER;
    unpulled_own = NEVER;
    if (bl_pulls_at_set === 3'd1)
      one_own = 1.0e3 * (ref_and_set - bl_set);
    if (blb_pulls_at_set === 3'd1 && 1.0e3 * (ref_nor_set - blb_set) < one_own)
      one_own = 1.0e3 * (ref_nor_set - blb_set);
    if (bl_pulls_at_set === 3'd0)
      unpulled_own = 1.0e3 * (bl_set - ref_and_set);
    if (blb_pulls_at_set === 3'd0 && 1.0e3 * (blb_set - ref_nor_set) < unpulled_own)
      unpulled_own = 1.0e3 * (blb_set - ref_nor_set);
  end

  assign one_out      = (one_own < one_in) ? one_own : one_in;
  assign unpulled_out = (unpulled_own < unpulled_in) ? unpulled_own : unpulled_in;

endmodule
