logram standby current with the clock stopped

* macro and its blocks above the leaf cells
.include $ROOT/circuits/logram.sp
.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/timing.sp
.include $ROOT/circuits/column.sp
.include $ROOT/circuits/wires.sp
.include $ROOT/build/sequencer/sequencer.sp

* supplies: the macro's own, and one for the bench drivers and loads
VDD   vdd   0  {vdd}
VDDB  vddb  0  {vdd}

* macro
XMAC  p_clk p_rst_n p_mode p_op1 p_op0 p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_wd15 p_wd14 p_wd13 p_wd12 p_wd11 p_wd10 p_wd9 p_wd8 p_wd7 p_wd6 p_wd5 p_wd4 p_wd3 p_wd2 p_wd1 p_wd0
+ p_and15 p_and14 p_and13 p_and12 p_and11 p_and10 p_and9 p_and8 p_and7 p_and6 p_and5 p_and4 p_and3 p_and2 p_and1 p_and0 p_nor15 p_nor14 p_nor13 p_nor12 p_nor11 p_nor10 p_nor9 p_nor8 p_nor7 p_nor6 p_nor5 p_nor4 p_nor3 p_nor2 p_nor1 p_nor0 p_rd15 p_rd14 p_rd13 p_rd12 p_rd11 p_rd10 p_rd9 p_rd8 p_rd7 p_rd6 p_rd5 p_rd4 p_rd3 p_rd2 p_rd1 p_rd0 p_ready vdd 0 logram

* input drivers: sources through 100 ohm into kit buffers
RS_clk  s_clk  g_clk  100
XB_clk  p_clk  g_clk  vddb  0  sg13g2_buf_4
RS_rst_n  s_rst_n  g_rst_n  100
XB_rst_n  p_rst_n  g_rst_n  vddb  0  sg13g2_buf_1
RS_mode  s_mode  g_mode  100
XB_mode  p_mode  g_mode  vddb  0  sg13g2_buf_1
RS_op1  s_op1  g_op1  100
XB_op1  p_op1  g_op1  vddb  0  sg13g2_buf_1
RS_op0  s_op0  g_op0  100
XB_op0  p_op0  g_op0  vddb  0  sg13g2_buf_1
RS_a3  s_a3  g_a3  100
XB_a3  p_a3  g_a3  vddb  0  sg13g2_buf_1
RS_a2  s_a2  g_a2  100
XB_a2  p_a2  g_a2  vddb  0  sg13g2_buf_1
RS_a1  s_a1  g_a1  100
XB_a1  p_a1  g_a1  vddb  0  sg13g2_buf_1
RS_a0  s_a0  g_a0  100
XB_a0  p_a0  g_a0  vddb  0  sg13g2_buf_1
RS_b3  s_b3  g_b3  100
XB_b3  p_b3  g_b3  vddb  0  sg13g2_buf_1
RS_b2  s_b2  g_b2  100
XB_b2  p_b2  g_b2  vddb  0  sg13g2_buf_1
RS_b1  s_b1  g_b1  100
XB_b1  p_b1  g_b1  vddb  0  sg13g2_buf_1
RS_b0  s_b0  g_b0  100
XB_b0  p_b0  g_b0  vddb  0  sg13g2_buf_1
RS_wd15  s_wd15  g_wd15  100
XB_wd15  p_wd15  g_wd15  vddb  0  sg13g2_buf_1
RS_wd14  s_wd14  g_wd14  100
XB_wd14  p_wd14  g_wd14  vddb  0  sg13g2_buf_1
RS_wd13  s_wd13  g_wd13  100
XB_wd13  p_wd13  g_wd13  vddb  0  sg13g2_buf_1
RS_wd12  s_wd12  g_wd12  100
XB_wd12  p_wd12  g_wd12  vddb  0  sg13g2_buf_1
RS_wd11  s_wd11  g_wd11  100
XB_wd11  p_wd11  g_wd11  vddb  0  sg13g2_buf_1
RS_wd10  s_wd10  g_wd10  100
XB_wd10  p_wd10  g_wd10  vddb  0  sg13g2_buf_1
RS_wd9  s_wd9  g_wd9  100
XB_wd9  p_wd9  g_wd9  vddb  0  sg13g2_buf_1
RS_wd8  s_wd8  g_wd8  100
XB_wd8  p_wd8  g_wd8  vddb  0  sg13g2_buf_1
RS_wd7  s_wd7  g_wd7  100
XB_wd7  p_wd7  g_wd7  vddb  0  sg13g2_buf_1
RS_wd6  s_wd6  g_wd6  100
XB_wd6  p_wd6  g_wd6  vddb  0  sg13g2_buf_1
RS_wd5  s_wd5  g_wd5  100
XB_wd5  p_wd5  g_wd5  vddb  0  sg13g2_buf_1
RS_wd4  s_wd4  g_wd4  100
XB_wd4  p_wd4  g_wd4  vddb  0  sg13g2_buf_1
RS_wd3  s_wd3  g_wd3  100
XB_wd3  p_wd3  g_wd3  vddb  0  sg13g2_buf_1
RS_wd2  s_wd2  g_wd2  100
XB_wd2  p_wd2  g_wd2  vddb  0  sg13g2_buf_1
RS_wd1  s_wd1  g_wd1  100
XB_wd1  p_wd1  g_wd1  vddb  0  sg13g2_buf_1
RS_wd0  s_wd0  g_wd0  100
XB_wd0  p_wd0  g_wd0  vddb  0  sg13g2_buf_1

