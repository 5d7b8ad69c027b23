//------------------------------------------------------------------------------
// netlist_small.v  hand-written gate-level netlist of kit cells
//------------------------------------------------------------------------------

module small(clk, rst_n, in, out, out_n);
  input clk;
  input rst_n;
  input [1:0] in;
  output out;
  output out_n;
  wire _0_;
  wire \gate.mid ;
  wire held;
  assign held = \gate.mid ;
  sg13g2_nand2b_1 _1_ (
    .A_N(in[1]),
    .B(in[0]),
    .Y(_0_)
  );
  sg13g2_a21oi_1 \stage.one  (
    .A1(_0_),
    .A2(1'b1),
    .B1(in[0]),
    .Y(\gate.mid )
  );
  sg13g2_dfrbp_1 flop (
    .CLK(clk),
    .D(held),
    .RESET_B(rst_n),
    .Q(out),
    .Q_N()
  );
  sg13g2_inv_1 _2_ (
    .A(held),
    .Y(out_n)
  );
endmodule
