agreement charge: write, compute and read on the drawn column

*------------------------------------------------------------------------------
* charge.sp  supply charge of each operation and far-cell write time
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/wires.sp
.include @ROOT@/benches/agreement/loads.sp

* The column has its own supply, so its charge can be counted 16 times.
VDD    vdd   0  {vdd}
VDDC   vddc  0  {vdd}
VDDB   vddb  0  {vdd}

* a write of 0 into row 15 at 0 ns, a compute of rows 14 and 15 at 2.5 ns,
* a read of row 14 at 5 ns; precharge 0.5 ns, wordlines 1.5 ns. Each
* operation is charged from its wordlines to the end of the next precharge,
* which restores what it drew from the lines.
VS_pre  s_pre  0  pwl(0 0 500p 0 550p {vdd} 2500p {vdd} 2550p 0 3000p 0 3050p {vdd} 5000p {vdd} 5050p 0
+ 5500p 0 5550p {vdd} 7500p {vdd} 7550p 0 8000p 0 8050p {vdd})
VS_wl   s_wl   0  pwl(0 0 500p 0 550p {vdd} 2000p {vdd} 2050p 0 3000p 0 3050p {vdd} 4500p {vdd} 4550p 0
+ 5500p 0 5550p {vdd} 7000p {vdd} 7050p 0)
VS_rwl  s_rwl  0  pwl(0 0 3000p 0 3050p {vdd} 4500p {vdd} 4550p 0 5500p 0 5550p {vdd} 7000p {vdd} 7050p 0)
VS_we   s_we   0  pwl(0 0 550p 0 600p {vdd} 2000p {vdd} 2050p 0)
VS_lc   s_lc   0  pwl(0 0 3000p 0 3050p {vdd} 4500p {vdd} 4550p 0)
VS_lr   s_lr   0  pwl(0 0 5500p 0 5550p {vdd} 7000p {vdd} 7050p 0)
VS_s14  s_s14  0  pwl(0 0 2500p 0 2550p {vdd})
VS_s15  s_s15  0  pwl(0 {vdd} 5000p {vdd} 5050p 0)
RS_pre  s_pre  g_pre  100
RS_wl   s_wl   g_wl   100
RS_rwl  s_rwl  g_rwl  100
RS_we   s_we   g_we   100
RS_lc   s_lc   g_lc   100
RS_lr   s_lr   g_lr   100
RS_s14  s_s14  g_s14  100
RS_s15  s_s15  g_s15  100
XB_pre  q_pre  g_pre  vddb  0  sg13g2_buf_1
XB_wl   q_wl   g_wl   vddb  0  sg13g2_buf_1
XB_rwl  q_rwl  g_rwl  vddb  0  sg13g2_buf_1
XB_we   q_we   g_we   vddb  0  sg13g2_buf_1
XB_lc   q_lc   g_lc   vddb  0  sg13g2_buf_1
XB_lr   q_lr   g_lr   vddb  0  sg13g2_buf_1
XB_s14  sel14  g_s14  vddb  0  sg13g2_buf_1
XB_s15  sel15  g_s15  vddb  0  sg13g2_buf_1

* macro control drivers
XDPRE  pre_n   q_pre  vdd  0  sg13g2_buf_4
XDWE   we      q_we   vdd  0  sg13g2_buf_4
XDWN   we_n    we     vdd  0  sg13g2_inv_4
XDLC   ld_cmp  q_lc   vdd  0  sg13g2_buf_1
XDLR   ld_rd   q_lr   vdd  0  sg13g2_buf_1
XDSET  set     set_n  vdd  0  sg13g2_inv_8

* wordline drivers of rows 14 and 15 and of the replica
XST3   stop3   stop_n  vdd  0  sg13g2_inv_2
XSTR   stop_r  stop_n  vdd  0  sg13g2_inv_1
XWG    wlg     q_wl    vdd  0  sg13g2_buf_4
XHI    hi      vdd     0       sg13g2_tiehi
XWN14  wl14_n  wlg     sel14  vdd  0  sg13g2_nand2_1
XWN15  wl15_n  wlg     sel15  vdd  0  sg13g2_nand2_1
XRN    rwl_n   q_rwl   wlg    vdd  0  sg13g2_nand2_1
XWD14  wl14_n  stop3   wl14   vdd  0  wl_driver
XWD15  wl15_n  stop3   wl15   vdd  0  wl_driver
XRD    rwl_n   stop_r  rwl    vdd  0  wl_driver

* timing column
XTIM   rwl  q_rwl  pre_n  tbl  stop  stop_n  set_n  vdd  0  timing

* drawn column, every cell holding 1, writing 0
XCOL   0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl blb ref_and ref_nor pre_n pre_n set
+ we we_n 0 ld_cmp ld_rd and nor rdata vddc 0 column

