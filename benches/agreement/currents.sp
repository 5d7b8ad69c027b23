agreement currents: cell, reference path and replica path against line voltage

*------------------------------------------------------------------------------
* currents.sp  read currents of the drawn column and timing column
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supplies
VDD   vdd  0  {vdd}

* wordlines: the far row and the replica row, fully on from 0.1 ns
VWL   wl15  0  pwl(0 0 50p 0 100p {vdd})
VRWL  rwl   0  pwl(0 0 50p 0 100p {vdd})

* lines held at the rail, then stepped down 100 mV every 300 ps
VBL   bl   0  pwl(0 {vdd} 600p {vdd} 620p {vdd-0.1} 900p {vdd-0.1} 920p {vdd-0.2} 1200p {vdd-0.2}
+ 1220p {vdd-0.3} 1500p {vdd-0.3} 1520p {vdd-0.4} 1800p {vdd-0.4} 1820p {vdd-0.5} 2100p {vdd-0.5}
+ 2120p {vdd-0.6} 2400p {vdd-0.6})
VREF  ref_and  0  pwl(0 {vdd} 600p {vdd} 620p {vdd-0.1} 900p {vdd-0.1} 920p {vdd-0.2} 1200p {vdd-0.2}
+ 1220p {vdd-0.3} 1500p {vdd-0.3} 1520p {vdd-0.4} 1800p {vdd-0.4} 1820p {vdd-0.5} 2100p {vdd-0.5}
+ 2120p {vdd-0.6} 2400p {vdd-0.6})
VTBL  tbl  0  pwl(0 {vdd} 600p {vdd} 620p {vdd-0.1} 900p {vdd-0.1} 920p {vdd-0.2} 1200p {vdd-0.2}
+ 1220p {vdd-0.3} 1500p {vdd-0.3} 1520p {vdd-0.4} 1800p {vdd-0.4} 1820p {vdd-0.5} 2100p {vdd-0.5}
+ 2120p {vdd-0.6} 2400p {vdd-0.6})

* drawn column, far cell holding 0 on the BL side, periphery idle
XCOL  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 rwl bl blb ref_and ref_nor vdd vdd 0
+ 0 vdd 0 0 0 and nor rdata vdd 0 column

* drawn timing column, detector disabled
XTIM  rwl 0 vdd tbl stop stop_n set_n vdd 0 timing

* preload: cells, latches and the free lines
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)=0 v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0 v(xcol.xc5_q)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0 v(xcol.xc10_q)=0 v(xcol.xc11_q)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc13_q)=0 v(xcol.xc14_q)=0 v(xcol.xc15_q)=0 v(xcol.xc15_qb)={vdd}
.ic v(blb)={vdd} v(ref_nor)={vdd} v(and)=0 v(nor)=0 v(rdata)=0 v(stop)=0 v(stop_n)={vdd}

.control
save v(vdd) i(VBL) i(VREF) i(VTBL)
tran 5p 2400p
meas tran vsup find v(vdd) at=100p

* current at the end of each level
meas tran cell_0 avg i(VBL) from=550p to=600p
meas tran cell_1 avg i(VBL) from=850p to=900p
meas tran cell_2 avg i(VBL) from=1150p to=1200p
meas tran cell_3 avg i(VBL) from=1450p to=1500p
meas tran cell_4 avg i(VBL) from=1750p to=1800p
meas tran cell_5 avg i(VBL) from=2050p to=2100p
meas tran cell_6 avg i(VBL) from=2350p to=2400p
meas tran ref_0 avg i(VREF) from=550p to=600p
meas tran ref_1 avg i(VREF) from=850p to=900p
meas tran ref_2 avg i(VREF) from=1150p to=1200p
meas tran ref_3 avg i(VREF) from=1450p to=1500p
meas tran ref_4 avg i(VREF) from=1750p to=1800p
meas tran ref_5 avg i(VREF) from=2050p to=2100p
meas tran ref_6 avg i(VREF) from=2350p to=2400p
meas tran tbl_0 avg i(VTBL) from=550p to=600p
meas tran tbl_1 avg i(VTBL) from=850p to=900p
meas tran tbl_2 avg i(VTBL) from=1150p to=1200p
meas tran tbl_3 avg i(VTBL) from=1450p to=1500p
meas tran tbl_4 avg i(VTBL) from=1750p to=1800p
meas tran tbl_5 avg i(VTBL) from=2050p to=2100p
meas tran tbl_6 avg i(VTBL) from=2350p to=2400p

* figures: line voltage and current of each path, in V and A
echo "supply_v = $&vsup"
echo "cell_a_0 = $&cell_0"
echo "reference_a_0 = $&ref_0"
echo "timing_a_0 = $&tbl_0"
echo "cell_a_1 = $&cell_1"
echo "reference_a_1 = $&ref_1"
echo "timing_a_1 = $&tbl_1"
echo "cell_a_2 = $&cell_2"
echo "reference_a_2 = $&ref_2"
echo "timing_a_2 = $&tbl_2"
echo "cell_a_3 = $&cell_3"
echo "reference_a_3 = $&ref_3"
echo "timing_a_3 = $&tbl_3"
echo "cell_a_4 = $&cell_4"
echo "reference_a_4 = $&ref_4"
echo "timing_a_4 = $&tbl_4"
echo "cell_a_5 = $&cell_5"
echo "reference_a_5 = $&ref_5"
echo "timing_a_5 = $&tbl_5"
echo "cell_a_6 = $&cell_6"
echo "reference_a_6 = $&ref_6"
echo "timing_a_6 = $&tbl_6"
.endc

.end
