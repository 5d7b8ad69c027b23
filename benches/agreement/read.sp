agreement read: each path's start under its real wordline edge, in a read of row 9

*------------------------------------------------------------------------------
* read.sp  floating lines of the drawn column under their real wordlines
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/wires.sp
.include @ROOT@/benches/agreement/loads.sp

* supply
VDD   vdd  0  {vdd}

.include @ROOT@/benches/agreement/drivers.sp

* row 9 alone selected, as in a read; the model is judged on a compute of
* rows 14 and 15
VSEL3   sel3   0   0
VSEL9   sel9   hi  0
VSEL14  sel14  0   0
VSEL15  sel15  0   0

* two drawn columns, row 9 holding 0 in A and 1 in B, so BL of A and BLB of
* B are each pulled by one cell. Their amplifiers never see SET, which takes
* the tails of all 16 columns from the loads below.
XCA  0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 rwl bla blba ref_and ref_nor pre_n pre_n 0
+ 0 vdd 0 ld_cmp 0 anda nora rdataa vdd 0 column
XCB  0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 rwl blb blbb ref_andb ref_norb pre_n pre_n 0
+ 0 vdd 0 ld_cmp 0 andb norb rdatab vdd 0 column

* loads of the columns left out, and their wiring
XG9_0    wl9  vdd  0  column_gates
XG9_1    wl9  vdd  0  column_gates
XG9_2    wl9  vdd  0  column_gates
XG9_3    wl9  vdd  0  column_gates
XG9_4    wl9  vdd  0  column_gates
XG9_5    wl9  vdd  0  column_gates
XG9_6    wl9  vdd  0  column_gates
XG9_7    wl9  vdd  0  column_gates
XG9_8    wl9  vdd  0  column_gates
XG9_9    wl9  vdd  0  column_gates
XG9_10   wl9  vdd  0  column_gates
XG9_11   wl9  vdd  0  column_gates
XG9_12   wl9  vdd  0  column_gates
XG9_13   wl9  vdd  0  column_gates
XGR_0    rwl   0  column_reference_gates
XGR_1    rwl   0  column_reference_gates
XGR_2    rwl   0  column_reference_gates
XGR_3    rwl   0  column_reference_gates
XGR_4    rwl   0  column_reference_gates
XGR_5    rwl   0  column_reference_gates
XGR_6    rwl   0  column_reference_gates
XGR_7    rwl   0  column_reference_gates
XGR_8    rwl   0  column_reference_gates
XGR_9    rwl   0  column_reference_gates
XGR_10   rwl   0  column_reference_gates
XGR_11   rwl   0  column_reference_gates
XGR_12   rwl   0  column_reference_gates
XGR_13   rwl   0  column_reference_gates
XGS_0    set   0  column_tails
XGS_1    set   0  column_tails
XGS_2    set   0  column_tails
XGS_3    set   0  column_tails
XGS_4    set   0  column_tails
XGS_5    set   0  column_tails
XGS_6    set   0  column_tails
XGS_7    set   0  column_tails
XGS_8    set   0  column_tails
XGS_9    set   0  column_tails
XGS_10   set   0  column_tails
XGS_11   set   0  column_tails
XGS_12   set   0  column_tails
XGS_13   set   0  column_tails
XGS_14   set   0  column_tails
XGS_15   set   0  column_tails
XWS  0 0 0 0 0 0 0 0 0 wl9 0 0 0 0 0 0 rwl pre_n pre_n set 0 vdd ld_cmp 0 0
+ column_share n=14

* preload
.ic v(xca.xc0_q)=0 v(xca.xc1_q)=0 v(xca.xc2_q)=0 v(xca.xc3_q)=0 v(xca.xc4_q)=0 v(xca.xc5_q)=0 v(xca.xc6_q)=0 v(xca.xc7_q)=0 v(xca.xc8_q)=0 v(xca.xc10_q)=0 v(xca.xc11_q)=0 v(xca.xc12_q)=0 v(xca.xc13_q)=0 v(xca.xc14_q)=0 v(xca.xc15_q)=0
.ic v(xca.xc9_q)=0 v(xca.xc9_qb)={vdd}
.ic v(xcb.xc0_q)=0 v(xcb.xc1_q)=0 v(xcb.xc2_q)=0 v(xcb.xc3_q)=0 v(xcb.xc4_q)=0 v(xcb.xc5_q)=0 v(xcb.xc6_q)=0 v(xcb.xc7_q)=0 v(xcb.xc8_q)=0 v(xcb.xc10_q)=0 v(xcb.xc11_q)=0 v(xcb.xc12_q)=0 v(xcb.xc13_q)=0 v(xcb.xc14_q)=0 v(xcb.xc15_q)=0
.ic v(xcb.xc9_q)={vdd} v(xcb.xc9_qb)=0
.ic v(bla)={vdd} v(blba)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd}
.ic v(blb)={vdd} v(blbb)={vdd} v(ref_andb)={vdd} v(ref_norb)={vdd} v(tbl)={vdd}
.ic v(anda)=0 v(nora)=0 v(rdataa)=0 v(andb)=0 v(norb)=0 v(rdatab)=0 v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) v(q_wl) v(bla) v(blbb) v(ref_and) v(ref_nor)
tran 5p 3000p
meas tran vsup find v(vdd) at=100p
let half = vsup/2
let bitline_level = vsup - 0.25
let reference_level = vsup - 0.125

* WL_EN, and each line's time to fall a quarter volt (references an eighth)
meas tran t_wl_en when v(q_wl)=$&half rise=1
meas tran t_bl when v(bla)=$&bitline_level fall=1
meas tran t_blb when v(blbb)=$&bitline_level fall=1
meas tran t_ref_and when v(ref_and)=$&reference_level fall=1
meas tran t_ref_nor when v(ref_nor)=$&reference_level fall=1

echo "supply_v = $&vsup"
echo "wl_en_s = $&t_wl_en"
echo "bl_s = $&t_bl"
echo "blb_s = $&t_blb"
echo "ref_and_s = $&t_ref_and"
echo "ref_nor_s = $&t_ref_nor"
.endc

.end
