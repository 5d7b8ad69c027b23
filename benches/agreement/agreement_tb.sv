//------------------------------------------------------------------------------
// agreement_tb.sv  model compute of the four input pairs
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module agreement_tb;

  localparam real        FAST_PERIOD      = 5000.0;
  localparam real        LOW_POWER_PERIOD = 250000.0;
  localparam logic [1:0] IDLE    = 2'b00;
  localparam logic [1:0] READ    = 2'b01;
  localparam logic [1:0] WRITE   = 2'b10;
  localparam logic [1:0] COMPUTE = 2'b11;

  // Rows 14 and 15 hold the pairs 11, 10, 01 and 00 in every group of four
  // columns.
  localparam logic [15:0] ROW_14 = 16'h3333;
  localparam logic [15:0] ROW_15 = 16'h5555;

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
  integer      errors = 0;
  real         wl_en_time = 0.0;
  real         set_time = 0.0;
  real         period = FAST_PERIOD;
  real         start_pj;
  real         start_time;

  logram_model dut (
    .clk (clk), .rst_n (rst_n), .mode (mode), .op (op), .addr_a (addr_a), .addr_b (addr_b),
    .wdata (wdata), .and_out (and_out), .nor_out (nor_out), .rdata (rdata), .ready (ready),
    .separation_one_mv (separation_one_mv), .separation_unpulled_mv (separation_unpulled_mv),
    .energy_pj (energy_pj)
  );

  always #(period / 2.0) clk = ~clk;

  // SET of the last access, from the rise of its wordline enable
  always @(posedge dut.wl_en) wl_en_time = $realtime;
  always @(posedge dut.set)   set_time   = $realtime - wl_en_time;

  //----------------------------------------------------------------------------
  // One operation, four counts
  //----------------------------------------------------------------------------

  task automatic operation(input logic [1:0] code, input logic [3:0] a, input logic [3:0] b,
                           input logic [15:0] data);
    @(negedge clk);
    op     = code;
    addr_a = a;
    addr_b = b;
    wdata  = data;
    @(negedge clk);
    op = IDLE;
    repeat (3) @(negedge clk);
  endtask

  // Energy of one operation in its slot, in pJ
  task automatic measure(input string name, input logic [1:0] code, input logic [3:0] a,
                         input logic [3:0] b, input logic [15:0] data);
    start_pj = energy_pj;
    operation(code, a, b, data);
    $display("energy_%s_pj = %.4f", name, energy_pj - start_pj);
  endtask

  task automatic expect_word(input string name, input logic [15:0] seen, input logic [15:0] wanted);
    if (seen !== wanted) begin
      $display("%s = %h, expected %h", name, seen, wanted);
      errors++;
    end
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    operation(WRITE, 4'd14, 4'd0, ROW_14);
    operation(WRITE, 4'd15, 4'd0, ROW_15);
    operation(COMPUTE, 4'd14, 4'd15, 16'h0000);
    expect_word("and", and_out, ROW_14 & ROW_15);
    expect_word("nor", nor_out, ~(ROW_14 | ROW_15));

    $display("separation_one_mv = %.4f", separation_one_mv);
    $display("separation_unpulled_mv = %.4f", separation_unpulled_mv);
    $display("set_ps = %.1f", set_time);

    operation(READ, 4'd14, 4'd0, 16'h0000);
    expect_word("rdata", rdata, ROW_14);
    $display("energy_pj = %.4f", energy_pj);

    measure("write_fast", WRITE, 4'd15, 4'd0, ROW_15);
    measure("read_fast", READ, 4'd14, 4'd0, 16'h0000);
    measure("compute_fast", COMPUTE, 4'd14, 4'd15, 16'h0000);

    mode   = 1'b0;
    period = LOW_POWER_PERIOD;
    @(negedge clk);
    measure("write_low_power", WRITE, 4'd15, 4'd0, ROW_15);
    measure("read_low_power", READ, 4'd14, 4'd0, 16'h0000);
    expect_word("rdata", rdata, ROW_14);
    measure("compute_low_power", COMPUTE, 4'd14, 4'd15, 16'h0000);
    expect_word("and", and_out, ROW_14 & ROW_15);
    expect_word("nor", nor_out, ~(ROW_14 | ROW_15));

    // Supply current of computes at one per microsecond, four counts apart
    start_pj   = energy_pj;
    start_time = $realtime;
    repeat (2) begin
      op = COMPUTE;
      @(negedge clk);
      op = IDLE;
      repeat (3) @(negedge clk);
    end
    $display("lp_current_model_ua = %.4f", (energy_pj - start_pj) / dut.vdd_v / (($realtime - start_time) * 1e-6));
    $display("model_errors = %0d", errors);
    $display("end of sequence");
    $finish;
  end

endmodule
