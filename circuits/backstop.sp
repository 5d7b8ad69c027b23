*------------------------------------------------------------------------------
* backstop.sp  long-channel delay that ends a stalled access
*------------------------------------------------------------------------------
.subckt backstop rwl_en bk vdd vss

* enable complement
XXP   x    rwl_en  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XXN   x    rwl_en  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* delay, three starved stages
* Minimum width at the access device's length, so the delay follows the
* replica's access over corners and each edge costs about 30 fC.
XD0P  d0   rwl_en  vdd  vdd  sg13_lv_pmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD0N  d0   rwl_en  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XD1P  d1   d0      vdd  vdd  sg13_lv_pmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD1N  d1   d0      vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XD2P  d2   d1      vdd  vdd  sg13_lv_pmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD2N  d2   d1      vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* bk = nor(d2, x): rises late, falls with RWL_EN
XBP1  b1   d2      vdd  vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XBP2  bk   x       b1   vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XBN1  bk   d2      vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XBN2  bk   x       vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends backstop
