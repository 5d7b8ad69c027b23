*------------------------------------------------------------------------------
* precharge.sp  bitline and reference line precharge
*------------------------------------------------------------------------------
.subckt precharge bl blb ref_and ref_nor pre_n vdd vss

* line precharge
XPBL   bl       pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  $ 22 fF restored in 1.00 ns at slow
XPBLB  blb      pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XPRA   ref_and  pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XPRN   ref_nor  pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u

* equaliser
XEQ    bl       pre_n  blb  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u

.ends precharge
