*------------------------------------------------------------------------------
* out_latch.sp  result latch behind a sense amplifier
*------------------------------------------------------------------------------
.subckt out_latch one zero load q vdd vss

* write stacks, detector next to the latch node
* A change of load while both detectors are low reaches only the stack's own
* middle node, so a level held through the idle time writes nothing.
XWQA   q        zero     q_m      vss   sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ overrides XQP at sf
XWQB   q_m      load     vss      vss   sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XWBA   qb       one      qb_m     vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XWBB   qb_m     load     vss      vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* output inverter, drives the pin
XQN    q        qb       vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XQP    q        qb       vdd      vdd   sg13_lv_pmos  w=0.60u  l=0.20u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ long, since it is off while q is low in standby

* feedback inverter, weak and long so that either stack overrides it
XBN    qb       q        vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XBP    qb       q        vdd      vdd   sg13_lv_pmos  w=0.15u  l=0.50u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

.ends out_latch
