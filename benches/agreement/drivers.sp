*------------------------------------------------------------------------------
* drivers.sp  control drivers, wordline drivers and timing column
*------------------------------------------------------------------------------
* Element lines pasted into the timing, read and compute decks, so that all
* three see the same drivers. Precharge ends and the wordlines start at
* 0.5 ns, as at a fast-mode count edge; the enables are held to 4.5 ns for
* the backstop.

* bench supply and sources through 100 ohm into kit buffers
VDDB     vddb   0  {vdd}
VS_pre   s_pre  0  pwl(0 0 500p 0 550p {vdd})
VS_wl    s_wl   0  pwl(0 0 500p 0 550p {vdd} 4500p {vdd} 4550p 0)
RS_pre   s_pre  g_pre  100
RS_wl    s_wl   g_wl   100
XB_pre   q_pre  g_pre  vddb  0  sg13g2_buf_1
XB_wl    q_wl   g_wl   vddb  0  sg13g2_buf_1
XB_rwl   q_rwl  g_wl   vddb  0  sg13g2_buf_1
XB_ld    q_ld   g_wl   vddb  0  sg13g2_buf_1

* macro control drivers
XDPRE  pre_n   q_pre  vdd  0  sg13g2_buf_4
XDLC   ld_cmp  q_ld   vdd  0  sg13g2_buf_1
XDSET  set     set_n  vdd  0  sg13g2_inv_8

* wordline drivers as in the decoder
* Rows 3, 9, 14 and 15 have their own select input (sel3, sel9, sel14,
* sel15), which each deck ties to hi or to ground. The parameter decks use
* rows 3 and 9, and the compute that the model is judged on rows 14 and 15.
XWG    wlg     q_wl    vdd  0  sg13g2_buf_4
XHI    hi      vdd     0       sg13g2_tiehi
XWN3   wl3_n   wlg     sel3   vdd  0  sg13g2_nand2_1
XWN9   wl9_n   wlg     sel9   vdd  0  sg13g2_nand2_1
XWN14  wl14_n  wlg     sel14  vdd  0  sg13g2_nand2_1
XWN15  wl15_n  wlg     sel15  vdd  0  sg13g2_nand2_1
XRN    rwl_n   hi      wlg    vdd  0  sg13g2_nand2_1

* local STOP lines, four rows each
XST0   stop0   stop_n  vdd  0  sg13g2_inv_2
XST1   stop1   stop_n  vdd  0  sg13g2_inv_2
XST2   stop2   stop_n  vdd  0  sg13g2_inv_2
XST3   stop3   stop_n  vdd  0  sg13g2_inv_2
XSTR   stop_r  stop_n  vdd  0  sg13g2_inv_1

XWD0   hi      stop0   wl0d   vdd  0  wl_driver
XWD1   hi      stop0   wl1d   vdd  0  wl_driver
XWD2   hi      stop0   wl2d   vdd  0  wl_driver
XWD3   wl3_n   stop0   wl3    vdd  0  wl_driver
XWD4   hi      stop1   wl4d   vdd  0  wl_driver
XWD5   hi      stop1   wl5d   vdd  0  wl_driver
XWD6   hi      stop1   wl6d   vdd  0  wl_driver
XWD7   hi      stop1   wl7d   vdd  0  wl_driver
XWD8   hi      stop2   wl8d   vdd  0  wl_driver
XWD9   wl9_n   stop2   wl9    vdd  0  wl_driver
XWD10  hi      stop2   wl10d  vdd  0  wl_driver
XWD11  hi      stop2   wl11d  vdd  0  wl_driver
XWD12  hi      stop3   wl12d  vdd  0  wl_driver
XWD13  hi      stop3   wl13d  vdd  0  wl_driver
XWD14  wl14_n  stop3   wl14   vdd  0  wl_driver
XWD15  wl15_n  stop3   wl15   vdd  0  wl_driver
XRD    rwl_n   stop_r  rwl    vdd  0  wl_driver

* timing column
XTIM   rwl  q_rwl  pre_n  tbl  stop  stop_n  set_n  vdd  0  timing
