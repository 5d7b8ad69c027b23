*------------------------------------------------------------------------------
* loads.sp  per-column loads of columns left out
*------------------------------------------------------------------------------

* two access gates on a data row, one inverting and one at the high node
.subckt column_gates wl vdd vss
XGL   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGH   vdd   wl   vdd  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
.ends column_gates

* the two half-width reference access gates on RWL
.subckt column_reference_gates rwl vss
XGA   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XGN   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
.ends column_reference_gates

* the two amplifier tails on SET
.subckt column_tails set vss
XTA   vss   set  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XTN   vss   set  vss  vss  sg13_lv_nmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
.ends column_tails
