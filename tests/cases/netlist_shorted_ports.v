//------------------------------------------------------------------------------
// netlist_shorted_ports.v  two outputs joined by an assign
//------------------------------------------------------------------------------

module shorted(a, y, y_copy);
  input a;
  output y;
  output y_copy;
  assign y_copy = y;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
