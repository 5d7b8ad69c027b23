*------------------------------------------------------------------------------
* replica_path.sp  cell read path for the timing bitline
*------------------------------------------------------------------------------
* The cell's access and pull-down devices at full size, with the pull-down
* gate tied on and no storage node, so the path cannot latch.

.subckt replica_path line rwl vdd vss
XAC   line  rwl  mid  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ bitcell access
XPD   mid   vdd  vss  vss  sg13_lv_nmos  w=0.90u  l=0.13u  as=0.306p  ad=0.306p  ps=2.48u  pd=2.48u  $ bitcell pull-down
.ends replica_path
