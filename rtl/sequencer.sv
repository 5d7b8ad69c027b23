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
  // Clock gate
  //----------------------------------------------------------------------------

  // The enable stays high through the whole operation, so the negative-edge
  // flop also sees the falling edge after the last counted rising edge.
  logic gclk;
  logic clock_enable;
  logic busy;

  assign clock_enable = busy | (op != 2'b00);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(clock_enable));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = clock_enable;

  assign gclk = clk & enable_latched;
`endif

  //----------------------------------------------------------------------------
  // Count decode
  //----------------------------------------------------------------------------

  // Six-state Johnson count, one bit changes per step. Each phase is the XOR
  // of two neighbouring bits, so no decode can glitch:
  //   000 ready, 001 precharge, 011 wordline, 111 ready, 110 precharge,
  //   100 wordline. Low-power mode steps back from precharge to ready.
  logic [2:0] count;
  logic       ready_phase;
  logic       precharge_phase;
  logic       wordline_phase;

  assign ready_phase     = ~(count[2] ^ count[0]);
  assign precharge_phase =   count[1] ^ count[0];
  assign wordline_phase  =   count[2] ^ count[1];
  assign busy            = ~ready_phase;

  //----------------------------------------------------------------------------
  // Operation capture and count
  //----------------------------------------------------------------------------

  logic       mode_fast;
  logic [1:0] code;
  logic       accept;
  logic       step_forward;
  logic       step_back;

  assign accept       = ready_phase & (op != 2'b00);
  assign step_forward = accept | (precharge_phase & mode_fast) | wordline_phase;
  assign step_back    = precharge_phase & ~mode_fast;

  // OP and MODE are loaded on every ready edge and held until the next one,
  // not cleared when the operation ends. They change only while WL_EN is low,
  // so the decodes below cannot glitch an enable, and a run of computes
  // leaves CMP and SENSE still. The clock gate lets a ready edge through only
  // for a new operation.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      count     <= 3'b000;
      mode_fast <= 1'b0;
      code      <= 2'b00;
    end else begin
      if (step_forward)
        count <= {count[1], count[0], ~count[2]};
      else if (step_back)
        count <= {~count[0], count[2], count[1]};

      if (ready_phase) begin
        mode_fast <= mode;
        code      <= op;
      end
    end

  //----------------------------------------------------------------------------
  // Low-power half count
  //----------------------------------------------------------------------------

  logic half;

  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n)
      half <= 1'b0;
    else
      half <= precharge_phase & ~mode_fast;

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

  assign pre_n    = ~(precharge_phase & ~half);
  assign sa_pre_n = ~(precharge_phase & ~half);
  assign wl_en    = wordline_phase | (precharge_phase & half);
  assign rwl_en   = wl_en & code[0];
  assign we       = wl_en & write_op & pre_n;
  assign ld_cmp   = wl_en & compute_op;
  assign ld_rd    = wl_en & read_op;
  assign cmp      = compute_op;
  assign sense    = code[0];
  assign ready    = ready_phase;

endmodule
