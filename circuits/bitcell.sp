*------------------------------------------------------------------------------
* bitcell.sp  six-transistor storage cell
*------------------------------------------------------------------------------
.subckt bitcell bl blb wl vdd vss

* access
XAL   bl   wl  q    vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ read 32.5 uA typ, 22.6 to 39.4 uA over corners
XAR   blb  wl  qb   vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* pull-downs
XPDL  q    qb  vss  vss  sg13_lv_nmos  w=0.90u  l=0.13u  as=0.306p  ad=0.306p  ps=2.48u  pd=2.48u  $ three times the access width
XPDR  qb   q   vss  vss  sg13_lv_nmos  w=0.90u  l=0.13u  as=0.306p  ad=0.306p  ps=2.48u  pd=2.48u

* pull-ups
XPUL  q    qb  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.50u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ 0.36 of the access current at sf, for writes
XPUR  qb   q   vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.50u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

.ends bitcell