* loads of the fifteen columns left out, and their wiring
XG14_0   wl14  vdd  0  column_gates
XG14_1   wl14  vdd  0  column_gates
XG14_2   wl14  vdd  0  column_gates
XG14_3   wl14  vdd  0  column_gates
XG14_4   wl14  vdd  0  column_gates
XG14_5   wl14  vdd  0  column_gates
XG14_6   wl14  vdd  0  column_gates
XG14_7   wl14  vdd  0  column_gates
XG14_8   wl14  vdd  0  column_gates
XG14_9   wl14  vdd  0  column_gates
XG14_10  wl14  vdd  0  column_gates
XG14_11  wl14  vdd  0  column_gates
XG14_12  wl14  vdd  0  column_gates
XG14_13  wl14  vdd  0  column_gates
XG14_14  wl14  vdd  0  column_gates
XG15_0   wl15  vdd  0  column_gates
XG15_1   wl15  vdd  0  column_gates
XG15_2   wl15  vdd  0  column_gates
XG15_3   wl15  vdd  0  column_gates
XG15_4   wl15  vdd  0  column_gates
XG15_5   wl15  vdd  0  column_gates
XG15_6   wl15  vdd  0  column_gates
XG15_7   wl15  vdd  0  column_gates
XG15_8   wl15  vdd  0  column_gates
XG15_9   wl15  vdd  0  column_gates
XG15_10  wl15  vdd  0  column_gates
XG15_11  wl15  vdd  0  column_gates
XG15_12  wl15  vdd  0  column_gates
XG15_13  wl15  vdd  0  column_gates
XG15_14  wl15  vdd  0  column_gates
XGR_0   rwl   0  column_reference_gates
XGR_1   rwl   0  column_reference_gates
XGR_2   rwl   0  column_reference_gates
XGR_3   rwl   0  column_reference_gates
XGR_4   rwl   0  column_reference_gates
XGR_5   rwl   0  column_reference_gates
XGR_6   rwl   0  column_reference_gates
XGR_7   rwl   0  column_reference_gates
XGR_8   rwl   0  column_reference_gates
XGR_9   rwl   0  column_reference_gates
XGR_10  rwl   0  column_reference_gates
XGR_11  rwl   0  column_reference_gates
XGR_12  rwl   0  column_reference_gates
XGR_13  rwl   0  column_reference_gates
XGR_14  rwl   0  column_reference_gates
XGS_0   set   0  column_tails
XGS_1   set   0  column_tails
XGS_2   set   0  column_tails
XGS_3   set   0  column_tails
XGS_4   set   0  column_tails
XGS_5   set   0  column_tails
XGS_6   set   0  column_tails
XGS_7   set   0  column_tails
XGS_8   set   0  column_tails
XGS_9   set   0  column_tails
XGS_10  set   0  column_tails
XGS_11  set   0  column_tails
XGS_12  set   0  column_tails
XGS_13  set   0  column_tails
XGS_14  set   0  column_tails
XWS  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl pre_n pre_n set we we_n ld_cmp ld_rd 0
+ column_share n=15

* preload
.ic v(xcol.xc0_q)={vdd} v(xcol.xc1_q)={vdd} v(xcol.xc2_q)={vdd} v(xcol.xc3_q)={vdd} v(xcol.xc4_q)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc6_q)={vdd} v(xcol.xc7_q)={vdd}
.ic v(xcol.xc8_q)={vdd} v(xcol.xc9_q)={vdd} v(xcol.xc10_q)={vdd} v(xcol.xc11_q)={vdd} v(xcol.xc12_q)={vdd} v(xcol.xc13_q)={vdd} v(xcol.xc14_q)={vdd} v(xcol.xc15_q)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd} v(tbl)={vdd}
.ic v(and)=0 v(nor)=0 v(rdata)=0 v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) i(VDD) i(VDDC) v(wl15) v(xcol.xc15_q)
tran 5p 8100p
meas tran vsup find v(vdd) at=100p
let half = vsup/2

* far-cell write time
meas tran t_wl when v(wl15)=$&half rise=1
meas tran t_cell when v(xcol.xc15_q)=$&half fall=1

* supply charge of each operation, column and the rest apart
meas tran write_column integ i(VDDC) from=500p to=3050p
meas tran write_rest integ i(VDD) from=500p to=3050p
meas tran compute_column integ i(VDDC) from=3050p to=5550p
meas tran compute_rest integ i(VDD) from=3050p to=5550p
meas tran read_column integ i(VDDC) from=5550p to=8050p
meas tran read_rest integ i(VDD) from=5550p to=8050p

echo "supply_v = $&vsup"
echo "write_wordline_s = $&t_wl"
echo "write_cell_s = $&t_cell"
echo "write_column_c = $&write_column"
echo "write_rest_c = $&write_rest"
echo "compute_column_c = $&compute_column"
echo "compute_rest_c = $&compute_rest"
echo "read_column_c = $&read_column"
echo "read_rest_c = $&read_rest"
.endc

.end
