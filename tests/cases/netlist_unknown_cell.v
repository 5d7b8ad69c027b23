//------------------------------------------------------------------------------
// netlist_unknown_cell.v  instance of a cell the kit does not have
//------------------------------------------------------------------------------

module unknown(a, b, y);
  input a;
  input b;
  output y;
  sg13g2_nand9_1 _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
