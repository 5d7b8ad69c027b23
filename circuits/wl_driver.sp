*------------------------------------------------------------------------------
* wl_driver.sp  wordline driver gated by STOP
*------------------------------------------------------------------------------
* STOP drives only the small NOR at the input, so the 17 local STOP lines carry
* a fifth of the gate they did on the output stage. The two inverters behind
* it and the wide output NMOS still put the wordline down within about 0.25 ns
* of STOP at the slow corner.

.subckt wl_driver sel_n stop wl vdd vss

* input NOR, wl logic
XPA   za   stop   vdd  vdd  sg13_lv_pmos  w=1.20u  l=0.13u  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XPB   z    sel_n  za   vdd  sg13_lv_pmos  w=1.20u  l=0.13u  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XNA   z    sel_n  vss  vss  sg13_lv_nmos  w=0.30u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XNB   z    stop   vss  vss  sg13_lv_nmos  w=1.50u  l=0.13u  as=0.510p  ad=0.510p  ps=3.68u  pd=3.68u  $ first step of the end

* inverter
XPY   y    z      vdd  vdd  sg13_lv_pmos  w=3.00u  l=0.13u  as=1.020p  ad=1.020p  ps=6.68u  pd=6.68u  $ turns the output NMOS on
XNY   y    z      vss  vss  sg13_lv_nmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

* output stage
XPW   wl   y      vdd  vdd  sg13_lv_pmos  w=4.50u  l=0.20u  as=1.530p  ad=1.530p  ps=9.68u  pd=9.68u  $ long, off between operations; wide for the drawn row wiring at ss, 1.08 V, 70 C
XNW   wl   y      vss  vss  sg13_lv_nmos  w=3.00u  l=0.13u  as=1.020p  ad=1.020p  ps=6.68u  pd=6.68u  $ fall of 32 access gates

.ends wl_driver
