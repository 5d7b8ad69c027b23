//------------------------------------------------------------------------------
// sequencer_bench_tb.sv  self-checking bench of the sequencer and model
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_bench_tb;

  localparam real FAST_PERIOD = 5.0;
  localparam real SLOW_PERIOD = 250.0;

  localparam logic [1:0] IDLE    = 2'b00;
  localparam logic [1:0] READ    = 2'b01;
  localparam logic [1:0] WRITE   = 2'b10;
  localparam logic [1:0] COMPUTE = 2'b11;

  localparam real EDGE_TOLERANCE = 0.05;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        mode = 1'b1;
  logic [1:0]  op = IDLE;
  logic [3:0]  addr_a = 4'd0;
  logic [3:0]  addr_b = 4'd0;
  logic [15:0] wdata = 16'h0000;
  logic [15:0] and_out, nor_out, rdata;
  logic        ready;
  real         separation_one_mv, separation_unpulled_mv, energy_pj;

  logram_model dut (
    .clk(clk), .rst_n(rst_n), .mode(mode), .op(op),
    .addr_a(addr_a), .addr_b(addr_b), .wdata(wdata),
    .and_out(and_out), .nor_out(nor_out), .rdata(rdata), .ready(ready),
    .separation_one_mv(separation_one_mv),
    .separation_unpulled_mv(separation_unpulled_mv),
    .energy_pj(energy_pj)
  );

  //----------------------------------------------------------------------------
  // Counters
  //----------------------------------------------------------------------------

  integer failures = 0;
  integer checks = 0;
  integer operations [0:3];
  integer resets = 0;
  integer held_pairs = 0;
  integer mode_changes = 0;
  integer seed = 1;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 40)
      $display("failure at %0.3f ns: %s", $realtime, what);
  endtask

  //----------------------------------------------------------------------------
  // Clock
  //----------------------------------------------------------------------------

  // The period follows the mode of the operation in hand. It changes only
  // while the macro is idle, at a falling edge.
  real period = FAST_PERIOD;

  always #(period / 2.0) clk = ~clk;

  //----------------------------------------------------------------------------
  // Reference memory
  //----------------------------------------------------------------------------

  // Bits that an interrupted operation may or may not have changed are X and
  // are not compared until they are written again. A reset in the middle of
  // an operation leaves every output latch unknown.
  logic [15:0] memory [0:15];
  logic [15:0] expected_and = 16'hxxxx;
  logic [15:0] expected_nor = 16'hxxxx;
  logic [15:0] expected_rdata = 16'hxxxx;

  function automatic integer wrong_bits(input logic [15:0] got, input logic [15:0] want);
    integer count;
    count = 0;
    for (int i = 0; i < 16; i++)
      if (want[i] !== 1'bx && got[i] !== want[i])
        count = count + 1;
    return count;
  endfunction

  task automatic check_outputs(input string label);
    integer wrong;
    checks = checks + 1;
    wrong = wrong_bits(and_out, expected_and) + wrong_bits(nor_out, expected_nor)
          + wrong_bits(rdata, expected_rdata);
    if (wrong != 0)
      fail($sformatf("%s: %0d wrong output bits (AND %h/%h NOR %h/%h RDATA %h/%h)", label, wrong,
                     and_out, expected_and, nor_out, expected_nor, rdata, expected_rdata));
  endtask

  //----------------------------------------------------------------------------
  // Expected controls
  //----------------------------------------------------------------------------

  // The monitor keeps its own count of half periods since the accepting edge
  // and compares every control output a quarter period after each edge.
  // Order: pre_n sa_pre_n wl_en rwl_en we cmp sense ld_cmp ld_rd ready
  // SA_PRE_N is the sequencer's release alone, before the OR with SET, and
  // the load enables are the held codes.
  logic       busy_expected = 1'b0;
  logic       fast_expected = 1'b1;
  logic [1:0] kind_expected = IDLE;
  logic [1:0] held_code = IDLE;
  integer     half_edges = 0;

  logic       ready_sampled = 1'b1;
  logic [1:0] op_sampled = IDLE;
  logic       mode_sampled = 1'b1;

  function automatic logic [9:0] expected_controls();
    logic precharge, wordline, is_read, is_write, is_compute;
    integer precharge_edges;
    precharge_edges = fast_expected ? 2 : 1;
    precharge  = busy_expected && half_edges < precharge_edges;
    wordline   = busy_expected && !precharge;
    is_read    = (held_code == READ);
    is_write   = (held_code == WRITE);
    is_compute = (held_code == COMPUTE);
    return {!precharge, wordline && (is_read || is_compute), wordline,
            wordline && (is_read || is_compute), wordline && is_write, is_compute,
            is_read || is_compute, is_compute, is_read, !busy_expected};
  endfunction

  task automatic check_controls(input string label);
    logic [9:0] got, want;
    got  = {dut.pre_n, dut.sa_pre_n, dut.wl_en, dut.rwl_en, dut.we, dut.cmp, dut.sense,
            dut.ld_cmp, dut.ld_rd, ready};
    want = expected_controls();
    checks = checks + 1;
    if (got !== want)
      fail($sformatf("%s: controls %b, expected %b", label, got, want));
  endtask

  // READY is sampled a quarter period before the rising edge. OP and MODE
  // are read at the edge itself, since the host moves them at any phase but
  // never on an edge.
  always @(negedge clk) begin
    #(period / 4.0);
    ready_sampled = ready;
  end

  always @(posedge clk) begin
    op_sampled   = op;
    mode_sampled = mode;
    if (rst_n) begin
      if (busy_expected) begin
        half_edges = half_edges + 1;
        if (half_edges >= (fast_expected ? 4 : 2))
          busy_expected = 1'b0;
      end
      if (!busy_expected && ready_sampled && op_sampled != IDLE) begin
        busy_expected = 1'b1;
        fast_expected = mode_sampled;
        kind_expected = op_sampled;
        held_code     = op_sampled;
        half_edges    = 0;
      end
      #(period / 4.0);
      if (rst_n)
        check_controls("rising edge");
    end
  end

  always @(negedge clk) begin
    if (rst_n && busy_expected)
      half_edges = half_edges + 1;
    #(period / 4.0);
    if (rst_n)
      check_controls("falling edge");
  end

  always @(negedge rst_n) begin
    busy_expected = 1'b0;
    held_code     = IDLE;
    half_edges    = 0;
  end

  //----------------------------------------------------------------------------
  // Phase lengths and orders
  //----------------------------------------------------------------------------

  // Precharge and wordline lengths are measured as pulse widths, so a slip
  // of half a count shows even where the sampled levels agree.
  real precharge_start = 0.0;
  real wordline_start = 0.0;

  function automatic logic near(input real value, input real target);
    return (value > target - EDGE_TOLERANCE) && (value < target + EDGE_TOLERANCE);
  endfunction

  always @(negedge dut.pre_n) begin
    precharge_start = $realtime;
    #0.001;
    if (rst_n && !dut.pre_n && !busy_expected)
      fail("precharge outside an operation");
  end

  always @(posedge dut.pre_n)
    if (rst_n) begin
      checks = checks + 1;
      if (!near($realtime - precharge_start, fast_expected ? period : period / 2.0))
        fail($sformatf("precharge lasted %0.3f ns", $realtime - precharge_start));
    end

  always @(posedge dut.wl_en) begin
    wordline_start = $realtime;
    checks = checks + 1;
    #0.001;
    if (!dut.pre_n)
      fail("wordline enable during precharge");
  end

  always @(negedge dut.wl_en)
    if (rst_n) begin
      checks = checks + 1;
      if (!near($realtime - wordline_start, fast_expected ? period : period / 2.0))
        fail($sformatf("wordline enable lasted %0.3f ns", $realtime - wordline_start));
    end

  // The bench has no gate delays, so outputs of one edge settle through
  // delta cycles. Orders are judged a picosecond after the event.
  always @(dut.we or dut.pre_n)
    if (dut.we === 1'b1 && dut.pre_n !== 1'b1) begin
      #0.001;
      if (dut.we === 1'b1 && dut.pre_n !== 1'b1)
        fail("WE high while PRE_N is low");
    end

  always @(posedge dut.set) begin
    checks = checks + 1;
    if (!dut.pre_n || !dut.rwl_en)
      fail("SET outside a read or compute wordline");
  end

  //----------------------------------------------------------------------------
  // Host
  //----------------------------------------------------------------------------

  function automatic integer random_below(input integer limit);
    integer value;
    value = $random(seed);
    if (value < 0)
      value = -value;
    return value % limit;
  endfunction

  // Every operation starts from an eighth of a period after a rising edge.
  task automatic set_clock_mode(input logic fast);
    real target;
    target = fast ? FAST_PERIOD : SLOW_PERIOD;
    if (period != target) begin
      @(negedge clk);
      period = target;
      mode_changes = mode_changes + 1;
      repeat (2) @(posedge clk);
      #(period / 8.0);
    end
  endtask

  // A random time, kept 2% of a period clear of every clock edge, from an
  // eighth of a period after a rising edge. A limit of 0.85 keeps it inside
  // the same cycle.
  function automatic real random_phase(input real limit);
    real offset;
    offset = 0.02 + (limit - 0.02) * random_below(1000) / 1000.0;
    if (offset > 0.355 && offset < 0.395)
      offset = offset + 0.05;
    return offset * period;
  endfunction

  // A random time inside an operation of the given length in counts, from
  // its accepting edge, kept 2% of a period clear of every clock edge.
  function automatic real random_inside(input integer counts);
    real offset;
    offset = 0.02 + (counts - 0.04) * random_below(1000) / 1000.0;
    for (int half_index = 1; half_index < 2 * counts; half_index++)
      if (offset > 0.5 * half_index - 0.02 && offset < 0.5 * half_index + 0.02)
        offset = 0.5 * half_index + 0.03;
    return offset * period;
  endfunction

  // The expected results are taken when the operation is accepted, from the
  // reference memory as it is then. A compute bit with an unknown cell on
  // either row is not judged, even where the other cell is 0, because the
  // model carries an unknown cell onto its line.
  task automatic expect_operation(input logic [1:0] kind, input logic [3:0] row_a,
                                  input logic [3:0] row_b, input logic [15:0] data);
    case (kind)
      READ:    expected_rdata = memory[row_a];
      WRITE:   memory[row_a] = data;
      COMPUTE:
        for (int i = 0; i < 16; i++)
          if (memory[row_a][i] === 1'bx || memory[row_b][i] === 1'bx) begin
            expected_and[i] = 1'bx;
            expected_nor[i] = 1'bx;
          end else begin
            expected_and[i] = memory[row_a][i] & memory[row_b][i];
            expected_nor[i] = ~(memory[row_a][i] | memory[row_b][i]);
          end
      default: ;
    endcase
    operations[kind] = operations[kind] + 1;
  endtask

  // Returns an eighth of a period after the rising edge that raised READY.
  task automatic wait_ready(input string label);
    integer edges;
    edges = 0;
    @(posedge clk);
    #(period / 8.0);
    while (!ready && edges < 8) begin
      @(posedge clk);
      #(period / 8.0);
      edges = edges + 1;
    end
    checks = checks + 1;
    if (!ready)
      fail({label, ": READY not back within 8 edges"});
  endtask

  // One operation, or a pair when the code is held over two accepting edges.
  // OP and MODE are applied at a random phase of the cycle before the
  // accepting edge. OP is taken away at a random phase inside
  // the last operation, and MODE is scrambled then, since it is taken only
  // with OP. The addresses and data stay until the next operation.
  task automatic operation(input logic fast, input logic [1:0] kind, input logic held,
                           input logic interrupt, input logic [3:0] row_a,
                           input logic [3:0] row_b, input logic [15:0] data);
    integer repeats;
    real    phase;
    repeats = held ? 2 : 1;

    // The addresses and data wait for the falling edge after READY rose,
    // as the host rules ask, when OP comes before it.
    set_clock_mode(fast);
    phase = random_phase(0.85);
    #(phase);
    mode = fast;
    op   = kind;
    if (phase < 0.375 * period) begin
      @(negedge clk);
      #0.01;
    end
    addr_a = row_a;
    addr_b = row_b;
    wdata  = data;

    for (int i = 0; i < repeats; i++) begin
      @(posedge clk);
      expect_operation(kind, row_a, row_b, data);
      if (i == repeats - 1) begin
        #(random_inside(fast ? 2 : 1));
        op   = IDLE;
        mode = random_below(2);
      end
      if (interrupt) begin
        #(random_below(1000) * period * 1.5 / 1000.0);
        rst_n = 1'b0;
        resets = resets + 1;
        if (kind == WRITE)
          memory[row_a] = 16'hxxxx;
        expected_rdata = 16'hxxxx;
        expected_and   = 16'hxxxx;
        expected_nor   = 16'hxxxx;
        @(negedge clk);
        #0.01;
        op = IDLE;
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #(period / 8.0);
        return;
      end
      wait_ready("operation");
      check_outputs(kind == READ ? "read" : kind == WRITE ? "write" : "compute");
    end
    if (held)
      held_pairs = held_pairs + 1;
    mode = fast;
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  integer count = 400;
  logic   fast_now = 1'b1;
  integer gaps [0:3] = '{0, 1, 2, 5};
  integer gap_counts [0:5] = '{0, 0, 0, 0, 0, 0};

  initial begin
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("operations=%d", count)) ;
    for (int i = 0; i < 4; i++)
      operations[i] = 0;
    for (int row = 0; row < 16; row++)
      memory[row] = 16'hxxxx;

    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // every row written once in each mode first
    for (int row = 0; row < 16; row++)
      operation(row % 2, WRITE, 1'b0, 1'b0, row, 0, $random(seed));

    for (int i = 0; i < count; i++) begin
      logic [1:0] kind;
      integer gap;
      if (random_below(5) == 0)
        fast_now = ~fast_now;
      kind = 1 + random_below(3);
      operation(fast_now, kind, random_below(8) == 0, random_below(40) == 0,
                random_below(16), random_below(16), $random(seed));
      gap = gaps[random_below(4)];
      gap_counts[gap] = gap_counts[gap] + 1;
      if (gap > 0) begin
        repeat (gap) @(posedge clk);
        #(period / 8.0);
      end
    end

    $display("operations = %0d", operations[1] + operations[2] + operations[3]);
    $display("reads = %0d", operations[READ]);
    $display("writes = %0d", operations[WRITE]);
    $display("computes = %0d", operations[COMPUTE]);
    $display("held_pairs = %0d", held_pairs);
    $display("resets = %0d", resets);
    $display("mode_changes = %0d", mode_changes);
    $display("gaps = %0d %0d %0d %0d", gap_counts[0], gap_counts[1], gap_counts[2], gap_counts[5]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end of sequence");
    $finish;
  end

endmodule
