*------------------------------------------------------------------------------
* line_load.sp  bitline-equivalent dummy load for reference lines
*------------------------------------------------------------------------------
* A reference or timing line carries the same junctions as a bitline, so that
* it discharges through its own path at the rate the bitline would.

.subckt line_load line vdd vss

* access junctions of 16 cells, gates off
XA0   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA1   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA2   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA3   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA4   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA5   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA6   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA7   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA8   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA9   line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA10  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA11  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA12  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA13  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA14  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XA15  line  vss  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* write-driver output devices, held off
* The driver's own output stacks, so the line sees the same junctions and
* the same off-state leakage as a bitline.
XWPE  line  vdd  wp    vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XWPD  wp    vss  vdd   vdd  sg13_lv_pmos  w=0.60u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XWNE  line  vss  wn    vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XWND  wn    vdd  vss   vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u

.ends line_load
