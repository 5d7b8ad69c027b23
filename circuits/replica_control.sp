*------------------------------------------------------------------------------
* replica_control.sp  gated timing-bitline detector and STOP latch
*------------------------------------------------------------------------------
* The detector is a clocked inverter on TBL. While RWL_EN is low its pull-up
* stack is open and DET is held low, so a floating TBL at mid-rail between
* operations draws no current.

.subckt replica_control tbl rwl_en pre_n bk stop stop_n set_n vdd vss

* enable and clear inverters
XPE   en_n   rwl_en  vdd    vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XNE   en_n   rwl_en  vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XPC   clr    pre_n   vdd    vdd  sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XNC   clr    pre_n   vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* gated detector
XPD1  dx     tbl     vdd    vdd  sg13_lv_pmos  w=2.00u  l=0.13u  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u  $ trip high, near 0.65 VDD
XPD2  det    en_n    dx     vdd  sg13_lv_pmos  w=2.00u  l=0.13u  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u
XND1  det    tbl     vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XND2  det    en_n    vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* latch, stop_n = nor(det, bk, stop)
XPS1  s1     det     vdd    vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XPS2  s2     bk      s1     vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XPS3  stop_n stop    s2     vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XNS1  stop_n det     vss    vss  sg13_lv_nmos  w=2.00u  l=0.13u  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u  $ fast fall on DET
XNS2  stop_n bk      vss    vss  sg13_lv_nmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ so the backstop ends an access about as fast as DET
XNS3  stop_n stop    vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* latch, stop = nor(clr, stop_n)
XPR1  r1     clr     vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XPR2  stop   stop_n  r1     vdd  sg13_lv_pmos  w=1.20u  l=0.13u  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XNR1  stop   clr     vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XNR2  stop   stop_n  vss    vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* SET request, set_n = nor(det, bk)
* SET is taken from the detector beside the latch, not through it, to save
* two gate delays of bitline swing. Both inputs fall when RWL_EN falls, so
* SET ends with the wordline count and never rises in a write.
XPQ1  q1     det     vdd    vdd  sg13_lv_pmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
XPQ2  set_n  bk      q1     vdd  sg13_lv_pmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
XNQ1  set_n  det     vss    vss  sg13_lv_nmos  w=1.50u  l=0.13u  as=0.510p  ad=0.510p  ps=3.68u  pd=3.68u  $ fast fall into the SET driver
XNQ2  set_n  bk      vss    vss  sg13_lv_nmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

.ends replica_control
