write bench: a 0 into the far cell of a column polarised to all 1s

*------------------------------------------------------------------------------
* write.sp  far-cell write through the decoder and write driver
*------------------------------------------------------------------------------

.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/timing.sp
.include $ROOT/circuits/column.sp
.include $ROOT/circuits/wires.sp

* supplies: the macro's own, and one for the bench drivers
VDD   vdd   0  {vdd}
VDDB  vddb  0  {vdd}
VSS   vss   0  0

*------------------------------------------------------------------------------
* circuit
*------------------------------------------------------------------------------

* row decoder, all 16 rows
XDEC  a3 a2 a1 a0 b3 b2 b1 b0 cmp wl_en sense stop_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss row_decoder

* timing column and STOP drivers
XTIM  rwl rwl_en pre_n tbl stop stop_n set_n vdd vss timing
XDSET  set     set_n   vdd  vss  sg13g2_inv_8

* far column, drawn
XCOL  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl blb ref_and ref_nor pre_n sa_pre_n set we we_n d ld_cmp ld_rd
+ and nor rdata vdd vss column
* wiring of the other 15 columns on the rows and control nets
XWA   wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl pre_n sa_pre_n set we we_n ld_cmp ld_rd vss column_share n=15

* control drivers, as in the macro
XDPRE  pre_n     seq_pre_n     vdd  vss  sg13g2_buf_4
XDSAP  sa_pre_n  seq_sa_pre_n  vdd  vss  sg13g2_buf_1
XDWE   we        seq_we        vdd  vss  sg13g2_buf_1
XDWEN  we_n      we            vdd  vss  sg13g2_inv_2
XDLC   ld_cmp    seq_ld_cmp    vdd  vss  sg13g2_buf_1
XDLR   ld_rd     seq_ld_rd     vdd  vss  sg13g2_buf_1

*------------------------------------------------------------------------------
* loads of the other 15 columns
*------------------------------------------------------------------------------

* access gates on the far wordline, 2 per column
XWL0   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL1   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL2   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL3   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL4   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL5   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL6   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL7   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL8   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL9   vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL10  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL11  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL12  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL13  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL14  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL15  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL16  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL17  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL18  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL19  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL20  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL21  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL22  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL23  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL24  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL25  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL26  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL27  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL28  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWL29  vss  wl15  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* precharge and write-driver gates on PRE_N, WE and WE_N
* Each copy drives only its own junctions. They are here so that the control
* edges, and so the start of the bitline swing, are as slow as in the macro.
XPC1   lb1   lbb1   lra1   lrn1   pre_n  vdd  vss  precharge
XPC2   lb2   lbb2   lra2   lrn2   pre_n  vdd  vss  precharge
XPC3   lb3   lbb3   lra3   lrn3   pre_n  vdd  vss  precharge
XPC4   lb4   lbb4   lra4   lrn4   pre_n  vdd  vss  precharge
XPC5   lb5   lbb5   lra5   lrn5   pre_n  vdd  vss  precharge
XPC6   lb6   lbb6   lra6   lrn6   pre_n  vdd  vss  precharge
XPC7   lb7   lbb7   lra7   lrn7   pre_n  vdd  vss  precharge
XPC8   lb8   lbb8   lra8   lrn8   pre_n  vdd  vss  precharge
XPC9   lb9   lbb9   lra9   lrn9   pre_n  vdd  vss  precharge
XPC10  lb10  lbb10  lra10  lrn10  pre_n  vdd  vss  precharge
XPC11  lb11  lbb11  lra11  lrn11  pre_n  vdd  vss  precharge
XPC12  lb12  lbb12  lra12  lrn12  pre_n  vdd  vss  precharge
XPC13  lb13  lbb13  lra13  lrn13  pre_n  vdd  vss  precharge
XPC14  lb14  lbb14  lra14  lrn14  pre_n  vdd  vss  precharge
XPC15  lb15  lbb15  lra15  lrn15  pre_n  vdd  vss  precharge
XWD1   lb1   lbb1   d  we  we_n  vdd  vss  write_driver
XWD2   lb2   lbb2   d  we  we_n  vdd  vss  write_driver
XWD3   lb3   lbb3   d  we  we_n  vdd  vss  write_driver
XWD4   lb4   lbb4   d  we  we_n  vdd  vss  write_driver
XWD5   lb5   lbb5   d  we  we_n  vdd  vss  write_driver
XWD6   lb6   lbb6   d  we  we_n  vdd  vss  write_driver
XWD7   lb7   lbb7   d  we  we_n  vdd  vss  write_driver
XWD8   lb8   lbb8   d  we  we_n  vdd  vss  write_driver
XWD9   lb9   lbb9   d  we  we_n  vdd  vss  write_driver
XWD10  lb10  lbb10  d  we  we_n  vdd  vss  write_driver
XWD11  lb11  lbb11  d  we  we_n  vdd  vss  write_driver
XWD12  lb12  lbb12  d  we  we_n  vdd  vss  write_driver
XWD13  lb13  lbb13  d  we  we_n  vdd  vss  write_driver
XWD14  lb14  lbb14  d  we  we_n  vdd  vss  write_driver
XWD15  lb15  lbb15  d  we  we_n  vdd  vss  write_driver

*------------------------------------------------------------------------------
* stimulus
*------------------------------------------------------------------------------

