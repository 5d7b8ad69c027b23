*------------------------------------------------------------------------------
* wl_driver.sp  wordline driver gated by STOP
*------------------------------------------------------------------------------
* A two-input NOR. STOP acts on the last stage alone, so a wordline falls one
* gate after STOP rises. The STOP pull-up sits at the supply so that the
* rising edge is set by the select input only.

.subckt wl_driver sel_n stop wl vdd vss

* pull-up stack
XPS   mid  stop   vdd  vdd  sg13_lv_pmos  w=4.00u  l=0.13u  as=1.360p  ad=1.360p  ps=8.68u  pd=8.68u  $ 32 access gates and wire in 100 ps
XPW   wl   sel_n  mid  vdd  sg13_lv_pmos  w=4.00u  l=0.13u  as=1.360p  ad=1.360p  ps=8.68u  pd=8.68u

* pull-downs
XNW   wl   sel_n  vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XNS   wl   stop   vss  vss  sg13_lv_nmos  w=1.60u  l=0.13u  as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u  $ fast end of the access

.ends wl_driver