* output loads: a kit inverter and 10 fF of wire each
XL_and15  n_and15  p_and15  vddb  0  sg13g2_inv_1
CL_and15  p_and15  0  10f
XL_and14  n_and14  p_and14  vddb  0  sg13g2_inv_1
CL_and14  p_and14  0  10f
XL_and13  n_and13  p_and13  vddb  0  sg13g2_inv_1
CL_and13  p_and13  0  10f
XL_and12  n_and12  p_and12  vddb  0  sg13g2_inv_1
CL_and12  p_and12  0  10f
XL_and11  n_and11  p_and11  vddb  0  sg13g2_inv_1
CL_and11  p_and11  0  10f
XL_and10  n_and10  p_and10  vddb  0  sg13g2_inv_1
CL_and10  p_and10  0  10f
XL_and9  n_and9  p_and9  vddb  0  sg13g2_inv_1
CL_and9  p_and9  0  10f
XL_and8  n_and8  p_and8  vddb  0  sg13g2_inv_1
CL_and8  p_and8  0  10f
XL_and7  n_and7  p_and7  vddb  0  sg13g2_inv_1
CL_and7  p_and7  0  10f
XL_and6  n_and6  p_and6  vddb  0  sg13g2_inv_1
CL_and6  p_and6  0  10f
XL_and5  n_and5  p_and5  vddb  0  sg13g2_inv_1
CL_and5  p_and5  0  10f
XL_and4  n_and4  p_and4  vddb  0  sg13g2_inv_1
CL_and4  p_and4  0  10f
XL_and3  n_and3  p_and3  vddb  0  sg13g2_inv_1
CL_and3  p_and3  0  10f
XL_and2  n_and2  p_and2  vddb  0  sg13g2_inv_1
CL_and2  p_and2  0  10f
XL_and1  n_and1  p_and1  vddb  0  sg13g2_inv_1
CL_and1  p_and1  0  10f
XL_and0  n_and0  p_and0  vddb  0  sg13g2_inv_1
CL_and0  p_and0  0  10f
XL_nor15  n_nor15  p_nor15  vddb  0  sg13g2_inv_1
CL_nor15  p_nor15  0  10f
XL_nor14  n_nor14  p_nor14  vddb  0  sg13g2_inv_1
CL_nor14  p_nor14  0  10f
XL_nor13  n_nor13  p_nor13  vddb  0  sg13g2_inv_1
CL_nor13  p_nor13  0  10f
XL_nor12  n_nor12  p_nor12  vddb  0  sg13g2_inv_1
CL_nor12  p_nor12  0  10f
XL_nor11  n_nor11  p_nor11  vddb  0  sg13g2_inv_1
CL_nor11  p_nor11  0  10f
XL_nor10  n_nor10  p_nor10  vddb  0  sg13g2_inv_1
CL_nor10  p_nor10  0  10f
XL_nor9  n_nor9  p_nor9  vddb  0  sg13g2_inv_1
CL_nor9  p_nor9  0  10f
XL_nor8  n_nor8  p_nor8  vddb  0  sg13g2_inv_1
CL_nor8  p_nor8  0  10f
XL_nor7  n_nor7  p_nor7  vddb  0  sg13g2_inv_1
CL_nor7  p_nor7  0  10f
XL_nor6  n_nor6  p_nor6  vddb  0  sg13g2_inv_1
CL_nor6  p_nor6  0  10f
XL_nor5  n_nor5  p_nor5  vddb  0  sg13g2_inv_1
CL_nor5  p_nor5  0  10f
XL_nor4  n_nor4  p_nor4  vddb  0  sg13g2_inv_1
CL_nor4  p_nor4  0  10f
XL_nor3  n_nor3  p_nor3  vddb  0  sg13g2_inv_1
CL_nor3  p_nor3  0  10f
XL_nor2  n_nor2  p_nor2  vddb  0  sg13g2_inv_1
CL_nor2  p_nor2  0  10f
XL_nor1  n_nor1  p_nor1  vddb  0  sg13g2_inv_1
CL_nor1  p_nor1  0  10f
XL_nor0  n_nor0  p_nor0  vddb  0  sg13g2_inv_1
CL_nor0  p_nor0  0  10f
XL_rd15  n_rd15  p_rd15  vddb  0  sg13g2_inv_1
CL_rd15  p_rd15  0  10f
XL_rd14  n_rd14  p_rd14  vddb  0  sg13g2_inv_1
CL_rd14  p_rd14  0  10f
XL_rd13  n_rd13  p_rd13  vddb  0  sg13g2_inv_1
CL_rd13  p_rd13  0  10f
XL_rd12  n_rd12  p_rd12  vddb  0  sg13g2_inv_1
CL_rd12  p_rd12  0  10f
XL_rd11  n_rd11  p_rd11  vddb  0  sg13g2_inv_1
CL_rd11  p_rd11  0  10f
XL_rd10  n_rd10  p_rd10  vddb  0  sg13g2_inv_1
CL_rd10  p_rd10  0  10f
XL_rd9  n_rd9  p_rd9  vddb  0  sg13g2_inv_1
CL_rd9  p_rd9  0  10f
XL_rd8  n_rd8  p_rd8  vddb  0  sg13g2_inv_1
CL_rd8  p_rd8  0  10f
XL_rd7  n_rd7  p_rd7  vddb  0  sg13g2_inv_1
CL_rd7  p_rd7  0  10f
XL_rd6  n_rd6  p_rd6  vddb  0  sg13g2_inv_1
CL_rd6  p_rd6  0  10f
XL_rd5  n_rd5  p_rd5  vddb  0  sg13g2_inv_1
CL_rd5  p_rd5  0  10f
XL_rd4  n_rd4  p_rd4  vddb  0  sg13g2_inv_1
CL_rd4  p_rd4  0  10f
XL_rd3  n_rd3  p_rd3  vddb  0  sg13g2_inv_1
CL_rd3  p_rd3  0  10f
XL_rd2  n_rd2  p_rd2  vddb  0  sg13g2_inv_1
CL_rd2  p_rd2  0  10f
XL_rd1  n_rd1  p_rd1  vddb  0  sg13g2_inv_1
CL_rd1  p_rd1  0  10f
XL_rd0  n_rd0  p_rd0  vddb  0  sg13g2_inv_1
CL_rd0  p_rd0  0  10f
XL_ready  n_ready  p_ready  vddb  0  sg13g2_inv_1
CL_ready  p_ready  0  10f

