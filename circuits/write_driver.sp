*------------------------------------------------------------------------------
* write_driver.sp  tri-state bitline write driver
*------------------------------------------------------------------------------
.subckt write_driver bl blb d we we_n vdd vss

* data complement
XINP   d_n    d     vdd    vdd  sg13_lv_pmos  w=0.45u  l=0.13u  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u
XINN   d_n    d     vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* bl from d_n
XBPD   bl_p   d_n   vdd    vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ 22 fF to 90% in 0.89 ns at slow
XBPE   bl     we_n  bl_p   vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XBNE   bl     we    bl_n   vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ 22 fF to 10% in 0.33 ns at slow
XBND   bl_n   d_n   vss    vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u

* blb from d
XCPD   blb_p  d     vdd    vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XCPE   blb    we_n  blb_p  vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XCNE   blb    we    blb_n  vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XCND   blb_n  d     vss    vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u

.ends write_driver
