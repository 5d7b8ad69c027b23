logram backstop bench: far cell pair under dual-row activation with the replica paths held off

*------------------------------------------------------------------------------
* backstop.sp  accesses ended by the backstop alone
*------------------------------------------------------------------------------

* blocks above the leaf cells
.include $ROOT/circuits/row_decoder.sp
.include $ROOT/circuits/column.sp
.include $ROOT/circuits/timing.sp
.include $ROOT/circuits/wires.sp

* supplies
VDD   vdd   0  {vdd}
VDDB  vddb  0  {vdd}

* control inputs through kit buffers, sequencer timing
* fast compute: precharge 0-5 ns, wordlines from 5 ns, enables off at 10 ns
* low-power compute: precharge 15-20 ns, enables held 30 ns. The sequencer
* holds them 125 ns; once STOP has fired nothing moves, so the rest is left out.
VS_pre   s_pre   0  pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd})
VS_wl    s_wl    0  pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 50n {vdd} 50.05n 0)
VS_ld    s_ld    0  {vdd}
RS_pre   s_pre   g_pre   100
RS_wl    s_wl    g_wl    100
RS_ld    s_ld    g_ld    100
XB_pre   q_pre   g_pre   vddb  0  sg13g2_buf_1
XB_wl    q_wl    g_wl    vddb  0  sg13g2_buf_1
XB_rwl   q_rwl   g_wl    vddb  0  sg13g2_buf_1
XB_ld    q_ld    g_ld    vddb  0  sg13g2_buf_1

* macro control drivers; LD_CMP is the held compute code
XDPRE  pre_n     q_pre   vdd  0  sg13g2_buf_4
XDLC   ld_cmp    q_ld    vdd  0  sg13g2_buf_1
XDSET  set       set_n   vdd  0  sg13g2_inv_8
XDSAP  sa_pre_n  q_rwl   set  vdd  0  sg13g2_or2_1
CSETN  set_n     0       5.4f

* row decoder, A = 14 and B = 15 with CMP and SENSE held high
XDEC   vdd vdd vdd 0 vdd vdd vdd vdd vdd q_wl vdd stop_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 row_decoder

* timing column with its replica paths held off
* Its RWL input is tied low, so no replica path conducts, TBL never falls and
* the backstop alone fires SET and STOP. The reference paths of both columns
* keep the decoder's RWL.
XTIM   0  q_rwl  pre_n  tbl  stop  stop_n  set_n  vdd  0  timing

* two far columns: A holds (0, 1) in rows 14 and 15, B holds (1, 0)
XCA  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bla blba raa rna pre_n sa_pre_n set
+ 0 vdd 0 ld_cmp 0 anda nora rda vdd 0 column
XCB  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl blb blbb rab rnb pre_n sa_pre_n set
+ 0 vdd 0 ld_cmp 0 andb norb rdb vdd 0 column

