//------------------------------------------------------------------------------
// timing_column.sv  replica timing bitline, detector and STOP latch
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module timing_column (
  input  logic rwl,
  input  logic rwl_en,
  input  logic pre_n,
  input  real  vdd,
  input  real  replica_current_ua,
  input  real  replica_exponent,
  input  real  timing_cap_ff,
  input  real  precharge_ps,
  input  real  threshold_v,
  input  real  set_delay_ps,
  input  real  stop_delay_ps,
  input  real  backstop_ps,
  output logic set,
  output logic stop,
  output logic detected,
  output logic backstop
);

  import line_equations::NEVER;

  //----------------------------------------------------------------------------
  // Timing bitline, four replica paths
  //----------------------------------------------------------------------------

  real  tbl_v, tbl_set, tbl_restored, tbl_crossing;
  logic tbl_valid;

  bitline tbl (
    .precharge (~pre_n), .pulls (rwl ? 3'd4 : 3'd0), .drive_low (1'b0), .drive_high (1'b0),
    .sample (set), .vdd (vdd), .current_ua (replica_current_ua), .exponent (replica_exponent),
    .capacitance_ff (timing_cap_ff), .precharge_ps (precharge_ps), .threshold (threshold_v),
    .voltage (tbl_v), .sampled (tbl_set), .restored (tbl_restored), .crossing (tbl_crossing),
    .valid (tbl_valid)
  );

  //----------------------------------------------------------------------------
  // Gated detector and backstop
  //----------------------------------------------------------------------------

  // Each access gets a token; a crossing or backstop scheduled for an older
  // access, or for one whose RWL_EN has already fallen, is dropped.
  integer access = 0;
  integer crossing_due;
  integer backstop_due;

  initial begin
    detected = 1'b0;
    backstop = 1'b0;
    set      = 1'b0;
    stop     = 1'b0;
  end

  always @(posedge rwl_en) begin
    access = access + 1;
    backstop_due <= #(backstop_ps) access;
  end

  always @(negedge rwl_en) begin
    detected = 1'b0;
    backstop = 1'b0;
  end

  always @(tbl_crossing)
    if (tbl_crossing < NEVER)
      crossing_due <= #(tbl_crossing - $realtime) access;

  always @(crossing_due)
    if (crossing_due == access && rwl_en === 1'b1)
      detected = 1'b1;

  always @(backstop_due)
    if (backstop_due == access && rwl_en === 1'b1)
      backstop = 1'b1;

  //----------------------------------------------------------------------------
  // SET and STOP
  //----------------------------------------------------------------------------

  // SET follows the detector and backstop directly and falls with RWL_EN.
  // The STOP latch is set by either and cleared by PRE_N.
  always @(detected or backstop)
    set <= #(set_delay_ps) (detected | backstop);

  always @(posedge detected or posedge backstop)
    if (!stop)
      stop <= #(stop_delay_ps) 1'b1;

  always @(negedge pre_n)
    stop <= 1'b0;

endmodule