* bench sources through 100 ohm into kit buffers on the bench supply
RS_pre_n     s_pre_n     g_pre_n     100
XB_pre_n     seq_pre_n     g_pre_n     vddb  vss  sg13g2_buf_1
RS_sa_pre_n  s_sa_pre_n  g_sa_pre_n  100
XB_sa_pre_n  seq_sa_pre_n  g_sa_pre_n  vddb  vss  sg13g2_buf_1
RS_wl_en     s_wl_en     g_wl_en     100
XB_wl_en     wl_en         g_wl_en     vddb  vss  sg13g2_buf_1
RS_rwl_en    s_rwl_en    g_rwl_en    100
XB_rwl_en    rwl_en        g_rwl_en    vddb  vss  sg13g2_buf_1
RS_we        s_we        g_we        100
XB_we        seq_we        g_we        vddb  vss  sg13g2_buf_1
RS_sense     s_sense     g_sense     100
XB_sense     sense         g_sense     vddb  vss  sg13g2_buf_1
RS_cmp       s_cmp       g_cmp       100
XB_cmp       cmp           g_cmp       vddb  vss  sg13g2_buf_1
RS_ld_cmp    s_ld_cmp    g_ld_cmp    100
XB_ld_cmp    seq_ld_cmp    g_ld_cmp    vddb  vss  sg13g2_buf_1
RS_ld_rd     s_ld_rd     g_ld_rd     100
XB_ld_rd     seq_ld_rd     g_ld_rd     vddb  vss  sg13g2_buf_1
RS_d         s_d         g_d         100
XB_d         d             g_d         vddb  vss  sg13g2_buf_1
RS_a3        s_a3        g_a3        100
XB_a3        a3            g_a3        vddb  vss  sg13g2_buf_1
RS_a2        s_a2        g_a2        100
XB_a2        a2            g_a2        vddb  vss  sg13g2_buf_1
RS_a1        s_a1        g_a1        100
XB_a1        a1            g_a1        vddb  vss  sg13g2_buf_1
RS_a0        s_a0        g_a0        100
XB_a0        a0            g_a0        vddb  vss  sg13g2_buf_1
RS_b3        s_b3        g_b3        100
XB_b3        b3            g_b3        vddb  vss  sg13g2_buf_1
RS_b2        s_b2        g_b2        100
XB_b2        b2            g_b2        vddb  vss  sg13g2_buf_1
RS_b1        s_b1        g_b1        100
XB_b1        b1            g_b1        vddb  vss  sg13g2_buf_1
RS_b0        s_b0        g_b0        100
XB_b0        b0            g_b0        vddb  vss  sg13g2_buf_1

* fast-mode write of row 15: precharge count 1 to 6 ns, wordline count 6 to 11 ns
* WE follows PRE_N by one gate, as the sequencer's WE is gated by PRE_N.
VS_pre_n     s_pre_n     0  pwl(0 {vdd} 1.00n {vdd} 1.05n 0 6.00n 0 6.05n {vdd})
VS_sa_pre_n  s_sa_pre_n  0  pwl(0 {vdd} 1.00n {vdd} 1.05n 0 6.00n 0 6.05n {vdd})
VS_wl_en     s_wl_en     0  pwl(0 0 6.00n 0 6.05n {vdd} 11.00n {vdd} 11.05n 0)
VS_we        s_we        0  pwl(0 0 6.09n 0 6.14n {vdd} 11.00n {vdd} 11.05n 0)
VS_rwl_en    s_rwl_en    0  0
VS_sense     s_sense     0  0
VS_cmp       s_cmp       0  0
VS_ld_cmp    s_ld_cmp    0  0
VS_ld_rd     s_ld_rd     0  0
VS_d         s_d         0  0

* address A = 15, B = 0
VS_a3        s_a3        0  {vdd}
VS_a2        s_a2        0  {vdd}
VS_a1        s_a1        0  {vdd}
VS_a0        s_a0        0  {vdd}
VS_b3        s_b3        0  0
VS_b2        s_b2        0  0
VS_b1        s_b1        0  0
VS_b0        s_b0        0  0

*------------------------------------------------------------------------------
* initial state
*------------------------------------------------------------------------------

* every cell holds 1
.ic v(xcol.xc0.q)={vdd}  v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)={vdd}  v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)={vdd}  v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd}  v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)={vdd}  v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd}  v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)={vdd}  v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd}  v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)={vdd}  v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd}  v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0

* lines precharged, amplifiers and latches idle, STOP clear
.ic v(bl)={vdd} v(blb)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd} v(tbl)={vdd}
.ic v(xcol.and_one_n)={vdd} v(xcol.and_zero_n)={vdd} v(xcol.nor_one_n)={vdd} v(xcol.nor_zero_n)={vdd}
.ic v(and)=0 v(xcol.xqa.qb)={vdd} v(nor)=0 v(xcol.xqn.qb)={vdd}
.ic v(rdata)=0 v(xcol.xqr.qb)={vdd}
.ic v(stop)=0 v(stop_n)={vdd}

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------

.csparam vhalf={vdd/2}

.control
save v(wl15) v(xcol.xc15.q) v(xcol.xc15.qb) v(stop)
tran 100p 13n

meas tran t_wl     when v(wl15)=vhalf rise=1

* A cell that never flips keeps the end of the run as its time, so the
* delay prints as longer than the wordline instead of voiding the run.
let t_cell = 13e-9
meas tran t_cell   when v(xcol.xc15.q)=vhalf fall=1
meas tran stop_max max v(stop)
meas tran qb_final find v(xcol.xc15.qb) at=12.9n

let delay_ns = (t_cell - t_wl) * 1e9
echo "delay_ns = $&delay_ns"
echo "stop_max_v = $&stop_max"
echo "qb_final_v = $&qb_final"

* STOP must stay clear through a write
let stop_sets = stop_max gt vhalf
echo "stop_sets = $&stop_sets"
.endc

.end
