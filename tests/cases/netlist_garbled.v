//------------------------------------------------------------------------------
// netlist_garbled.v  instance with a broken connection list
//------------------------------------------------------------------------------

module garbled(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (
    .A(a)
    .Y(y)
  );
endmodule
