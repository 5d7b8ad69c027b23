*------------------------------------------------------------------------------
* backstop.sp  long-channel delay that ends a stalled access
*------------------------------------------------------------------------------
.subckt backstop rwl_en bk vdd vss

* enable complement
XXP   x    rwl_en  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XXN   x    rwl_en  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* delay, three stages
* Only the falling edges are slow. Each NMOS is at minimum width and 1.1 um,
* near the access device's length, so the delay follows the cells' read
* current over corners and the backstop trails the detector by about 0.8 of
* the detector's own delay after the wordline. Longer stages let the lines
* fall below the amplifier's input range before a backstop SET at slow. The
* PMOS only reset the chain: at 1.2 um they set half the delay and made the
* backstop late at fs.
XD0P  d0   rwl_en  vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD0N  d0   rwl_en  vss  vss  sg13_lv_nmos  w=0.15u  l=1.10u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XD1P  d1   d0      vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD1N  d1   d0      vss  vss  sg13_lv_nmos  w=0.15u  l=1.10u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XD2P  d2   d1      vdd  vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XD2N  d2   d1      vss  vss  sg13_lv_nmos  w=0.15u  l=1.10u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* bk = nor(d2, x): rises late, falls with RWL_EN
XBP1  b1   d2      vdd  vdd  sg13_lv_pmos  w=2.00u  l=0.13u  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u  $ drives the SET and STOP pull-downs
XBP2  bk   x       b1   vdd  sg13_lv_pmos  w=2.00u  l=0.13u  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u
XBN1  bk   d2      vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XBN2  bk   x       vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends backstop
