//------------------------------------------------------------------------------
// logram_model.sv  real-number behavioural model of the Logram macro
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module logram_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode,
  input  logic [1:0]  op,
  input  logic [3:0]  addr_a,
  input  logic [3:0]  addr_b,
  input  logic [15:0] wdata,
  output logic [15:0] and_out,
  output logic [15:0] nor_out,
  output logic [15:0] rdata,
  output logic        ready,
  output real         separation_one_mv,
  output real         separation_unpulled_mv,
  output real         energy_pj
);

  import line_equations::NEVER;

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------

  real vdd_v, cell_current_ua, cell_exponent, reference_ratio, reference_exponent;
  real replica_current_ua, replica_exponent;
  real bl_cap_ff, blb_cap_ff, reference_cap_ff, timing_cap_ff, precharge_ps;
  real detector_threshold_v, set_delay_ps, stop_delay_ps, wordline_fall_ps;
  real wordline_rise_ps, replica_rise_ps, backstop_ps, write_ps;
  real sense_sigma_mv, sense_seed, resolve_ps;
  real read_fast_pc, write_fast_pc, compute_fast_pc;
  real read_low_power_pc, write_low_power_pc, compute_low_power_pc;
  real reference_rise_ps;

  model_parameters params (
    .vdd_v (vdd_v), .cell_current_ua (cell_current_ua), .cell_exponent (cell_exponent),
    .reference_ratio (reference_ratio), .reference_exponent (reference_exponent),
    .replica_current_ua (replica_current_ua), .replica_exponent (replica_exponent),
    .bl_cap_ff (bl_cap_ff), .blb_cap_ff (blb_cap_ff), .reference_cap_ff (reference_cap_ff),
    .timing_cap_ff (timing_cap_ff), .precharge_ps (precharge_ps),
    .detector_threshold_v (detector_threshold_v), .set_delay_ps (set_delay_ps),
    .stop_delay_ps (stop_delay_ps), .wordline_fall_ps (wordline_fall_ps),
    .wordline_rise_ps (wordline_rise_ps), .replica_rise_ps (replica_rise_ps),
    .backstop_ps (backstop_ps), .write_ps (write_ps), .sense_sigma_mv (sense_sigma_mv),
    .sense_seed (sense_seed), .resolve_ps (resolve_ps),
    .read_fast_pc (read_fast_pc), .write_fast_pc (write_fast_pc), .compute_fast_pc (compute_fast_pc),
    .read_low_power_pc (read_low_power_pc), .write_low_power_pc (write_low_power_pc),
    .compute_low_power_pc (compute_low_power_pc), .reference_rise_ps (reference_rise_ps)
  );

  //----------------------------------------------------------------------------
  // Sequencer
  //----------------------------------------------------------------------------

  logic pre_n, sa_pre_n, wl_en, rwl_en, we, cmp, sense, ld_cmp, ld_rd;

  sequencer seq (
    .clk (clk), .rst_n (rst_n), .mode (mode), .op (op),
    .pre_n (pre_n), .sa_pre_n (sa_pre_n), .wl_en (wl_en), .rwl_en (rwl_en), .we (we),
    .cmp (cmp), .sense (sense), .ld_cmp (ld_cmp), .ld_rd (ld_rd), .ready (ready)
  );

  // The sequencer keeps its captured mode inside, so the model takes its own
  // copy on the same edge for the energy count.
  logic mode_fast;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      mode_fast <= 1'b0;
    else if (ready && op != 2'b00)
      mode_fast <= mode;

  //----------------------------------------------------------------------------
  // Timing column
  //----------------------------------------------------------------------------

  logic set, stop, detected, backstop, rwl;

  timing_column timing (
    .rwl (rwl), .rwl_en (rwl_en), .pre_n (pre_n), .vdd (vdd_v),
    .replica_current_ua (replica_current_ua), .replica_exponent (replica_exponent),
    .timing_cap_ff (timing_cap_ff), .precharge_ps (precharge_ps),
    .threshold_v (detector_threshold_v), .set_delay_ps (set_delay_ps),
    .stop_delay_ps (stop_delay_ps), .backstop_ps (backstop_ps),
    .set (set), .stop (stop), .detected (detected), .backstop (backstop)
  );

  // The amplifiers are released by the sequencer and held released by SET,
  // through the OR beside the SET driver.
  logic column_sa_pre_n;

  assign column_sa_pre_n = sa_pre_n | set;

  //----------------------------------------------------------------------------
  // Decoder and wordline drivers
  //----------------------------------------------------------------------------

  // Wordlines rise a driver delay after their enable, and fall a driver delay
  // after STOP or after the enable, whichever comes first. The delays are
  // transport delays, so a glitch on an unregistered address reaches a row.
  logic [15:0] row_request;
  logic [15:0] wordline;
  logic        rwl_request;
  real         stop_to_fall_ps;

  assign stop_to_fall_ps = (wordline_fall_ps > stop_delay_ps) ? wordline_fall_ps - stop_delay_ps : 0.0;

  always_comb
    for (int row = 0; row < 16; row++)
      row_request[row] = wl_en & ~stop & ((addr_a == 4'(row)) | (cmp & (addr_b == 4'(row))));

  // RWL is selected by SENSE and started by WL_EN, as in the decoder, so it
  // rises with the data rows. RWL_EN only gates the detector and backstop.
  assign rwl_request = wl_en & sense & ~stop;

  initial begin
    wordline = 16'h0000;
    rwl      = 1'b0;
  end

  for (genvar row = 0; row < 16; row++) begin : rows
    always @(row_request[row])
      if (row_request[row] !== 1'b0)
        wordline[row] <= #(wordline_rise_ps) row_request[row];
      else if (stop === 1'b1)
        wordline[row] <= #(stop_to_fall_ps) 1'b0;
      else
        wordline[row] <= #(wordline_rise_ps) 1'b0;
  end

  // RWL is taken twice, since the replica paths and the half paths start to
  // draw current at different points of its edge.
  logic reference_wordline;

  initial reference_wordline = 1'b0;

  always @(rwl_request)
    if (rwl_request !== 1'b0) begin
      rwl                <= #(replica_rise_ps) rwl_request;
      reference_wordline <= #(reference_rise_ps) rwl_request;
    end else if (stop === 1'b1) begin
      rwl                <= #(stop_to_fall_ps) 1'b0;
      reference_wordline <= #(stop_to_fall_ps) 1'b0;
    end else begin
      rwl                <= #(replica_rise_ps) 1'b0;
      reference_wordline <= #(reference_rise_ps) 1'b0;
    end

  //----------------------------------------------------------------------------
  // Columns
  //----------------------------------------------------------------------------

  real one_chain      [0:16];
  real unpulled_chain [0:16];

  assign one_chain[0]      = NEVER;
  assign unpulled_chain[0] = NEVER;

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : columns
    column #(.INDEX(bit_index)) col (
      .wordline (wordline), .rwl (reference_wordline), .pre_n (pre_n), .sa_pre_n (column_sa_pre_n), .set (set),
      .we (we), .d (wdata[bit_index]), .ld_cmp (ld_cmp), .ld_rd (ld_rd),
      .vdd (vdd_v), .cell_current_ua (cell_current_ua), .cell_exponent (cell_exponent),
      .reference_ratio (reference_ratio), .reference_exponent (reference_exponent),
      .bl_cap_ff (bl_cap_ff), .blb_cap_ff (blb_cap_ff), .reference_cap_ff (reference_cap_ff),
      .precharge_ps (precharge_ps), .write_ps (write_ps), .sigma_mv (sense_sigma_mv),
      .seed (sense_seed), .resolve_ps (resolve_ps),
      .one_in (one_chain[bit_index]), .unpulled_in (unpulled_chain[bit_index]),
      .one_out (one_chain[bit_index + 1]), .unpulled_out (unpulled_chain[bit_index + 1]),
      .and_q (and_out[bit_index]), .nor_q (nor_out[bit_index]), .rdata_q (rdata[bit_index])
    );
  end

  //----------------------------------------------------------------------------
  // Separations at SET
  //----------------------------------------------------------------------------

  // A kind of line absent from this access keeps the value of the last SET
  // that had one.
  initial begin
    separation_one_mv      = 0.0;
    separation_unpulled_mv = 0.0;
  end

  always @(posedge set) begin
    #2;
    if (one_chain[16] < NEVER)
      separation_one_mv = one_chain[16];
    if (unpulled_chain[16] < NEVER)
      separation_unpulled_mv = unpulled_chain[16];
  end

  //----------------------------------------------------------------------------
  // Energy
  //----------------------------------------------------------------------------

  energy supply (
    .rst_n (rst_n), .wl_en (wl_en), .cmp (cmp), .sense (sense), .mode_fast (mode_fast),
    .vdd (vdd_v), .read_fast_pc (read_fast_pc), .write_fast_pc (write_fast_pc),
    .compute_fast_pc (compute_fast_pc), .read_low_power_pc (read_low_power_pc),
    .write_low_power_pc (write_low_power_pc), .compute_low_power_pc (compute_low_power_pc),
    .energy_pj (energy_pj)
  );

endmodule
