write bench: a 0 into the far cell of a column polarised to all 1s, between two computes

*------------------------------------------------------------------------------
* write.sp  far-cell write through the decoder and write driver
*------------------------------------------------------------------------------

.include $ROOT/build/sequencer/sequencer.sp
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

* sequencer and control drivers, as in the macro
XSEQ  clk rst_n mode op1 op0 seq_pre_n seq_sa_pre_n wl_en rwl_en seq_we cmp sense
+ seq_ld_cmp seq_ld_rd ready vdd vss sequencer
XDPRE  pre_n     seq_pre_n     vdd  vss  sg13g2_buf_4
XDSAP  sa_pre_n  seq_sa_pre_n  set  vdd  vss  sg13g2_or2_1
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
RS_clk       s_clk       g_clk       100
XB_clk       clk           g_clk       vddb  vss  sg13g2_buf_4
RS_rst_n     s_rst_n     g_rst_n     100
XB_rst_n     rst_n         g_rst_n     vddb  vss  sg13g2_buf_1
RS_mode      s_mode      g_mode      100
XB_mode      mode          g_mode      vddb  vss  sg13g2_buf_1
RS_op1       s_op1       g_op1       100
XB_op1       op1           g_op1       vddb  vss  sg13g2_buf_1
RS_op0       s_op0       g_op0       100
XB_op0       op0           g_op0       vddb  vss  sg13g2_buf_1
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

* Fast mode at 200 MHz: a compute of rows 14 and 15 at 10 ns, the write of
* row 15 at 25 ns and the same compute at 40 ns. Each operation takes a
* precharge count and a wordline count, with OP held across its first edge
* and the addresses changed 1 ns after it, as in the macro bench.
VS_clk       s_clk       0  pulse(0 {vdd} 5.00n 50p 50p 2.45n 5.00n)
VS_rst_n     s_rst_n     0  pwl(0 0 2.50n 0 2.55n {vdd})
VS_mode      s_mode      0  {vdd}
VS_op1       s_op1       0  pwl(0 0 7.50n 0 7.55n {vdd} 12.50n {vdd} 12.55n 0 22.50n 0 22.55n {vdd}
+                               27.50n {vdd} 27.55n 0 37.50n 0 37.55n {vdd} 42.50n {vdd} 42.55n 0)
VS_op0       s_op0       0  pwl(0 0 7.50n 0 7.55n {vdd} 12.50n {vdd} 12.55n 0 37.50n 0 37.55n {vdd}
+                               42.50n {vdd} 42.55n 0)
VS_d         s_d         0  0

* address A = 14, 15 for the write, then 14; B = 15
VS_a3        s_a3        0  {vdd}
VS_a2        s_a2        0  {vdd}
VS_a1        s_a1        0  {vdd}
VS_a0        s_a0        0  pwl(0 0 26.00n 0 26.05n {vdd} 41.00n {vdd} 41.05n 0)
VS_b3        s_b3        0  {vdd}
VS_b2        s_b2        0  {vdd}
VS_b1        s_b1        0  {vdd}
VS_b0        s_b0        0  {vdd}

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

* lines precharged, amplifiers idle, STOP clear. The result latches start
* opposite to the first compute's AND and NOR, so a stuck output shows.
.ic v(bl)={vdd} v(blb)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd} v(tbl)={vdd}
.ic v(xcol.and_one_n)={vdd} v(xcol.and_zero_n)={vdd} v(xcol.nor_one_n)={vdd} v(xcol.nor_zero_n)={vdd}
.ic v(and)=0 v(nor)={vdd} v(rdata)=0
.ic v(stop)=0 v(stop_n)={vdd}

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------

.csparam vhalf={vdd/2}

.control
save v(wl15) v(xcol.xc15.q) v(xcol.xc15.qb) v(stop) v(pre_n) v(and) v(nor)
tran 100p 55n

* write of row 15, accepted at 25 ns
meas tran t_wl     when v(wl15)=vhalf rise=1 from=25n

* A cell that never flips keeps the end of the write as its time, so the
* delay prints as longer than the wordline instead of voiding the run.
let t_cell = 40e-9
meas tran t_cell   when v(xcol.xc15.q)=vhalf fall=1 from=25n to=40n
meas tran qb_final find v(xcol.xc15.qb) at=39.9n

let delay_ns = (t_cell - t_wl) * 1e9
echo "delay_ns = $&delay_ns"
echo "qb_final_v = $&qb_final"

* STOP must stay clear from the write's wordline count to the next
* precharge. The precharge itself holds STOP clear.
meas tran t_write_pre  when v(pre_n)=vhalf rise=1 from=25n
meas tran t_next_pre   when v(pre_n)=vhalf fall=1 from=35n
meas tran stop_max     max v(stop) from=t_write_pre to=t_next_pre
let stop_sets = stop_max gt vhalf
echo "stop_max_v = $&stop_max"
echo "stop_sets = $&stop_sets"

* both computes must end through STOP and latch AND and NOR
meas tran stop_first   max v(stop) from=15n to=25n
meas tran stop_second  max v(stop) from=45n to=55n
meas tran and_first    find v(and) at=24.5n
meas tran nor_first    find v(nor) at=24.5n
meas tran and_second   find v(and) at=54.5n
meas tran nor_second   find v(nor) at=54.5n
let stop_computes = (stop_first gt vhalf) + (stop_second gt vhalf)
let result_errors = (and_first lt vhalf) + (nor_first gt vhalf) + (and_second gt vhalf) + (nor_second gt vhalf)
let compute_faults = result_errors + 2 - stop_computes
echo "stop_computes = $&stop_computes"
echo "result_errors = $&result_errors"
echo "compute_faults = $&compute_faults"
.endc

.end
