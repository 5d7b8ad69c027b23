//------------------------------------------------------------------------------
// sequencer.sv  operation timing of the Logram macro
//------------------------------------------------------------------------------

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  input  logic [1:0] op,
  output logic       pre_n,
  output logic       sa_pre_n,
  output logic       wl_en,
  output logic       rwl_en,
  output logic       we,
  output logic       cmp,
  output logic       sense,
  output logic       ld_cmp,
  output logic       ld_rd,
  output logic       ready
);

  //----------------------------------------------------------------------------
  // Clock gates
  //----------------------------------------------------------------------------

  // OP is asynchronous, so it is sampled by the latch of the kit's gate on the
  // raw clock and nowhere else for the count. Every gated rising edge in the
  // ready phase is an accepted operation. The enable changes only while CLK
  // is low, so no gated edge is cut short, and an idle cycle switches only
  // the gate's CLK pin. OP and MODE get their own gate behind it, open only
  // in the ready phase.
  logic gclk;
  logic load_clk;
  logic clock_enable;
  logic busy;
  logic ready_phase;

  assign clock_enable = busy | (op != 2'b00);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(clock_enable));
  sg13g2_lgcp_1 load_gate (.GCLK(load_clk), .CLK(gclk), .GATE(ready_phase));
`else
  logic enable_latched;
  logic load_latched;

  always_latch
    if (!clk) enable_latched = clock_enable;

  assign gclk = clk & enable_latched;

  always_latch
    if (!gclk) load_latched = ready_phase;

  assign load_clk = gclk & load_latched;
`endif

  //----------------------------------------------------------------------------
  // Count decode
  //----------------------------------------------------------------------------

  // Six-state Johnson count, one bit changes per step. Each phase is the XOR
  // of two neighbouring bits, so no decode can glitch:
  //   000 ready, 001 precharge, 011 wordline, 111 ready, 110 precharge,
  //   100 wordline. Low-power mode steps back from precharge to ready.
  logic [2:0] count;
  logic       precharge_phase;
  logic       wordline_phase;

  assign ready_phase     = ~(count[2] ^ count[0]);
  assign precharge_phase =   count[1] ^ count[0];
  assign wordline_phase  =   count[2] ^ count[1];
  assign busy            = ~ready_phase;

  //----------------------------------------------------------------------------
  // Operation capture
  //----------------------------------------------------------------------------

  // OP and MODE are clocked only on an accepted edge and held until the
  // next one, so a run of computes leaves CMP, SENSE and the load levels
  // still.
  logic       mode_fast;
  logic [1:0] code;

  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n) begin
      mode_fast <= 1'b0;
      code      <= 2'b00;
    end else begin
      mode_fast <= mode;
      code      <= op;
    end

  //----------------------------------------------------------------------------
  // Count
  //----------------------------------------------------------------------------

  logic step_back;

  assign step_back = precharge_phase & ~mode_fast;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)
      count <= 3'b000;
    else if (step_back)
      count <= {~count[0], count[2], count[1]};
    else
      count <= {count[1], count[0], ~count[2]};

  //----------------------------------------------------------------------------
  // Low-power half count
  //----------------------------------------------------------------------------

  // HALF is held clear by the count whenever the precharge phase is off, so
  // the rising edge that ends a precharge clears it, and a missing falling
  // edge cannot carry it into the next operation. The clear follows the
  // phase's own fall, so PRE_N cannot pulse as both go low.
  logic half;
  logic half_clear_n;

  assign half_clear_n = rst_n & precharge_phase;

  always_ff @(negedge gclk or negedge half_clear_n)
    if (!half_clear_n)
      half <= 1'b0;
    else
      half <= ~mode_fast;

  //----------------------------------------------------------------------------
  // Outputs
  //----------------------------------------------------------------------------

  // Every gate below sees one changing input at a time, or inputs that all
  // move the output the same way. WE also waits for PRE_N, so the write
  // driver never fights the precharge.
  logic read_op;
  logic write_op;
  logic compute_op;

  assign read_op    = (code == 2'b01);
  assign write_op   = (code == 2'b10);
  assign compute_op = (code == 2'b11);

  // SA_PRE_N is this release, ORed with SET beside the SET driver, so the
  // amplifiers rest precharged unless a read or compute wordline or SET is up.
  // The load enables are the held codes.
  assign pre_n    = ~(precharge_phase & ~half);
  assign wl_en    = wordline_phase | (precharge_phase & half);
  assign rwl_en   = wl_en & code[0];
  assign sa_pre_n = wl_en & code[0];
  assign we       = wl_en & write_op & pre_n;
  assign ld_cmp   = compute_op;
  assign ld_rd    = read_op;
  assign cmp      = compute_op;
  assign sense    = code[0];
  assign ready    = ready_phase;

endmodule
