agreement read: each path's start under its real wordline edge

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

* drawn column, row 15 holding 0 and row 14 holding 1, so BL and BLB are
* each pulled by one cell. Its amplifiers never see SET, which takes the
* tails of all 16 columns from the loads below.
XCOL  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl blb ref_and ref_nor pre_n pre_n 0
+ 0 vdd 0 ld_cmp 0 and nor rdata vdd 0 column

* loads of the columns left out, and their wiring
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
XGS_15  set   0  column_tails
XWS  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl pre_n pre_n set 0 vdd ld_cmp 0 0
+ column_share n=15

* preload
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)=0 v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0 v(xcol.xc5_q)=0 v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0 v(xcol.xc10_q)=0 v(xcol.xc11_q)=0 v(xcol.xc12_q)=0 v(xcol.xc13_q)=0
.ic v(xcol.xc14_q)={vdd} v(xcol.xc14_qb)=0 v(xcol.xc15_q)=0 v(xcol.xc15_qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd} v(tbl)={vdd}
.ic v(and)=0 v(nor)=0 v(rdata)=0 v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) v(q_wl) v(bl) v(blb) v(ref_and) v(ref_nor)
tran 5p 3000p
meas tran vsup find v(vdd) at=100p
let half = vsup/2
let bitline_level = vsup - 0.25
let reference_level = vsup - 0.125

* WL_EN, and each line's time to fall a quarter volt (references an eighth)
meas tran t_wl_en when v(q_wl)=$&half rise=1
meas tran t_bl when v(bl)=$&bitline_level fall=1
meas tran t_blb when v(blb)=$&bitline_level fall=1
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
