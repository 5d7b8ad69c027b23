//------------------------------------------------------------------------------
// write_driver.sv  tri-state line drive and cell write timing
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module write_driver (
  input  logic        we,
  input  logic        d,
  input  logic [15:0] wordline,
  input  real         write_ps,
  output logic        bl_low,
  output logic        bl_high,
  output logic        blb_low,
  output logic        blb_high,
  output logic [15:0] cells
);

  assign bl_low   = we & ~d;
  assign bl_high  = we &  d;
  assign blb_low  = we &  d;
  assign blb_high = we & ~d;

  initial cells = 'x;

  //----------------------------------------------------------------------------
  // Cell write, row by row
  //----------------------------------------------------------------------------

  // A cell takes the data only if the driver and its wordline overlap for the
  // far cell's write time. A shorter overlap that should have changed the
  // cell leaves it unknown.
  for (genvar row = 0; row < 16; row++) begin : rows
    logic writing;
    real  start;

    assign writing = we & wordline[row];

    always @(posedge writing)
      start = $realtime;

    always @(negedge writing)
      if ($realtime - start >= write_ps)
        cells[row] = d;
      else if (cells[row] !== d)
        cells[row] = 1'bx;
  end

endmodule
