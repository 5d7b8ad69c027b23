//------------------------------------------------------------------------------
// netlist_unknown_pin.v  inverter connected on a pin it does not have
//------------------------------------------------------------------------------

module unknown_pin(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Z(y)
  );
endmodule
