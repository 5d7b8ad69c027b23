*------------------------------------------------------------------------------
* precharge.sp  bitline and reference line precharge
*------------------------------------------------------------------------------
.subckt precharge bl blb ref_and ref_nor pre_n vdd vss

* line precharge
XPBL   bl       pre_n  vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.20u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ long, since the lines float low in standby; restores in 1.11 ns at slow
XPBLB  blb      pre_n  vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.20u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XPRA   ref_and  pre_n  vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.20u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XPRN   ref_nor  pre_n  vdd  vdd  sg13_lv_pmos  w=0.50u  l=0.20u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u

* equaliser
XEQ    bl       pre_n  blb  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends precharge