* array, latches and lines preloaded
.ic v(xmac.xcol0.xc0.q)={1*vdd} v(xmac.xcol0.xc0.qb)={0*vdd}
.ic v(xmac.xcol1.xc0.q)={1*vdd} v(xmac.xcol1.xc0.qb)={0*vdd}
.ic v(xmac.xcol2.xc0.q)={1*vdd} v(xmac.xcol2.xc0.qb)={0*vdd}
.ic v(xmac.xcol3.xc0.q)={0*vdd} v(xmac.xcol3.xc0.qb)={1*vdd}
.ic v(xmac.xcol4.xc0.q)={1*vdd} v(xmac.xcol4.xc0.qb)={0*vdd}
.ic v(xmac.xcol5.xc0.q)={1*vdd} v(xmac.xcol5.xc0.qb)={0*vdd}
.ic v(xmac.xcol6.xc0.q)={1*vdd} v(xmac.xcol6.xc0.qb)={0*vdd}
.ic v(xmac.xcol7.xc0.q)={1*vdd} v(xmac.xcol7.xc0.qb)={0*vdd}
.ic v(xmac.xcol8.xc0.q)={1*vdd} v(xmac.xcol8.xc0.qb)={0*vdd}
.ic v(xmac.xcol9.xc0.q)={1*vdd} v(xmac.xcol9.xc0.qb)={0*vdd}
.ic v(xmac.xcol10.xc0.q)={1*vdd} v(xmac.xcol10.xc0.qb)={0*vdd}
.ic v(xmac.xcol11.xc0.q)={0*vdd} v(xmac.xcol11.xc0.qb)={1*vdd}
.ic v(xmac.xcol12.xc0.q)={1*vdd} v(xmac.xcol12.xc0.qb)={0*vdd}
.ic v(xmac.xcol13.xc0.q)={1*vdd} v(xmac.xcol13.xc0.qb)={0*vdd}
.ic v(xmac.xcol14.xc0.q)={0*vdd} v(xmac.xcol14.xc0.qb)={1*vdd}
.ic v(xmac.xcol15.xc0.q)={1*vdd} v(xmac.xcol15.xc0.qb)={0*vdd}
.ic v(xmac.xcol0.xc1.q)={1*vdd} v(xmac.xcol0.xc1.qb)={0*vdd}
.ic v(xmac.xcol1.xc1.q)={1*vdd} v(xmac.xcol1.xc1.qb)={0*vdd}
.ic v(xmac.xcol2.xc1.q)={0*vdd} v(xmac.xcol2.xc1.qb)={1*vdd}
.ic v(xmac.xcol3.xc1.q)={1*vdd} v(xmac.xcol3.xc1.qb)={0*vdd}
.ic v(xmac.xcol4.xc1.q)={0*vdd} v(xmac.xcol4.xc1.qb)={1*vdd}
.ic v(xmac.xcol5.xc1.q)={1*vdd} v(xmac.xcol5.xc1.qb)={0*vdd}
.ic v(xmac.xcol6.xc1.q)={0*vdd} v(xmac.xcol6.xc1.qb)={1*vdd}
.ic v(xmac.xcol7.xc1.q)={1*vdd} v(xmac.xcol7.xc1.qb)={0*vdd}
.ic v(xmac.xcol8.xc1.q)={1*vdd} v(xmac.xcol8.xc1.qb)={0*vdd}
.ic v(xmac.xcol9.xc1.q)={0*vdd} v(xmac.xcol9.xc1.qb)={1*vdd}
.ic v(xmac.xcol10.xc1.q)={0*vdd} v(xmac.xcol10.xc1.qb)={1*vdd}
.ic v(xmac.xcol11.xc1.q)={0*vdd} v(xmac.xcol11.xc1.qb)={1*vdd}
.ic v(xmac.xcol12.xc1.q)={0*vdd} v(xmac.xcol12.xc1.qb)={1*vdd}
.ic v(xmac.xcol13.xc1.q)={0*vdd} v(xmac.xcol13.xc1.qb)={1*vdd}
.ic v(xmac.xcol14.xc1.q)={0*vdd} v(xmac.xcol14.xc1.qb)={1*vdd}
.ic v(xmac.xcol15.xc1.q)={1*vdd} v(xmac.xcol15.xc1.qb)={0*vdd}
.ic v(xmac.xcol0.xc2.q)={1*vdd} v(xmac.xcol0.xc2.qb)={0*vdd}
.ic v(xmac.xcol1.xc2.q)={1*vdd} v(xmac.xcol1.xc2.qb)={0*vdd}
.ic v(xmac.xcol2.xc2.q)={1*vdd} v(xmac.xcol2.xc2.qb)={0*vdd}
.ic v(xmac.xcol3.xc2.q)={1*vdd} v(xmac.xcol3.xc2.qb)={0*vdd}
.ic v(xmac.xcol4.xc2.q)={1*vdd} v(xmac.xcol4.xc2.qb)={0*vdd}
.ic v(xmac.xcol5.xc2.q)={0*vdd} v(xmac.xcol5.xc2.qb)={1*vdd}
.ic v(xmac.xcol6.xc2.q)={1*vdd} v(xmac.xcol6.xc2.qb)={0*vdd}
.ic v(xmac.xcol7.xc2.q)={0*vdd} v(xmac.xcol7.xc2.qb)={1*vdd}
.ic v(xmac.xcol8.xc2.q)={1*vdd} v(xmac.xcol8.xc2.qb)={0*vdd}
.ic v(xmac.xcol9.xc2.q)={1*vdd} v(xmac.xcol9.xc2.qb)={0*vdd}
.ic v(xmac.xcol10.xc2.q)={0*vdd} v(xmac.xcol10.xc2.qb)={1*vdd}
.ic v(xmac.xcol11.xc2.q)={0*vdd} v(xmac.xcol11.xc2.qb)={1*vdd}
.ic v(xmac.xcol12.xc2.q)={1*vdd} v(xmac.xcol12.xc2.qb)={0*vdd}
.ic v(xmac.xcol13.xc2.q)={0*vdd} v(xmac.xcol13.xc2.qb)={1*vdd}
.ic v(xmac.xcol14.xc2.q)={0*vdd} v(xmac.xcol14.xc2.qb)={1*vdd}
.ic v(xmac.xcol15.xc2.q)={1*vdd} v(xmac.xcol15.xc2.qb)={0*vdd}
.ic v(xmac.xcol0.xc3.q)={1*vdd} v(xmac.xcol0.xc3.qb)={0*vdd}
.ic v(xmac.xcol1.xc3.q)={1*vdd} v(xmac.xcol1.xc3.qb)={0*vdd}
.ic v(xmac.xcol2.xc3.q)={1*vdd} v(xmac.xcol2.xc3.qb)={0*vdd}
.ic v(xmac.xcol3.xc3.q)={1*vdd} v(xmac.xcol3.xc3.qb)={0*vdd}
.ic v(xmac.xcol4.xc3.q)={0*vdd} v(xmac.xcol4.xc3.qb)={1*vdd}
.ic v(xmac.xcol5.xc3.q)={0*vdd} v(xmac.xcol5.xc3.qb)={1*vdd}
.ic v(xmac.xcol6.xc3.q)={0*vdd} v(xmac.xcol6.xc3.qb)={1*vdd}
.ic v(xmac.xcol7.xc3.q)={0*vdd} v(xmac.xcol7.xc3.qb)={1*vdd}
.ic v(xmac.xcol8.xc3.q)={1*vdd} v(xmac.xcol8.xc3.qb)={0*vdd}
.ic v(xmac.xcol9.xc3.q)={1*vdd} v(xmac.xcol9.xc3.qb)={0*vdd}
.ic v(xmac.xcol10.xc3.q)={1*vdd} v(xmac.xcol10.xc3.qb)={0*vdd}
.ic v(xmac.xcol11.xc3.q)={1*vdd} v(xmac.xcol11.xc3.qb)={0*vdd}
.ic v(xmac.xcol12.xc3.q)={0*vdd} v(xmac.xcol12.xc3.qb)={1*vdd}
.ic v(xmac.xcol13.xc3.q)={0*vdd} v(xmac.xcol13.xc3.qb)={1*vdd}
.ic v(xmac.xcol14.xc3.q)={0*vdd} v(xmac.xcol14.xc3.qb)={1*vdd}
.ic v(xmac.xcol15.xc3.q)={0*vdd} v(xmac.xcol15.xc3.qb)={1*vdd}
.ic v(xmac.xcol0.xc4.q)={1*vdd} v(xmac.xcol0.xc4.qb)={0*vdd}
.ic v(xmac.xcol1.xc4.q)={1*vdd} v(xmac.xcol1.xc4.qb)={0*vdd}
.ic v(xmac.xcol2.xc4.q)={1*vdd} v(xmac.xcol2.xc4.qb)={0*vdd}
.ic v(xmac.xcol3.xc4.q)={0*vdd} v(xmac.xcol3.xc4.qb)={1*vdd}
.ic v(xmac.xcol4.xc4.q)={0*vdd} v(xmac.xcol4.xc4.qb)={1*vdd}
.ic v(xmac.xcol5.xc4.q)={0*vdd} v(xmac.xcol5.xc4.qb)={1*vdd}
.ic v(xmac.xcol6.xc4.q)={1*vdd} v(xmac.xcol6.xc4.qb)={0*vdd}
.ic v(xmac.xcol7.xc4.q)={1*vdd} v(xmac.xcol7.xc4.qb)={0*vdd}
.ic v(xmac.xcol8.xc4.q)={0*vdd} v(xmac.xcol8.xc4.qb)={1*vdd}
.ic v(xmac.xcol9.xc4.q)={1*vdd} v(xmac.xcol9.xc4.qb)={0*vdd}
.ic v(xmac.xcol10.xc4.q)={1*vdd} v(xmac.xcol10.xc4.qb)={0*vdd}
.ic v(xmac.xcol11.xc4.q)={1*vdd} v(xmac.xcol11.xc4.qb)={0*vdd}
.ic v(xmac.xcol12.xc4.q)={1*vdd} v(xmac.xcol12.xc4.qb)={0*vdd}
.ic v(xmac.xcol13.xc4.q)={1*vdd} v(xmac.xcol13.xc4.qb)={0*vdd}
.ic v(xmac.xcol14.xc4.q)={1*vdd} v(xmac.xcol14.xc4.qb)={0*vdd}
.ic v(xmac.xcol15.xc4.q)={1*vdd} v(xmac.xcol15.xc4.qb)={0*vdd}
.ic v(xmac.xcol0.xc5.q)={1*vdd} v(xmac.xcol0.xc5.qb)={0*vdd}
.ic v(xmac.xcol1.xc5.q)={1*vdd} v(xmac.xcol1.xc5.qb)={0*vdd}
.ic v(xmac.xcol2.xc5.q)={0*vdd} v(xmac.xcol2.xc5.qb)={1*vdd}
.ic v(xmac.xcol3.xc5.q)={1*vdd} v(xmac.xcol3.xc5.qb)={0*vdd}
.ic v(xmac.xcol4.xc5.q)={1*vdd} v(xmac.xcol4.xc5.qb)={0*vdd}
.ic v(xmac.xcol5.xc5.q)={1*vdd} v(xmac.xcol5.xc5.qb)={0*vdd}
.ic v(xmac.xcol6.xc5.q)={1*vdd} v(xmac.xcol6.xc5.qb)={0*vdd}
.ic v(xmac.xcol7.xc5.q)={1*vdd} v(xmac.xcol7.xc5.qb)={0*vdd}
.ic v(xmac.xcol8.xc5.q)={0*vdd} v(xmac.xcol8.xc5.qb)={1*vdd}
.ic v(xmac.xcol9.xc5.q)={0*vdd} v(xmac.xcol9.xc5.qb)={1*vdd}
.ic v(xmac.xcol10.xc5.q)={0*vdd} v(xmac.xcol10.xc5.qb)={1*vdd}
.ic v(xmac.xcol11.xc5.q)={1*vdd} v(xmac.xcol11.xc5.qb)={0*vdd}
.ic v(xmac.xcol12.xc5.q)={0*vdd} v(xmac.xcol12.xc5.qb)={1*vdd}
.ic v(xmac.xcol13.xc5.q)={0*vdd} v(xmac.xcol13.xc5.qb)={1*vdd}
.ic v(xmac.xcol14.xc5.q)={1*vdd} v(xmac.xcol14.xc5.qb)={0*vdd}
.ic v(xmac.xcol15.xc5.q)={1*vdd} v(xmac.xcol15.xc5.qb)={0*vdd}
.ic v(xmac.xcol0.xc6.q)={1*vdd} v(xmac.xcol0.xc6.qb)={0*vdd}
.ic v(xmac.xcol1.xc6.q)={1*vdd} v(xmac.xcol1.xc6.qb)={0*vdd}
.ic v(xmac.xcol2.xc6.q)={1*vdd} v(xmac.xcol2.xc6.qb)={0*vdd}
.ic v(xmac.xcol3.xc6.q)={1*vdd} v(xmac.xcol3.xc6.qb)={0*vdd}
.ic v(xmac.xcol4.xc6.q)={0*vdd} v(xmac.xcol4.xc6.qb)={1*vdd}
.ic v(xmac.xcol5.xc6.q)={1*vdd} v(xmac.xcol5.xc6.qb)={0*vdd}
.ic v(xmac.xcol6.xc6.q)={0*vdd} v(xmac.xcol6.xc6.qb)={1*vdd}
.ic v(xmac.xcol7.xc6.q)={1*vdd} v(xmac.xcol7.xc6.qb)={0*vdd}
.ic v(xmac.xcol8.xc6.q)={0*vdd} v(xmac.xcol8.xc6.qb)={1*vdd}
.ic v(xmac.xcol9.xc6.q)={1*vdd} v(xmac.xcol9.xc6.qb)={0*vdd}
.ic v(xmac.xcol10.xc6.q)={0*vdd} v(xmac.xcol10.xc6.qb)={1*vdd}
.ic v(xmac.xcol11.xc6.q)={1*vdd} v(xmac.xcol11.xc6.qb)={0*vdd}
.ic v(xmac.xcol12.xc6.q)={1*vdd} v(xmac.xcol12.xc6.qb)={0*vdd}
.ic v(xmac.xcol13.xc6.q)={0*vdd} v(xmac.xcol13.xc6.qb)={1*vdd}
.ic v(xmac.xcol14.xc6.q)={1*vdd} v(xmac.xcol14.xc6.qb)={0*vdd}
.ic v(xmac.xcol15.xc6.q)={1*vdd} v(xmac.xcol15.xc6.qb)={0*vdd}
.ic v(xmac.xcol0.xc7.q)={1*vdd} v(xmac.xcol0.xc7.qb)={0*vdd}
.ic v(xmac.xcol1.xc7.q)={1*vdd} v(xmac.xcol1.xc7.qb)={0*vdd}
.ic v(xmac.xcol2.xc7.q)={0*vdd} v(xmac.xcol2.xc7.qb)={1*vdd}
.ic v(xmac.xcol3.xc7.q)={0*vdd} v(xmac.xcol3.xc7.qb)={1*vdd}
.ic v(xmac.xcol4.xc7.q)={0*vdd} v(xmac.xcol4.xc7.qb)={1*vdd}
.ic v(xmac.xcol5.xc7.q)={1*vdd} v(xmac.xcol5.xc7.qb)={0*vdd}
.ic v(xmac.xcol6.xc7.q)={1*vdd} v(xmac.xcol6.xc7.qb)={0*vdd}
.ic v(xmac.xcol7.xc7.q)={0*vdd} v(xmac.xcol7.xc7.qb)={1*vdd}
.ic v(xmac.xcol8.xc7.q)={0*vdd} v(xmac.xcol8.xc7.qb)={1*vdd}
.ic v(xmac.xcol9.xc7.q)={0*vdd} v(xmac.xcol9.xc7.qb)={1*vdd}
.ic v(xmac.xcol10.xc7.q)={1*vdd} v(xmac.xcol10.xc7.qb)={0*vdd}
.ic v(xmac.xcol11.xc7.q)={0*vdd} v(xmac.xcol11.xc7.qb)={1*vdd}
.ic v(xmac.xcol12.xc7.q)={1*vdd} v(xmac.xcol12.xc7.qb)={0*vdd}
.ic v(xmac.xcol13.xc7.q)={1*vdd} v(xmac.xcol13.xc7.qb)={0*vdd}
.ic v(xmac.xcol14.xc7.q)={0*vdd} v(xmac.xcol14.xc7.qb)={1*vdd}
.ic v(xmac.xcol15.xc7.q)={0*vdd} v(xmac.xcol15.xc7.qb)={1*vdd}
.ic v(xmac.xcol0.xc8.q)={1*vdd} v(xmac.xcol0.xc8.qb)={0*vdd}
.ic v(xmac.xcol1.xc8.q)={1*vdd} v(xmac.xcol1.xc8.qb)={0*vdd}
.ic v(xmac.xcol2.xc8.q)={1*vdd} v(xmac.xcol2.xc8.qb)={0*vdd}
.ic v(xmac.xcol3.xc8.q)={0*vdd} v(xmac.xcol3.xc8.qb)={1*vdd}
.ic v(xmac.xcol4.xc8.q)={1*vdd} v(xmac.xcol4.xc8.qb)={0*vdd}
.ic v(xmac.xcol5.xc8.q)={0*vdd} v(xmac.xcol5.xc8.qb)={1*vdd}
.ic v(xmac.xcol6.xc8.q)={0*vdd} v(xmac.xcol6.xc8.qb)={1*vdd}
.ic v(xmac.xcol7.xc8.q)={0*vdd} v(xmac.xcol7.xc8.qb)={1*vdd}
.ic v(xmac.xcol8.xc8.q)={0*vdd} v(xmac.xcol8.xc8.qb)={1*vdd}
.ic v(xmac.xcol9.xc8.q)={1*vdd} v(xmac.xcol9.xc8.qb)={0*vdd}
.ic v(xmac.xcol10.xc8.q)={1*vdd} v(xmac.xcol10.xc8.qb)={0*vdd}
.ic v(xmac.xcol11.xc8.q)={0*vdd} v(xmac.xcol11.xc8.qb)={1*vdd}
.ic v(xmac.xcol12.xc8.q)={0*vdd} v(xmac.xcol12.xc8.qb)={1*vdd}
.ic v(xmac.xcol13.xc8.q)={0*vdd} v(xmac.xcol13.xc8.qb)={1*vdd}
.ic v(xmac.xcol14.xc8.q)={0*vdd} v(xmac.xcol14.xc8.qb)={1*vdd}
.ic v(xmac.xcol15.xc8.q)={0*vdd} v(xmac.xcol15.xc8.qb)={1*vdd}
.ic v(xmac.xcol0.xc9.q)={1*vdd} v(xmac.xcol0.xc9.qb)={0*vdd}
.ic v(xmac.xcol1.xc9.q)={1*vdd} v(xmac.xcol1.xc9.qb)={0*vdd}
.ic v(xmac.xcol2.xc9.q)={0*vdd} v(xmac.xcol2.xc9.qb)={1*vdd}
.ic v(xmac.xcol3.xc9.q)={0*vdd} v(xmac.xcol3.xc9.qb)={1*vdd}
.ic v(xmac.xcol4.xc9.q)={1*vdd} v(xmac.xcol4.xc9.qb)={0*vdd}
.ic v(xmac.xcol5.xc9.q)={1*vdd} v(xmac.xcol5.xc9.qb)={0*vdd}
.ic v(xmac.xcol6.xc9.q)={0*vdd} v(xmac.xcol6.xc9.qb)={1*vdd}
.ic v(xmac.xcol7.xc9.q)={0*vdd} v(xmac.xcol7.xc9.qb)={1*vdd}
.ic v(xmac.xcol8.xc9.q)={1*vdd} v(xmac.xcol8.xc9.qb)={0*vdd}
.ic v(xmac.xcol9.xc9.q)={1*vdd} v(xmac.xcol9.xc9.qb)={0*vdd}
.ic v(xmac.xcol10.xc9.q)={0*vdd} v(xmac.xcol10.xc9.qb)={1*vdd}
.ic v(xmac.xcol11.xc9.q)={0*vdd} v(xmac.xcol11.xc9.qb)={1*vdd}
.ic v(xmac.xcol12.xc9.q)={1*vdd} v(xmac.xcol12.xc9.qb)={0*vdd}
.ic v(xmac.xcol13.xc9.q)={1*vdd} v(xmac.xcol13.xc9.qb)={0*vdd}
.ic v(xmac.xcol14.xc9.q)={0*vdd} v(xmac.xcol14.xc9.qb)={1*vdd}
.ic v(xmac.xcol15.xc9.q)={0*vdd} v(xmac.xcol15.xc9.qb)={1*vdd}
.ic v(xmac.xcol0.xc10.q)={1*vdd} v(xmac.xcol0.xc10.qb)={0*vdd}
.ic v(xmac.xcol1.xc10.q)={1*vdd} v(xmac.xcol1.xc10.qb)={0*vdd}
.ic v(xmac.xcol2.xc10.q)={1*vdd} v(xmac.xcol2.xc10.qb)={0*vdd}
.ic v(xmac.xcol3.xc10.q)={1*vdd} v(xmac.xcol3.xc10.qb)={0*vdd}
.ic v(xmac.xcol4.xc10.q)={1*vdd} v(xmac.xcol4.xc10.qb)={0*vdd}
.ic v(xmac.xcol5.xc10.q)={1*vdd} v(xmac.xcol5.xc10.qb)={0*vdd}
.ic v(xmac.xcol6.xc10.q)={1*vdd} v(xmac.xcol6.xc10.qb)={0*vdd}
.ic v(xmac.xcol7.xc10.q)={1*vdd} v(xmac.xcol7.xc10.qb)={0*vdd}
.ic v(xmac.xcol8.xc10.q)={1*vdd} v(xmac.xcol8.xc10.qb)={0*vdd}
.ic v(xmac.xcol9.xc10.q)={0*vdd} v(xmac.xcol9.xc10.qb)={1*vdd}
.ic v(xmac.xcol10.xc10.q)={1*vdd} v(xmac.xcol10.xc10.qb)={0*vdd}
.ic v(xmac.xcol11.xc10.q)={1*vdd} v(xmac.xcol11.xc10.qb)={0*vdd}
.ic v(xmac.xcol12.xc10.q)={0*vdd} v(xmac.xcol12.xc10.qb)={1*vdd}
.ic v(xmac.xcol13.xc10.q)={1*vdd} v(xmac.xcol13.xc10.qb)={0*vdd}
.ic v(xmac.xcol14.xc10.q)={1*vdd} v(xmac.xcol14.xc10.qb)={0*vdd}
.ic v(xmac.xcol15.xc10.q)={0*vdd} v(xmac.xcol15.xc10.qb)={1*vdd}
.ic v(xmac.xcol0.xc11.q)={1*vdd} v(xmac.xcol0.xc11.qb)={0*vdd}
.ic v(xmac.xcol1.xc11.q)={1*vdd} v(xmac.xcol1.xc11.qb)={0*vdd}
.ic v(xmac.xcol2.xc11.q)={0*vdd} v(xmac.xcol2.xc11.qb)={1*vdd}
.ic v(xmac.xcol3.xc11.q)={0*vdd} v(xmac.xcol3.xc11.qb)={1*vdd}
.ic v(xmac.xcol4.xc11.q)={1*vdd} v(xmac.xcol4.xc11.qb)={0*vdd}
.ic v(xmac.xcol5.xc11.q)={1*vdd} v(xmac.xcol5.xc11.qb)={0*vdd}
.ic v(xmac.xcol6.xc11.q)={0*vdd} v(xmac.xcol6.xc11.qb)={1*vdd}
.ic v(xmac.xcol7.xc11.q)={1*vdd} v(xmac.xcol7.xc11.qb)={0*vdd}
.ic v(xmac.xcol8.xc11.q)={1*vdd} v(xmac.xcol8.xc11.qb)={0*vdd}
.ic v(xmac.xcol9.xc11.q)={1*vdd} v(xmac.xcol9.xc11.qb)={0*vdd}
.ic v(xmac.xcol10.xc11.q)={1*vdd} v(xmac.xcol10.xc11.qb)={0*vdd}
.ic v(xmac.xcol11.xc11.q)={1*vdd} v(xmac.xcol11.xc11.qb)={0*vdd}
.ic v(xmac.xcol12.xc11.q)={1*vdd} v(xmac.xcol12.xc11.qb)={0*vdd}
.ic v(xmac.xcol13.xc11.q)={1*vdd} v(xmac.xcol13.xc11.qb)={0*vdd}
.ic v(xmac.xcol14.xc11.q)={1*vdd} v(xmac.xcol14.xc11.qb)={0*vdd}
.ic v(xmac.xcol15.xc11.q)={0*vdd} v(xmac.xcol15.xc11.qb)={1*vdd}
.ic v(xmac.xcol0.xc12.q)={1*vdd} v(xmac.xcol0.xc12.qb)={0*vdd}
.ic v(xmac.xcol1.xc12.q)={1*vdd} v(xmac.xcol1.xc12.qb)={0*vdd}
.ic v(xmac.xcol2.xc12.q)={1*vdd} v(xmac.xcol2.xc12.qb)={0*vdd}
.ic v(xmac.xcol3.xc12.q)={0*vdd} v(xmac.xcol3.xc12.qb)={1*vdd}
.ic v(xmac.xcol4.xc12.q)={0*vdd} v(xmac.xcol4.xc12.qb)={1*vdd}
.ic v(xmac.xcol5.xc12.q)={1*vdd} v(xmac.xcol5.xc12.qb)={0*vdd}
.ic v(xmac.xcol6.xc12.q)={1*vdd} v(xmac.xcol6.xc12.qb)={0*vdd}
.ic v(xmac.xcol7.xc12.q)={0*vdd} v(xmac.xcol7.xc12.qb)={1*vdd}
.ic v(xmac.xcol8.xc12.q)={1*vdd} v(xmac.xcol8.xc12.qb)={0*vdd}
.ic v(xmac.xcol9.xc12.q)={0*vdd} v(xmac.xcol9.xc12.qb)={1*vdd}
.ic v(xmac.xcol10.xc12.q)={0*vdd} v(xmac.xcol10.xc12.qb)={1*vdd}
.ic v(xmac.xcol11.xc12.q)={1*vdd} v(xmac.xcol11.xc12.qb)={0*vdd}
.ic v(xmac.xcol12.xc12.q)={0*vdd} v(xmac.xcol12.xc12.qb)={1*vdd}
.ic v(xmac.xcol13.xc12.q)={0*vdd} v(xmac.xcol13.xc12.qb)={1*vdd}
.ic v(xmac.xcol14.xc12.q)={1*vdd} v(xmac.xcol14.xc12.qb)={0*vdd}
.ic v(xmac.xcol15.xc12.q)={0*vdd} v(xmac.xcol15.xc12.qb)={1*vdd}
.ic v(xmac.xcol0.xc13.q)={1*vdd} v(xmac.xcol0.xc13.qb)={0*vdd}
.ic v(xmac.xcol1.xc13.q)={1*vdd} v(xmac.xcol1.xc13.qb)={0*vdd}
.ic v(xmac.xcol2.xc13.q)={0*vdd} v(xmac.xcol2.xc13.qb)={1*vdd}
.ic v(xmac.xcol3.xc13.q)={1*vdd} v(xmac.xcol3.xc13.qb)={0*vdd}
.ic v(xmac.xcol4.xc13.q)={1*vdd} v(xmac.xcol4.xc13.qb)={0*vdd}
.ic v(xmac.xcol5.xc13.q)={0*vdd} v(xmac.xcol5.xc13.qb)={1*vdd}
.ic v(xmac.xcol6.xc13.q)={0*vdd} v(xmac.xcol6.xc13.qb)={1*vdd}
.ic v(xmac.xcol7.xc13.q)={0*vdd} v(xmac.xcol7.xc13.qb)={1*vdd}
.ic v(xmac.xcol8.xc13.q)={1*vdd} v(xmac.xcol8.xc13.qb)={0*vdd}
.ic v(xmac.xcol9.xc13.q)={1*vdd} v(xmac.xcol9.xc13.qb)={0*vdd}
.ic v(xmac.xcol10.xc13.q)={0*vdd} v(xmac.xcol10.xc13.qb)={1*vdd}
.ic v(xmac.xcol11.xc13.q)={1*vdd} v(xmac.xcol11.xc13.qb)={0*vdd}
.ic v(xmac.xcol12.xc13.q)={1*vdd} v(xmac.xcol12.xc13.qb)={0*vdd}
.ic v(xmac.xcol13.xc13.q)={0*vdd} v(xmac.xcol13.xc13.qb)={1*vdd}
.ic v(xmac.xcol14.xc13.q)={1*vdd} v(xmac.xcol14.xc13.qb)={0*vdd}
.ic v(xmac.xcol15.xc13.q)={0*vdd} v(xmac.xcol15.xc13.qb)={1*vdd}
.ic v(xmac.xcol0.xc14.q)={0*vdd} v(xmac.xcol0.xc14.qb)={1*vdd}
.ic v(xmac.xcol1.xc14.q)={0*vdd} v(xmac.xcol1.xc14.qb)={1*vdd}
.ic v(xmac.xcol2.xc14.q)={0*vdd} v(xmac.xcol2.xc14.qb)={1*vdd}
.ic v(xmac.xcol3.xc14.q)={0*vdd} v(xmac.xcol3.xc14.qb)={1*vdd}
.ic v(xmac.xcol4.xc14.q)={0*vdd} v(xmac.xcol4.xc14.qb)={1*vdd}
.ic v(xmac.xcol5.xc14.q)={0*vdd} v(xmac.xcol5.xc14.qb)={1*vdd}
.ic v(xmac.xcol6.xc14.q)={0*vdd} v(xmac.xcol6.xc14.qb)={1*vdd}
.ic v(xmac.xcol7.xc14.q)={0*vdd} v(xmac.xcol7.xc14.qb)={1*vdd}
.ic v(xmac.xcol8.xc14.q)={0*vdd} v(xmac.xcol8.xc14.qb)={1*vdd}
.ic v(xmac.xcol9.xc14.q)={0*vdd} v(xmac.xcol9.xc14.qb)={1*vdd}
.ic v(xmac.xcol10.xc14.q)={0*vdd} v(xmac.xcol10.xc14.qb)={1*vdd}
.ic v(xmac.xcol11.xc14.q)={0*vdd} v(xmac.xcol11.xc14.qb)={1*vdd}
.ic v(xmac.xcol12.xc14.q)={0*vdd} v(xmac.xcol12.xc14.qb)={1*vdd}
.ic v(xmac.xcol13.xc14.q)={0*vdd} v(xmac.xcol13.xc14.qb)={1*vdd}
.ic v(xmac.xcol14.xc14.q)={0*vdd} v(xmac.xcol14.xc14.qb)={1*vdd}
.ic v(xmac.xcol15.xc14.q)={0*vdd} v(xmac.xcol15.xc14.qb)={1*vdd}
.ic v(xmac.xcol0.xc15.q)={1*vdd} v(xmac.xcol0.xc15.qb)={0*vdd}
.ic v(xmac.xcol1.xc15.q)={1*vdd} v(xmac.xcol1.xc15.qb)={0*vdd}
.ic v(xmac.xcol2.xc15.q)={1*vdd} v(xmac.xcol2.xc15.qb)={0*vdd}
.ic v(xmac.xcol3.xc15.q)={1*vdd} v(xmac.xcol3.xc15.qb)={0*vdd}
.ic v(xmac.xcol4.xc15.q)={1*vdd} v(xmac.xcol4.xc15.qb)={0*vdd}
.ic v(xmac.xcol5.xc15.q)={1*vdd} v(xmac.xcol5.xc15.qb)={0*vdd}
.ic v(xmac.xcol6.xc15.q)={1*vdd} v(xmac.xcol6.xc15.qb)={0*vdd}
.ic v(xmac.xcol7.xc15.q)={1*vdd} v(xmac.xcol7.xc15.qb)={0*vdd}
.ic v(xmac.xcol8.xc15.q)={1*vdd} v(xmac.xcol8.xc15.qb)={0*vdd}
.ic v(xmac.xcol9.xc15.q)={1*vdd} v(xmac.xcol9.xc15.qb)={0*vdd}
.ic v(xmac.xcol10.xc15.q)={1*vdd} v(xmac.xcol10.xc15.qb)={0*vdd}
.ic v(xmac.xcol11.xc15.q)={1*vdd} v(xmac.xcol11.xc15.qb)={0*vdd}
.ic v(xmac.xcol12.xc15.q)={1*vdd} v(xmac.xcol12.xc15.qb)={0*vdd}
.ic v(xmac.xcol13.xc15.q)={1*vdd} v(xmac.xcol13.xc15.qb)={0*vdd}
.ic v(xmac.xcol14.xc15.q)={1*vdd} v(xmac.xcol14.xc15.qb)={0*vdd}
.ic v(xmac.xcol15.xc15.q)={1*vdd} v(xmac.xcol15.xc15.qb)={0*vdd}
.ic v(xmac.bl0)={vdd/2}
.ic v(xmac.blb0)={vdd/2}
.ic v(xmac.ref_and0)={vdd/2}
.ic v(xmac.ref_nor0)={vdd/2}
.ic v(p_and0)=0 v(xmac.xcol0.xqa.qb)={vdd}
.ic v(p_nor0)=0 v(xmac.xcol0.xqn.qb)={vdd}
.ic v(p_rd0)=0 v(xmac.xcol0.xqr.qb)={vdd}
.ic v(xmac.xcol0.and_one_n)={vdd}
.ic v(xmac.xcol0.and_zero_n)={vdd}
.ic v(xmac.xcol0.nor_one_n)={vdd}
.ic v(xmac.xcol0.nor_zero_n)={vdd}
.ic v(xmac.bl1)={vdd/2}
.ic v(xmac.blb1)={vdd/2}
.ic v(xmac.ref_and1)={vdd/2}
.ic v(xmac.ref_nor1)={vdd/2}
.ic v(p_and1)=0 v(xmac.xcol1.xqa.qb)={vdd}
.ic v(p_nor1)=0 v(xmac.xcol1.xqn.qb)={vdd}
.ic v(p_rd1)=0 v(xmac.xcol1.xqr.qb)={vdd}
.ic v(xmac.xcol1.and_one_n)={vdd}
.ic v(xmac.xcol1.and_zero_n)={vdd}
.ic v(xmac.xcol1.nor_one_n)={vdd}
.ic v(xmac.xcol1.nor_zero_n)={vdd}
.ic v(xmac.bl2)={vdd/2}
.ic v(xmac.blb2)={vdd/2}
.ic v(xmac.ref_and2)={vdd/2}
.ic v(xmac.ref_nor2)={vdd/2}
.ic v(p_and2)=0 v(xmac.xcol2.xqa.qb)={vdd}
.ic v(p_nor2)=0 v(xmac.xcol2.xqn.qb)={vdd}
.ic v(p_rd2)=0 v(xmac.xcol2.xqr.qb)={vdd}
.ic v(xmac.xcol2.and_one_n)={vdd}
.ic v(xmac.xcol2.and_zero_n)={vdd}
.ic v(xmac.xcol2.nor_one_n)={vdd}
.ic v(xmac.xcol2.nor_zero_n)={vdd}
.ic v(xmac.bl3)={vdd/2}
.ic v(xmac.blb3)={vdd/2}
.ic v(xmac.ref_and3)={vdd/2}
.ic v(xmac.ref_nor3)={vdd/2}
.ic v(p_and3)=0 v(xmac.xcol3.xqa.qb)={vdd}
.ic v(p_nor3)=0 v(xmac.xcol3.xqn.qb)={vdd}
.ic v(p_rd3)=0 v(xmac.xcol3.xqr.qb)={vdd}
.ic v(xmac.xcol3.and_one_n)={vdd}
.ic v(xmac.xcol3.and_zero_n)={vdd}
.ic v(xmac.xcol3.nor_one_n)={vdd}
.ic v(xmac.xcol3.nor_zero_n)={vdd}
.ic v(xmac.bl4)={vdd/2}
.ic v(xmac.blb4)={vdd/2}
.ic v(xmac.ref_and4)={vdd/2}
.ic v(xmac.ref_nor4)={vdd/2}
.ic v(p_and4)=0 v(xmac.xcol4.xqa.qb)={vdd}
.ic v(p_nor4)=0 v(xmac.xcol4.xqn.qb)={vdd}
.ic v(p_rd4)=0 v(xmac.xcol4.xqr.qb)={vdd}
.ic v(xmac.xcol4.and_one_n)={vdd}
.ic v(xmac.xcol4.and_zero_n)={vdd}
.ic v(xmac.xcol4.nor_one_n)={vdd}
.ic v(xmac.xcol4.nor_zero_n)={vdd}
.ic v(xmac.bl5)={vdd/2}
.ic v(xmac.blb5)={vdd/2}
.ic v(xmac.ref_and5)={vdd/2}
.ic v(xmac.ref_nor5)={vdd/2}
.ic v(p_and5)=0 v(xmac.xcol5.xqa.qb)={vdd}
.ic v(p_nor5)=0 v(xmac.xcol5.xqn.qb)={vdd}
.ic v(p_rd5)=0 v(xmac.xcol5.xqr.qb)={vdd}
.ic v(xmac.xcol5.and_one_n)={vdd}
.ic v(xmac.xcol5.and_zero_n)={vdd}
.ic v(xmac.xcol5.nor_one_n)={vdd}
.ic v(xmac.xcol5.nor_zero_n)={vdd}
.ic v(xmac.bl6)={vdd/2}
.ic v(xmac.blb6)={vdd/2}
.ic v(xmac.ref_and6)={vdd/2}
.ic v(xmac.ref_nor6)={vdd/2}
.ic v(p_and6)=0 v(xmac.xcol6.xqa.qb)={vdd}
.ic v(p_nor6)=0 v(xmac.xcol6.xqn.qb)={vdd}
.ic v(p_rd6)=0 v(xmac.xcol6.xqr.qb)={vdd}
.ic v(xmac.xcol6.and_one_n)={vdd}
.ic v(xmac.xcol6.and_zero_n)={vdd}
.ic v(xmac.xcol6.nor_one_n)={vdd}
.ic v(xmac.xcol6.nor_zero_n)={vdd}
.ic v(xmac.bl7)={vdd/2}
.ic v(xmac.blb7)={vdd/2}
.ic v(xmac.ref_and7)={vdd/2}
.ic v(xmac.ref_nor7)={vdd/2}
.ic v(p_and7)=0 v(xmac.xcol7.xqa.qb)={vdd}
.ic v(p_nor7)=0 v(xmac.xcol7.xqn.qb)={vdd}
.ic v(p_rd7)=0 v(xmac.xcol7.xqr.qb)={vdd}
.ic v(xmac.xcol7.and_one_n)={vdd}
.ic v(xmac.xcol7.and_zero_n)={vdd}
.ic v(xmac.xcol7.nor_one_n)={vdd}
.ic v(xmac.xcol7.nor_zero_n)={vdd}
.ic v(xmac.bl8)={vdd/2}
.ic v(xmac.blb8)={vdd/2}
.ic v(xmac.ref_and8)={vdd/2}
.ic v(xmac.ref_nor8)={vdd/2}
.ic v(p_and8)=0 v(xmac.xcol8.xqa.qb)={vdd}
.ic v(p_nor8)=0 v(xmac.xcol8.xqn.qb)={vdd}
.ic v(p_rd8)=0 v(xmac.xcol8.xqr.qb)={vdd}
.ic v(xmac.xcol8.and_one_n)={vdd}
.ic v(xmac.xcol8.and_zero_n)={vdd}
.ic v(xmac.xcol8.nor_one_n)={vdd}
.ic v(xmac.xcol8.nor_zero_n)={vdd}
.ic v(xmac.bl9)={vdd/2}
.ic v(xmac.blb9)={vdd/2}
.ic v(xmac.ref_and9)={vdd/2}
.ic v(xmac.ref_nor9)={vdd/2}
.ic v(p_and9)=0 v(xmac.xcol9.xqa.qb)={vdd}
.ic v(p_nor9)=0 v(xmac.xcol9.xqn.qb)={vdd}
.ic v(p_rd9)=0 v(xmac.xcol9.xqr.qb)={vdd}
.ic v(xmac.xcol9.and_one_n)={vdd}
.ic v(xmac.xcol9.and_zero_n)={vdd}
.ic v(xmac.xcol9.nor_one_n)={vdd}
.ic v(xmac.xcol9.nor_zero_n)={vdd}
.ic v(xmac.bl10)={vdd/2}
.ic v(xmac.blb10)={vdd/2}
.ic v(xmac.ref_and10)={vdd/2}
.ic v(xmac.ref_nor10)={vdd/2}
.ic v(p_and10)=0 v(xmac.xcol10.xqa.qb)={vdd}
.ic v(p_nor10)=0 v(xmac.xcol10.xqn.qb)={vdd}
.ic v(p_rd10)=0 v(xmac.xcol10.xqr.qb)={vdd}
.ic v(xmac.xcol10.and_one_n)={vdd}
.ic v(xmac.xcol10.and_zero_n)={vdd}
.ic v(xmac.xcol10.nor_one_n)={vdd}
.ic v(xmac.xcol10.nor_zero_n)={vdd}
.ic v(xmac.bl11)={vdd/2}
.ic v(xmac.blb11)={vdd/2}
.ic v(xmac.ref_and11)={vdd/2}
.ic v(xmac.ref_nor11)={vdd/2}
.ic v(p_and11)=0 v(xmac.xcol11.xqa.qb)={vdd}
.ic v(p_nor11)=0 v(xmac.xcol11.xqn.qb)={vdd}
.ic v(p_rd11)=0 v(xmac.xcol11.xqr.qb)={vdd}
.ic v(xmac.xcol11.and_one_n)={vdd}
.ic v(xmac.xcol11.and_zero_n)={vdd}
.ic v(xmac.xcol11.nor_one_n)={vdd}
.ic v(xmac.xcol11.nor_zero_n)={vdd}
.ic v(xmac.bl12)={vdd/2}
.ic v(xmac.blb12)={vdd/2}
.ic v(xmac.ref_and12)={vdd/2}
.ic v(xmac.ref_nor12)={vdd/2}
.ic v(p_and12)=0 v(xmac.xcol12.xqa.qb)={vdd}
.ic v(p_nor12)=0 v(xmac.xcol12.xqn.qb)={vdd}
.ic v(p_rd12)=0 v(xmac.xcol12.xqr.qb)={vdd}
.ic v(xmac.xcol12.and_one_n)={vdd}
.ic v(xmac.xcol12.and_zero_n)={vdd}
.ic v(xmac.xcol12.nor_one_n)={vdd}
.ic v(xmac.xcol12.nor_zero_n)={vdd}
.ic v(xmac.bl13)={vdd/2}
.ic v(xmac.blb13)={vdd/2}
.ic v(xmac.ref_and13)={vdd/2}
.ic v(xmac.ref_nor13)={vdd/2}
.ic v(p_and13)=0 v(xmac.xcol13.xqa.qb)={vdd}
.ic v(p_nor13)=0 v(xmac.xcol13.xqn.qb)={vdd}
.ic v(p_rd13)=0 v(xmac.xcol13.xqr.qb)={vdd}
.ic v(xmac.xcol13.and_one_n)={vdd}
.ic v(xmac.xcol13.and_zero_n)={vdd}
.ic v(xmac.xcol13.nor_one_n)={vdd}
.ic v(xmac.xcol13.nor_zero_n)={vdd}
.ic v(xmac.bl14)={vdd/2}
.ic v(xmac.blb14)={vdd/2}
.ic v(xmac.ref_and14)={vdd/2}
.ic v(xmac.ref_nor14)={vdd/2}
.ic v(p_and14)=0 v(xmac.xcol14.xqa.qb)={vdd}
.ic v(p_nor14)=0 v(xmac.xcol14.xqn.qb)={vdd}
.ic v(p_rd14)=0 v(xmac.xcol14.xqr.qb)={vdd}
.ic v(xmac.xcol14.and_one_n)={vdd}
.ic v(xmac.xcol14.and_zero_n)={vdd}
.ic v(xmac.xcol14.nor_one_n)={vdd}
.ic v(xmac.xcol14.nor_zero_n)={vdd}
.ic v(xmac.bl15)={vdd/2}
.ic v(xmac.blb15)={vdd/2}
.ic v(xmac.ref_and15)={vdd/2}
.ic v(xmac.ref_nor15)={vdd/2}
.ic v(p_and15)=0 v(xmac.xcol15.xqa.qb)={vdd}
.ic v(p_nor15)=0 v(xmac.xcol15.xqn.qb)={vdd}
.ic v(p_rd15)=0 v(xmac.xcol15.xqr.qb)={vdd}
.ic v(xmac.xcol15.and_one_n)={vdd}
.ic v(xmac.xcol15.and_zero_n)={vdd}
.ic v(xmac.xcol15.nor_one_n)={vdd}
.ic v(xmac.xcol15.nor_zero_n)={vdd}
.ic v(xmac.tbl)={vdd/2} v(xmac.stop)=0 v(xmac.stop_n)={vdd}