* loads of the fourteen columns left out: their devices, and their wiring
* on the nets this bench drives (the drawn column's own, per column)
XL14   wl14  vdd  0  row_load
XL15   wl15  vdd  0  row_load
XLR    rwl   0  rwl_load
XWS    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n sa_pre_n set 0 vdd ld_cmp 0 0
+ column_share n=14

* preload: the pair, the other rows, lines, latches and STOP. Every result
* expected is 0, so the latches start at 1 and a stuck output shows.
.ic v(xca.xc14.q)=0 v(xca.xc14.qb)={vdd} v(xca.xc15.q)={vdd} v(xca.xc15.qb)=0
.ic v(xcb.xc14.q)={vdd} v(xcb.xc14.qb)=0 v(xcb.xc15.q)=0 v(xcb.xc15.qb)={vdd}
.ic v(xca.xc0.q)=0 v(xca.xc1.q)=0 v(xca.xc2.q)=0 v(xca.xc3.q)=0 v(xca.xc4.q)=0 v(xca.xc5.q)=0 v(xca.xc6.q)=0
.ic v(xca.xc7.q)=0 v(xca.xc8.q)=0 v(xca.xc9.q)=0 v(xca.xc10.q)=0 v(xca.xc11.q)=0 v(xca.xc12.q)=0 v(xca.xc13.q)=0
.ic v(xcb.xc0.q)=0 v(xcb.xc1.q)=0 v(xcb.xc2.q)=0 v(xcb.xc3.q)=0 v(xcb.xc4.q)=0 v(xcb.xc5.q)=0 v(xcb.xc6.q)=0
.ic v(xcb.xc7.q)=0 v(xcb.xc8.q)=0 v(xcb.xc9.q)=0 v(xcb.xc10.q)=0 v(xcb.xc11.q)=0 v(xcb.xc12.q)=0 v(xcb.xc13.q)=0
.ic v(bla)={vdd} v(blba)={vdd} v(raa)={vdd} v(rna)={vdd} v(blb)={vdd} v(blbb)={vdd} v(rab)={vdd} v(rnb)={vdd}
.ic v(tbl)={vdd} v(stop)=0 v(stop_n)={vdd} v(anda)={vdd} v(nora)={vdd} v(andb)={vdd} v(norb)={vdd}

* analysis and figures
.control
save v(vdd) v(xca.xc14.q) v(xca.xc14.qb) v(xca.xc15.q) v(xca.xc15.qb) v(xcb.xc14.q) v(xcb.xc14.qb)
+ v(xcb.xc15.q) v(xcb.xc15.qb) v(set) v(bla) v(blba) v(raa) v(rna) v(blb) v(blbb) v(rab) v(rnb)
+ v(anda) v(nora) v(andb) v(norb) v(wl14) v(q_rwl)
* Step held to 100 ps. At 200 ps a slow-corner disturb sample stopped with
* 'timestep too small' where no node moves.
tran 100p 52n
meas tran vsup find v(vdd) at=1n

* stored bits after both operations
meas tran qa14 find v(xca.xc14.q) at=51n
meas tran qa15 find v(xca.xc15.q) at=51n
meas tran qb14 find v(xcb.xc14.q) at=51n
meas tran qb15 find v(xcb.xc15.q) at=51n
let flips = (qa14 gt vsup/2) + (qa15 lt vsup/2) + (qb14 lt vsup/2) + (qb15 gt vsup/2)
echo "flips = $&flips"

* results latched by each compute; every expected bit is 0
meas tran a_and_fast find v(anda) at=14n
meas tran a_nor_fast find v(nora) at=14n
meas tran b_and_fast find v(andb) at=14n
meas tran b_nor_fast find v(norb) at=14n
meas tran a_and_low find v(anda) at=51n
meas tran a_nor_low find v(nora) at=51n
meas tran b_and_low find v(andb) at=51n
meas tran b_nor_low find v(norb) at=51n
let result_errors = (a_and_fast gt vsup/2) + (a_nor_fast gt vsup/2) + (b_and_fast gt vsup/2) + (b_nor_fast gt vsup/2)
let result_errors = result_errors + (a_and_low gt vsup/2) + (a_nor_low gt vsup/2) + (b_and_low gt vsup/2) + (b_nor_low gt vsup/2)
echo "result_errors = $&result_errors"
let errors = flips + result_errors
echo "errors = $&errors"

* wordline length, 50% to 50%, in each mode
meas tran t_wl_rise_fast when v(wl14)=vsup/2 rise=1
meas tran t_wl_fall_fast when v(wl14)=vsup/2 fall=1
meas tran t_wl_rise_low when v(wl14)=vsup/2 rise=2
meas tran t_wl_fall_low when v(wl14)=vsup/2 fall=2
let wordline_fast_ps = 1e12*(t_wl_fall_fast - t_wl_rise_fast)
let wordline_low_power_ps = 1e12*(t_wl_fall_low - t_wl_rise_low)
echo "wordline_fast_ps = $&wordline_fast_ps"
echo "wordline_low_power_ps = $&wordline_low_power_ps"

* lowest high node of the four victims, and its margin over VDD/2
meas tran va15 min v(xca.xc15.q) from=5n to=51n
meas tran va14 min v(xca.xc14.qb) from=5n to=51n
meas tran vb14 min v(xcb.xc14.q) from=5n to=51n
meas tran vb15 min v(xcb.xc15.qb) from=5n to=51n
let victim_min_mv = 1000*min(min(va15, va14), min(vb14, vb15))
let victim_margin_mv = victim_min_mv - 500*vsup
echo "victim_min_mv = $&victim_min_mv"
echo "victim_margin_mv = $&victim_margin_mv"

* least separation at SET, SET after RWL_EN and lowest line, fast compute
meas tran t_set when v(set)=vsup/2 rise=1
meas tran l1 find v(bla) at=t_set
meas tran r1 find v(raa) at=t_set
meas tran l2 find v(blba) at=t_set
meas tran r2 find v(rna) at=t_set
meas tran l3 find v(blb) at=t_set
meas tran r3 find v(rab) at=t_set
meas tran l4 find v(blbb) at=t_set
meas tran r4 find v(rnb) at=t_set
let separation_mv = 1000*min(min(r1 - l1, r2 - l2), min(r3 - l3, r4 - l4))
echo "separation_mv = $&separation_mv"
meas tran t_enable when v(q_rwl)=vsup/2 rise=1
let set_delay_ps = 1e12*(t_set - t_enable)
echo "set_delay_ps = $&set_delay_ps"
meas tran bl_min min v(bla) from=5n to=14n
let bl_min_mv = 1000*bl_min
echo "bl_min_mv = $&bl_min_mv"
.endc
.end
