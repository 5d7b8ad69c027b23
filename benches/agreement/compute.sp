agreement compute: four drawn columns holding the four input pairs

*------------------------------------------------------------------------------
* compute.sp  fast compute of rows 14 and 15 on drawn columns
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/wires.sp
.include @ROOT@/benches/agreement/loads.sp

* supply
VDD   vdd  0  {vdd}

.include @ROOT@/benches/agreement/drivers.sp

* rows 14 and 15 selected, with CMP
VSEL3   sel3   0   0
VSEL9   sel9   0   0
VSEL14  sel14  hi  0
VSEL15  sel15  hi  0

* four drawn columns holding 11, 10, 01 and 00 in rows 14 and 15
XC0  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl0 blb0 ra0 rn0 pre_n pre_n set
+ 0 vdd 0 ld_cmp 0 and0 nor0 rd0 vdd 0 column
XC1  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl1 blb1 ra1 rn1 pre_n pre_n set
+ 0 vdd 0 ld_cmp 0 and1 nor1 rd1 vdd 0 column
XC2  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl2 blb2 ra2 rn2 pre_n pre_n set
+ 0 vdd 0 ld_cmp 0 and2 nor2 rd2 vdd 0 column
XC3  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl bl3 blb3 ra3 rn3 pre_n pre_n set
+ 0 vdd 0 ld_cmp 0 and3 nor3 rd3 vdd 0 column

* loads of the twelve columns left out, and their wiring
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
XWS  0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl14 wl15 rwl pre_n pre_n set 0 vdd ld_cmp 0 0
+ column_share n=12

* preload: cells, lines, latches and STOP
.ic v(xc0.xc0_q)=0 v(xc0.xc1_q)=0 v(xc0.xc2_q)=0 v(xc0.xc3_q)=0 v(xc0.xc4_q)=0 v(xc0.xc5_q)=0 v(xc0.xc6_q)=0 v(xc0.xc7_q)=0 v(xc0.xc8_q)=0 v(xc0.xc9_q)=0 v(xc0.xc10_q)=0 v(xc0.xc11_q)=0 v(xc0.xc12_q)=0 v(xc0.xc13_q)=0
.ic v(xc0.xc14_q)={vdd} v(xc0.xc14_qb)=0 v(xc0.xc15_q)={vdd} v(xc0.xc15_qb)=0
.ic v(bl0)={vdd} v(blb0)={vdd} v(ra0)={vdd} v(rn0)={vdd} v(and0)=0 v(nor0)=0 v(rd0)=0
.ic v(xc1.xc0_q)=0 v(xc1.xc1_q)=0 v(xc1.xc2_q)=0 v(xc1.xc3_q)=0 v(xc1.xc4_q)=0 v(xc1.xc5_q)=0 v(xc1.xc6_q)=0 v(xc1.xc7_q)=0 v(xc1.xc8_q)=0 v(xc1.xc9_q)=0 v(xc1.xc10_q)=0 v(xc1.xc11_q)=0 v(xc1.xc12_q)=0 v(xc1.xc13_q)=0
.ic v(xc1.xc14_q)={vdd} v(xc1.xc14_qb)=0 v(xc1.xc15_q)=0 v(xc1.xc15_qb)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd} v(ra1)={vdd} v(rn1)={vdd} v(and1)=0 v(nor1)=0 v(rd1)=0
.ic v(xc2.xc0_q)=0 v(xc2.xc1_q)=0 v(xc2.xc2_q)=0 v(xc2.xc3_q)=0 v(xc2.xc4_q)=0 v(xc2.xc5_q)=0 v(xc2.xc6_q)=0 v(xc2.xc7_q)=0 v(xc2.xc8_q)=0 v(xc2.xc9_q)=0 v(xc2.xc10_q)=0 v(xc2.xc11_q)=0 v(xc2.xc12_q)=0 v(xc2.xc13_q)=0
.ic v(xc2.xc14_q)=0 v(xc2.xc14_qb)={vdd} v(xc2.xc15_q)={vdd} v(xc2.xc15_qb)=0
.ic v(bl2)={vdd} v(blb2)={vdd} v(ra2)={vdd} v(rn2)={vdd} v(and2)=0 v(nor2)=0 v(rd2)=0
.ic v(xc3.xc0_q)=0 v(xc3.xc1_q)=0 v(xc3.xc2_q)=0 v(xc3.xc3_q)=0 v(xc3.xc4_q)=0 v(xc3.xc5_q)=0 v(xc3.xc6_q)=0 v(xc3.xc7_q)=0 v(xc3.xc8_q)=0 v(xc3.xc9_q)=0 v(xc3.xc10_q)=0 v(xc3.xc11_q)=0 v(xc3.xc12_q)=0 v(xc3.xc13_q)=0
.ic v(xc3.xc14_q)=0 v(xc3.xc14_qb)={vdd} v(xc3.xc15_q)=0 v(xc3.xc15_qb)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd} v(ra3)={vdd} v(rn3)={vdd} v(and3)=0 v(nor3)=0 v(rd3)=0
.ic v(tbl)={vdd} v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) v(set) v(bl0) v(blb0) v(ra0) v(rn0) v(bl1) v(blb1) v(ra1) v(rn1) v(bl2) v(blb2) v(ra2) v(rn2) v(bl3) v(blb3) v(ra3) v(rn3)
tran 5p 2800p
meas tran vsup find v(vdd) at=100p
let half = vsup/2

* lines and references at SET
meas tran t_set when v(set)=$&half rise=1
meas tran bl0 find v(bl0) at=t_set
meas tran blb0 find v(blb0) at=t_set
meas tran ra0 find v(ra0) at=t_set
meas tran rn0 find v(rn0) at=t_set
meas tran bl1 find v(bl1) at=t_set
meas tran blb1 find v(blb1) at=t_set
meas tran ra1 find v(ra1) at=t_set
meas tran rn1 find v(rn1) at=t_set
meas tran bl2 find v(bl2) at=t_set
meas tran blb2 find v(blb2) at=t_set
meas tran ra2 find v(ra2) at=t_set
meas tran rn2 find v(rn2) at=t_set
meas tran bl3 find v(bl3) at=t_set
meas tran blb3 find v(blb3) at=t_set
meas tran ra3 find v(ra3) at=t_set
meas tran rn3 find v(rn3) at=t_set

echo "supply_v = $&vsup"
echo "set_s = $&t_set"
echo "bl0_v = $&bl0"
echo "blb0_v = $&blb0"
echo "ra0_v = $&ra0"
echo "rn0_v = $&rn0"
echo "bl1_v = $&bl1"
echo "blb1_v = $&blb1"
echo "ra1_v = $&ra1"
echo "rn1_v = $&rn1"
echo "bl2_v = $&bl2"
echo "blb2_v = $&blb2"
echo "ra2_v = $&ra2"
echo "rn2_v = $&rn2"
echo "bl3_v = $&bl3"
echo "blb3_v = $&blb3"
echo "ra3_v = $&ra3"
echo "rn3_v = $&rn3"
.endc

.end
