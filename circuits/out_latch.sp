*------------------------------------------------------------------------------
* out_latch.sp  result latch behind a sense amplifier
*------------------------------------------------------------------------------
.subckt out_latch one_n zero_n load q vdd vss

* output detectors
* Both amplifier outputs dip together before one recovers. The detectors
* switch near 0.4 V, well below VDD/2, so the dip never sets and resets at once.
XDON   one      one_n    vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XDOP   one      one_n    vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XDZN   zero     zero_n   vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XDZP   zero     zero_n   vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* load gates
XSNA   set_n    one      set_m    vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XSNB   set_m    load     vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XSPA   set_n    one      vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XSPB   set_n    load     vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XRNA   reset_n  zero     reset_m  vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XRNB   reset_m  load     vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XRPA   reset_n  zero     vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XRPB   reset_n  load     vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* nand latch
XQNA   q        set_n    q_m      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XQNB   q_m      qb       vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XQPA   q        set_n    vdd      vdd   sg13_lv_pmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XQPB   q        qb       vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ holding only; long to cut leakage
XBNA   qb       reset_n  qb_m     vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XBNB   qb_m     q        vss      vss   sg13_lv_nmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XBPA   qb       reset_n  vdd      vdd   sg13_lv_pmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XBPB   qb       q        vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends out_latch
