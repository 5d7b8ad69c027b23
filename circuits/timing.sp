*------------------------------------------------------------------------------
* timing.sp  timing bitline, replica paths and STOP generation
*------------------------------------------------------------------------------

.subckt timing rwl rwl_en pre_n tbl stop stop_n set_n vdd vss

* precharge, one line's device
* TBL carries no dummy junctions. With a bitline's sixteen access junctions
* and driver junctions it crossed 150 ps later, for a one-cell drop of
* 548 mV at SET at typ, above its 450 mV budget.
XPRE  tbl  pre_n  vdd  vdd  sg13_lv_pmos  w=0.40u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u

* four replica paths
* RWL carries no dummy gates. Every replica and reference access inverts as
* RWL rises, where only half of a data row's accesses do, and with twelve
* dummies RWL lagged the wordlines by 53 ps at typ.
XRP0  tbl  rwl  vdd  vss  replica_path
XRP1  tbl  rwl  vdd  vss  replica_path
XRP2  tbl  rwl  vdd  vss  replica_path
XRP3  tbl  rwl  vdd  vss  replica_path

* detector and STOP latch
XRC   tbl  rwl_en  pre_n  bk  stop  stop_n  set_n  vdd  vss  replica_control

* backstop, started by RWL_EN so a write can never set STOP
XBS   rwl_en  bk  vdd  vss  backstop

.ends timing
