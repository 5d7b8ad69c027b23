agreement timing: replica crossing, SET, STOP and wordline fall in a compute of rows 3 and 9

*------------------------------------------------------------------------------
* timing.sp  drawn timing column with its drivers and 16 columns' loads
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/wires.sp
.include @ROOT@/benches/agreement/loads.sp

* supply
VDD   vdd  0  {vdd}

.include @ROOT@/benches/agreement/drivers.sp

* rows 3 and 9 selected, with CMP; the model is judged on rows 14 and 15
VSEL3   sel3   hi  0
VSEL9   sel9   hi  0
VSEL14  sel14  0   0
VSEL15  sel15  0   0

* loads of all 16 columns on the rows, RWL and SET, and their wiring
XG3_0    wl3  vdd  0  column_gates
XG3_1    wl3  vdd  0  column_gates
XG3_2    wl3  vdd  0  column_gates
XG3_3    wl3  vdd  0  column_gates
XG3_4    wl3  vdd  0  column_gates
XG3_5    wl3  vdd  0  column_gates
XG3_6    wl3  vdd  0  column_gates
XG3_7    wl3  vdd  0  column_gates
XG3_8    wl3  vdd  0  column_gates
XG3_9    wl3  vdd  0  column_gates
XG3_10   wl3  vdd  0  column_gates
XG3_11   wl3  vdd  0  column_gates
XG3_12   wl3  vdd  0  column_gates
XG3_13   wl3  vdd  0  column_gates
XG3_14   wl3  vdd  0  column_gates
XG3_15   wl3  vdd  0  column_gates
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
XG9_14   wl9  vdd  0  column_gates
XG9_15   wl9  vdd  0  column_gates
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
XGR_15  rwl   0  column_reference_gates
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
XWS  0 0 0 wl3 0 0 0 0 0 wl9 0 0 0 0 0 0 rwl pre_n pre_n set 0 vdd ld_cmp 0 0
+ column_share n=16

* second timing column with its line ramped slowly, for the static threshold
VTS   tbl_s  0  pwl(0 {vdd} 500p {vdd} 3500p 0)
XTS   0  vdd  vdd  tbl_s  stop_s  stop_s_n  set_s_n  vdd  0  timing

* preload
.ic v(tbl)={vdd} v(stop)=0 v(stop_n)={vdd} v(stop_s)=0 v(stop_s_n)={vdd}

.control
save v(vdd) v(q_wl) v(q_rwl) v(wl3) v(rwl) v(tbl) v(set) v(stop) v(xtim.bk) v(tbl_s) v(xts.xrc_det)
tran 2p 4600p
meas tran vsup find v(vdd) at=100p
let half = vsup/2

* static threshold
meas tran t_static when v(xts.xrc_det)=$&half rise=1
meas tran threshold find v(tbl_s) at=t_static

* edges of the access
meas tran t_wl_en when v(q_wl)=$&half rise=1
meas tran t_rwl_en when v(q_rwl)=$&half rise=1
meas tran t_wl when v(wl3)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_cross when v(tbl)=$&threshold fall=1
meas tran t_set when v(set)=$&half rise=1
meas tran t_stop when v(stop)=$&half rise=1
meas tran t_wl_fall when v(wl3)=$&half fall=1
meas tran t_backstop when v(xtim.bk)=$&half rise=1

echo "supply_v = $&vsup"
echo "threshold_v = $&threshold"
echo "wl_en_s = $&t_wl_en"
echo "rwl_en_s = $&t_rwl_en"
echo "wordline_s = $&t_wl"
echo "replica_wordline_s = $&t_rwl"
echo "crossing_s = $&t_cross"
echo "set_s = $&t_set"
echo "stop_s = $&t_stop"
echo "wordline_fall_s = $&t_wl_fall"
echo "backstop_s = $&t_backstop"
.endc

.end
