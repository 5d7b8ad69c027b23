*------------------------------------------------------------------------------
* sense_amp.sp  input-decoupled latch sense amplifier
*------------------------------------------------------------------------------
.subckt sense_amp inp inn set sa_pre_n one_n zero_n one zero vdd vss

* tail
* Weak and long, so the pair integrates longer before the latch takes over at
* an unpulled line's level. At 0.30 um SET to the output latch passed 1 ns at slow.
XTAIL  tail     set      vss    vss   sg13_lv_nmos  w=0.40u  l=0.50u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u

* input pair
* The pair's channel charge is what SET pulls out of the lines, so its area is
* held to what the offset needs.
XINP   x_p      inp      tail   vss   sg13_lv_nmos  w=2.80u  l=0.25u  as=0.952p  ad=0.952p  ps=6.28u  pd=6.28u  $ area as at 2.00/0.35, wider for gain at VDD-0.1 V
XINN   x_n      inn      tail   vss   sg13_lv_nmos  w=2.80u  l=0.25u  as=0.952p  ad=0.952p  ps=6.28u  pd=6.28u

* cross-coupled latch
XLNP   one_n    zero_n   x_p    vss   sg13_lv_nmos  w=1.00u  l=0.40u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ long, to keep its mismatch below the pair's
XLNN   zero_n   one_n    x_n    vss   sg13_lv_nmos  w=1.00u  l=0.40u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
XLPP   one_n    zero_n   vdd    vdd   sg13_lv_pmos  w=0.60u  l=0.20u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XLPN   zero_n   one_n    vdd    vdd   sg13_lv_pmos  w=0.60u  l=0.20u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

* output and internal precharge
* The internal nodes are precharged too, so that no charge of the last
* decision is left on them.
XPOP   one_n    sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.20u  l=0.20u  as=0.068p  ad=0.068p  ps=1.08u  pd=1.08u  $ on at rest, holding both outputs at VDD
XPON   zero_n   sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.20u  l=0.20u  as=0.068p  ad=0.068p  ps=1.08u  pd=1.08u
XPXP   x_p      sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XPXN   x_n      sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* output detectors, shared by every latch on this amplifier
* Both outputs dip together before one recovers. Each detector's NMOS is twice
* its PMOS width, which puts its threshold near 0.55 V at every corner, so the
* losing detector output peaks near 0.3 V and never writes the other side.
XDON   one      one_n    vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XDOP   one      one_n    vdd    vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XDZN   zero     zero_n   vss    vss   sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XDZP   zero     zero_n   vdd    vdd   sg13_lv_pmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

.ends sense_amp
