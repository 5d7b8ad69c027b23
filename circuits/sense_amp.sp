*------------------------------------------------------------------------------
* sense_amp.sp  input-decoupled latch sense amplifier
*------------------------------------------------------------------------------
.subckt sense_amp inp inn set sa_pre_n one_n zero_n vdd vss

* tail
XTAIL  tail     set      vss    vss   sg13_lv_nmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u  $ narrow, so the pair integrates before the latch turns on

* input pair
* The lines see only these gates. Gate area sets most of the offset.
XINP   x_p      inp      tail   vss   sg13_lv_nmos  w=4.00u  l=0.35u  as=1.360p  ad=1.360p  ps=8.68u  pd=8.68u
XINN   x_n      inn      tail   vss   sg13_lv_nmos  w=4.00u  l=0.35u  as=1.360p  ad=1.360p  ps=8.68u  pd=8.68u

* cross-coupled latch
XLNP   one_n    zero_n   x_p    vss   sg13_lv_nmos  w=1.00u  l=0.40u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u  $ long, to keep its mismatch below the pair's
XLNN   zero_n   one_n    x_n    vss   sg13_lv_nmos  w=1.00u  l=0.40u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
XLPP   one_n    zero_n   vdd    vdd   sg13_lv_pmos  w=0.60u  l=0.20u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XLPN   zero_n   one_n    vdd    vdd   sg13_lv_pmos  w=0.60u  l=0.20u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

* output and internal precharge
* The internal nodes are precharged too, so that no charge of the last
* decision is left on them.
XPOP   one_n    sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XPON   zero_n   sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XPXP   x_p      sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XPXN   x_n      sa_pre_n vdd    vdd   sg13_lv_pmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends sense_amp
