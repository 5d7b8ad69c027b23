*------------------------------------------------------------------------------
* ref_path.sp  half-strength cell read path
*------------------------------------------------------------------------------
.subckt ref_path line rwl vdd vss

* The widths are exactly half the cell's and the lengths equal, so the ratio
* tracks the cell over corners. Do not lengthen the access instead.
XA    line  rwl  mid  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XPD   mid   vdd  vss  vss  sg13_lv_nmos  w=0.45u  l=0.13u  as=0.153p  ad=0.153p  ps=1.58u  pd=1.58u

.ends ref_path