* stimulus
VS_clk  s_clk  0  pwl(0 0 1n 0)
VS_rst_n  s_rst_n  0  pwl(0 0 1.000n {0*vdd} 1.050n {1*vdd})
VS_mode  s_mode  0  pwl(0 0 1n 0)
VS_op1  s_op1  0  pwl(0 0 1n 0)
VS_op0  s_op0  0  pwl(0 0 1n 0)
VS_a3  s_a3  0  pwl(0 0 1n 0)
VS_a2  s_a2  0  pwl(0 0 1n 0)
VS_a1  s_a1  0  pwl(0 0 1n 0)
VS_a0  s_a0  0  pwl(0 0 1n 0)
VS_b3  s_b3  0  pwl(0 0 1n 0)
VS_b2  s_b2  0  pwl(0 0 1n 0)
VS_b1  s_b1  0  pwl(0 0 1n 0)
VS_b0  s_b0  0  pwl(0 0 1n 0)
VS_wd15  s_wd15  0  pwl(0 0 1n 0)
VS_wd14  s_wd14  0  pwl(0 0 1n 0)
VS_wd13  s_wd13  0  pwl(0 0 1n 0)
VS_wd12  s_wd12  0  pwl(0 0 1n 0)
VS_wd11  s_wd11  0  pwl(0 0 1n 0)
VS_wd10  s_wd10  0  pwl(0 0 1n 0)
VS_wd9  s_wd9  0  pwl(0 0 1n 0)
VS_wd8  s_wd8  0  pwl(0 0 1n 0)
VS_wd7  s_wd7  0  pwl(0 0 1n 0)
VS_wd6  s_wd6  0  pwl(0 0 1n 0)
VS_wd5  s_wd5  0  pwl(0 0 1n 0)
VS_wd4  s_wd4  0  pwl(0 0 1n 0)
VS_wd3  s_wd3  0  pwl(0 0 1n 0)
VS_wd2  s_wd2  0  pwl(0 0 1n 0)
VS_wd1  s_wd1  0  pwl(0 0 1n 0)
VS_wd0  s_wd0  0  pwl(0 0 1n 0)

* average supply current over the last 10 us of 50 us
.control
save i(vdd) v(xmac.bl0) v(xmac.tbl) v(xmac.xcol15.xc15.q)
tran 100n 50u 0 500n
meas tran charge integ i(vdd) from=40u to=50u
meas tran q_end find v(xmac.xcol15.xc15.q) at=50u
let idd_ua = -1e6*charge/10e-6
echo "idd_ua = $&idd_ua"
.endc
.end
