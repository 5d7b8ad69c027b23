//------------------------------------------------------------------------------
// sequencer_reset_tb.sv  reset and count check of the sequencer
//------------------------------------------------------------------------------

`timescale 1ns/10ps

module sequencer_reset_tb;

  localparam real FAST_PERIOD = 5.0;
  localparam real SLOW_PERIOD = 250.0;

  localparam logic [1:0] IDLE    = 2'b00;
  localparam logic [1:0] READ    = 2'b01;
  localparam logic [1:0] WRITE   = 2'b10;
  localparam logic [1:0] COMPUTE = 2'b11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode = 1'b1;
  logic [1:0] op = IDLE;
  logic       pre_n, sa_pre_n, wl_en, rwl_en, we, cmp, sense, ld_cmp, ld_rd, ready;

  real    period = FAST_PERIOD;
  integer unknown_outputs = 0;
  integer edge_failures = 0;
  integer checks = 0;
  logic   out_of_reset = 1'b0;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .mode(mode), .op(op),
    .pre_n(pre_n), .sa_pre_n(sa_pre_n), .wl_en(wl_en), .rwl_en(rwl_en),
    .we(we), .cmp(cmp), .sense(sense), .ld_cmp(ld_cmp), .ld_rd(ld_rd), .ready(ready)
  );

  //----------------------------------------------------------------------------
  // Clock
  //----------------------------------------------------------------------------

  always #(period / 2.0) clk = ~clk;

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  // Expected order: pre_n sa_pre_n wl_en rwl_en we cmp sense ld_cmp ld_rd ready
  // CMP, SENSE and the load levels hold the last operation's code until the
  // next one starts. SA_PRE_N here is the sequencer's release alone.
  logic [1:0] held = IDLE;

  function automatic logic [9:0] expected(input logic [1:0] kind, input logic active,
                                          input logic wordline, input logic done);
    logic is_read, is_write, is_compute, is_sensed, held_read, held_compute, held_sense;
    is_read      = (kind == READ);
    is_write     = (kind == WRITE);
    is_compute   = (kind == COMPUTE);
    is_sensed    = is_read | is_compute;
    held_read    = (held == READ);
    held_compute = (held == COMPUTE);
    held_sense   = held_read | held_compute;
    if (done || !active)
      return {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, held_compute, held_sense, held_compute, held_read, 1'b1};
    if (!wordline)
      return {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, is_compute, is_sensed, is_compute, is_read, 1'b0};
    return {1'b1, is_sensed, 1'b1, is_sensed, is_write, is_compute, is_sensed, is_compute, is_read, 1'b0};
  endfunction

  task automatic check(input logic [9:0] want, input string label);
    logic [9:0] got;
    got = {pre_n, sa_pre_n, wl_en, rwl_en, we, cmp, sense, ld_cmp, ld_rd, ready};
    checks = checks + 1;
    if (out_of_reset)
      for (int i = 0; i < 10; i++)
        if (got[i] === 1'bx || got[i] === 1'bz)
          unknown_outputs = unknown_outputs + 1;
    if (got !== want) begin
      edge_failures = edge_failures + 1;
      $display("mismatch at %0t ns, %s: got %b, expected %b", $time, label, got, want);
    end
  endtask

  //----------------------------------------------------------------------------
  // One operation
  //----------------------------------------------------------------------------

  // The op is applied a quarter period before E0 and removed after it.
  task automatic apply(input logic fast, input logic [1:0] kind);
    @(negedge clk);
    mode = fast;
    op   = kind;
    @(posedge clk);
    #(period / 4.0);
    op   = IDLE;
    mode = ~fast;
    held = kind;
  endtask

  // Outputs are sampled a quarter period after every clock edge.
  task automatic operation(input logic fast, input logic [1:0] kind, input string label);
    apply(fast, kind);
    check(expected(kind, 1, 0, 0), {label, " count 0 high"});
    @(negedge clk);
    #(period / 4.0);
    check(expected(kind, 1, !fast, 0), {label, " count 0 low"});
    if (fast) begin
      @(posedge clk);
      #(period / 4.0);
      check(expected(kind, 1, 1, 0), {label, " count 1 high"});
      @(negedge clk);
      #(period / 4.0);
      check(expected(kind, 1, 1, 0), {label, " count 1 low"});
    end
    @(posedge clk);
    #(period / 4.0);
    check(expected(kind, 1, 0, 1), {label, " results high"});
    @(negedge clk);
    #(period / 4.0);
    check(expected(kind, 1, 0, 1), {label, " results low"});
  endtask

  // Two operations three counts apart, with the op held high throughout
  task automatic back_to_back(input logic [1:0] kind, input string label);
    @(negedge clk);
    mode = 1'b1;
    op   = kind;
    for (int i = 0; i < 2; i++) begin
      @(posedge clk);
      #(period / 4.0);
      held = kind;
      check(expected(kind, 1, 0, 0), {label, " count 0"});
      @(posedge clk);
      #(period / 4.0);
      check(expected(kind, 1, 1, 0), {label, " count 1"});
      if (i == 1)
        op = IDLE;
      @(posedge clk);
      #(period / 4.0);
      check(expected(kind, 1, 0, 1), {label, " results"});
    end
  endtask

  task automatic idle_counts(input integer counts);
    for (int i = 0; i < counts; i++) begin
      @(posedge clk);
      #(period / 4.0);
      check(expected(IDLE, 0, 0, 0), "idle");
    end
  endtask

  //----------------------------------------------------------------------------
  // Resets
  //----------------------------------------------------------------------------

  // RST_N falls a quarter into the given half period after the accepting
  // edge (even halves with CLK high, odd with CLK low), or in the ready phase
  // for a negative position. It rises again a quarter into a half period of
  // the given CLK level, with OP idle, and an operation of the same mode must
  // then run as from power-up.
  integer resets = 0;

  task automatic reset_at(input logic fast, input logic [1:0] kind, input integer position,
                          input logic release_high, input string label);
    if (position >= 0) begin
      apply(fast, kind);
      for (int i = 0; i < position; i++) begin
        if (i % 2 == 0)
          @(negedge clk);
        else
          @(posedge clk);
      end
      if (position > 0)
        #(period / 4.0);
    end else begin
      @(negedge clk);
      #(period / 4.0);
    end

    rst_n = 1'b0;
    resets = resets + 1;
    held = IDLE;
    #(period / 8.0);
    check(expected(IDLE, 0, 0, 0), {label, " in reset"});

    if (release_high)
      @(posedge clk);
    else
      @(negedge clk);
    #(period / 4.0);
    rst_n = 1'b1;
    #(period / 8.0);
    check(expected(IDLE, 0, 0, 0), {label, " released"});
    operation(fast, kind, {label, " after reset"});
  endtask

  task automatic reset_sweep(input logic fast);
    logic [1:0] kinds [0:2];
    kinds = '{READ, WRITE, COMPUTE};
    foreach (kinds[k])
      for (int position = -1; position < (fast ? 4 : 2); position++)
        for (int level = 0; level < 2; level++)
          reset_at(fast, kinds[k], position, level,
                   $sformatf("%s %0d reset at half %0d, released with CLK %s",
                             fast ? "fast" : "low-power", kinds[k], position, level ? "high" : "low"));
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    out_of_reset = 1'b1;
    #(period / 4.0);
    check(expected(IDLE, 0, 0, 0), "after reset");
    idle_counts(3);

    operation(1'b1, READ,    "fast read");
    operation(1'b1, WRITE,   "fast write");
    operation(1'b1, COMPUTE, "fast compute");
    back_to_back(COMPUTE, "fast compute pair");
    idle_counts(2);
    reset_sweep(1'b1);

    @(negedge clk);
    period = SLOW_PERIOD;
    idle_counts(2);
    operation(1'b0, READ,    "low-power read");
    operation(1'b0, WRITE,   "low-power write");
    operation(1'b0, COMPUTE, "low-power compute");
    operation(1'b0, READ,    "low-power read after compute");
    idle_counts(2);
    reset_sweep(1'b0);

    $display("checks = %0d", checks);
    $display("resets = %0d", resets);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("edge_failures = %0d", edge_failures);
    $display("end of sequence");
    $finish;
  end

  // Bound the run if the sequence hangs
  initial begin
    #1000000;
    $display("timeout");
    $fatal(1);
  end

endmodule
