*------------------------------------------------------------------------------
* timing.sp  timing bitline, replica paths and STOP generation
*------------------------------------------------------------------------------

.subckt timing rwl rwl_en pre_n tbl stop stop_n set_n vdd vss

* a bitline's loads
XLD0  tbl  vdd  vss  line_load

* precharge, one line's device
XPRE  tbl  pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u

* four replica paths
XRP0  tbl  rwl  vdd  vss  replica_path
XRP1  tbl  rwl  vdd  vss  replica_path
XRP2  tbl  rwl  vdd  vss  replica_path
XRP3  tbl  rwl  vdd  vss  replica_path

* detector and STOP latch
XRC   tbl  rwl_en  pre_n  bk  stop  stop_n  set_n  vdd  vss  replica_control

* backstop, started by RWL_EN so a write can never set STOP
* Four delay cells put it near twice the replica's own delay. With two it
* came only 0.1 ns after the detector at typ, too close to stay behind it.
XBD0  bd0  rwl_en  vdd  vss  sg13g2_dlygate4sd3_1
XBD1  bd1  bd0     vdd  vss  sg13g2_dlygate4sd3_1
XBD2  bd2  bd1     vdd  vss  sg13g2_dlygate4sd3_1
XBD3  bd3  bd2     vdd  vss  sg13g2_dlygate4sd3_1
XBK   bk   rwl_en  bd3  vdd  vss  sg13g2_and2_1

* RWL gate load, topped up to a data row's 32 access gates
XGL0  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL1  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL2  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL3  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL4  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL5  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL6  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL7  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL8  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL9  vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL10 vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XGL11 vss  rwl  vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

.ends timing
