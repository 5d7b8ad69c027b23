agreement lines: capacitance and precharge of the drawn lines

*------------------------------------------------------------------------------
* lines.sp  line capacitance and precharge restore
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supplies and precharge driver
VDD     vdd    0  {vdd}
VDDB    vddb   0  {vdd}
VS_pre  s_pre  0  pwl(0 {vdd} 6600p {vdd} 6650p 0)
RS_pre  s_pre  g_pre  100
XB_pre  q_pre  g_pre  vddb  0  sg13g2_buf_1
XDPRE   pre_n  q_pre  vdd   0  sg13g2_buf_4

* 20 uA drawn from each line in turn, while the others float at the rail,
* so that the coupling between lines counts; then precharge
IBL   bl       0  pwl(0 0 100p 0 120p 20u 1100p 20u 1120p 0)
IBLB  blb      0  pwl(0 0 1200p 0 1220p 20u 2200p 20u 2220p 0)
IRA   ref_and  0  pwl(0 0 2300p 0 2320p 20u 3300p 20u 3320p 0)
IRN   ref_nor  0  pwl(0 0 3400p 0 3420p 20u 4400p 20u 4420p 0)
ITBL  tbl      0  pwl(0 0 4500p 0 4520p 20u 5800p 20u 5820p 0)

* drawn column and timing column, wordlines off
XCOL  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb ref_and ref_nor pre_n pre_n 0
+ 0 vdd 0 0 0 and nor rdata vdd 0 column
XTIM  0 0 pre_n tbl stop stop_n set_n vdd 0 timing

* preload
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)=0 v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0 v(xcol.xc5_q)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0 v(xcol.xc10_q)=0 v(xcol.xc11_q)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc13_q)=0 v(xcol.xc14_q)=0 v(xcol.xc15_q)=0
.ic v(bl)={vdd} v(blb)={vdd} v(ref_and)={vdd} v(ref_nor)={vdd} v(tbl)={vdd}
.ic v(and)=0 v(nor)=0 v(rdata)=0 v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) v(pre_n) v(bl) v(blb) v(ref_and) v(ref_nor) v(tbl)
tran 5p 9000p
meas tran vsup find v(vdd) at=100p
let half = vsup/2
let restored = 0.99*vsup

* each line's fall under 20 uA over 800 ps (TBL 1.1 ns), and restore to 99%
meas tran t_pre when v(pre_n)=$&half fall=1
meas tran bl_a find v(bl) at=200p
meas tran bl_b find v(bl) at=1000p
meas tran bl_low find v(bl) at=6600p
meas tran bl_up when v(bl)=$&restored rise=1 from=6600p
meas tran blb_a find v(blb) at=1300p
meas tran blb_b find v(blb) at=2100p
meas tran blb_low find v(blb) at=6600p
meas tran blb_up when v(blb)=$&restored rise=1 from=6600p
meas tran ref_and_a find v(ref_and) at=2400p
meas tran ref_and_b find v(ref_and) at=3200p
meas tran ref_and_low find v(ref_and) at=6600p
meas tran ref_and_up when v(ref_and)=$&restored rise=1 from=6600p
meas tran ref_nor_a find v(ref_nor) at=3500p
meas tran ref_nor_b find v(ref_nor) at=4300p
meas tran ref_nor_low find v(ref_nor) at=6600p
meas tran ref_nor_up when v(ref_nor)=$&restored rise=1 from=6600p
meas tran tbl_a find v(tbl) at=4600p
meas tran tbl_b find v(tbl) at=5700p
meas tran tbl_low find v(tbl) at=6600p
meas tran tbl_up when v(tbl)=$&restored rise=1 from=6600p
echo "supply_v = $&vsup"
echo "precharge_s = $&t_pre"
echo "bl_first_v = $&bl_a"
echo "bl_second_v = $&bl_b"
echo "bl_low_v = $&bl_low"
echo "bl_restored_s = $&bl_up"
echo "blb_first_v = $&blb_a"
echo "blb_second_v = $&blb_b"
echo "blb_low_v = $&blb_low"
echo "blb_restored_s = $&blb_up"
echo "ref_and_first_v = $&ref_and_a"
echo "ref_and_second_v = $&ref_and_b"
echo "ref_and_low_v = $&ref_and_low"
echo "ref_and_restored_s = $&ref_and_up"
echo "ref_nor_first_v = $&ref_nor_a"
echo "ref_nor_second_v = $&ref_nor_b"
echo "ref_nor_low_v = $&ref_nor_low"
echo "ref_nor_restored_s = $&ref_nor_up"
echo "tbl_first_v = $&tbl_a"
echo "tbl_second_v = $&tbl_b"
echo "tbl_low_v = $&tbl_low"
echo "tbl_restored_s = $&tbl_up"
.endc

.end
