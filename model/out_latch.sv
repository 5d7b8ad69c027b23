//------------------------------------------------------------------------------
// out_latch.sv  result latch loaded from a sense amplifier
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module out_latch (
  input  logic load,
  input  logic one,
  input  logic zero,
  output logic q
);

  logic loaded;

  initial begin
    q      = 1'b0;
    loaded = 1'b0;
  end

  always @(posedge load)
    loaded = 1'b0;

  always @(load or one or zero)
    if (load === 1'b1) begin
      if (one === 1'b1 && zero === 1'b0) begin
        q      = 1'b1;
        loaded = 1'b1;
      end else if (zero === 1'b1 && one === 1'b0) begin
        q      = 1'b0;
        loaded = 1'b1;
      end else if (one !== 1'b0 || zero !== 1'b0) begin
        q      = 1'bx;
        loaded = 1'b1;
      end
    end

  // A load window that closed before the amplifier decided leaves a stale
  // result in the transistors, so the model shows it as unknown.
  always @(negedge load)
    if (!loaded)
      q = 1'bx;

endmodule
