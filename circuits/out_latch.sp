*------------------------------------------------------------------------------
* out_latch.sp  result latch behind a sense amplifier
*------------------------------------------------------------------------------
.subckt out_latch one zero load q vdd vss

* load gates
XSNA   set_n    one      set_m    vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XSNB   set_m    load     vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XSPA   set_n    one      vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ restores only, between operations
XSPB   set_n    load     vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XRNA   reset_n  zero     reset_m  vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XRNB   reset_m  load     vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XRPA   reset_n  zero     vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XRPB   reset_n  load     vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* nand latch
XQNA   q        set_n    q_m      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XQNB   q_m      qb       vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XQPA   q        set_n    vdd      vdd   sg13_lv_pmos  w=0.80u  l=0.20u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ long, since it is off while q is low in standby
XQPB   q        qb       vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ holding only; long to cut leakage
XBNA   qb       reset_n  qb_m     vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XBNB   qb_m     q        vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XBPA   qb       reset_n  vdd      vdd   sg13_lv_pmos  w=0.40u  l=0.20u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XBPB   qb       q        vdd      vdd   sg13_lv_pmos  w=0.30u  l=0.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends out_latch
