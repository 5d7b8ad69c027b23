//------------------------------------------------------------------------------
// netlist_open_input.v  nand2 with its B input left open
//------------------------------------------------------------------------------

module open_input(a, y);
  input a;
  output y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule
