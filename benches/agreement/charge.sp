agreement charge: whole-macro charge of each operation in both modes

*------------------------------------------------------------------------------
* charge.sp  charge of each operation, sequencer to columns
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/row_decoder.sp
.include @SEQUENCER@

* supplies, one for each block group and one for the bench
VDD   vdd   0  {vdd}
VDDS  vdds  0  {vdd}
VDDR  vddr  0  {vdd}
VDDT  vddt  0  {vdd}
VDDC  vddc  0  {vdd}
VDDB  vddb  0  {vdd}

* inputs: sources through 100 ohm into kit buffers
RS_clk    s_clk    g_clk    100
XB_clk    clk      g_clk    vddb  0  sg13g2_buf_4
RS_rst_n  s_rst_n  g_rst_n  100
XB_rst_n  rst_n    g_rst_n  vddb  0  sg13g2_buf_1
RS_mode   s_mode   g_mode   100
XB_mode   mode     g_mode   vddb  0  sg13g2_buf_1
RS_op1    s_op1    g_op1    100
XB_op1    op1      g_op1    vddb  0  sg13g2_buf_1
RS_op0    s_op0    g_op0    100
XB_op0    op0      g_op0    vddb  0  sg13g2_buf_1
RS_a3     s_a3     g_a3     100
XB_a3     a3       g_a3     vddb  0  sg13g2_buf_1
RS_a2     s_a2     g_a2     100
XB_a2     a2       g_a2     vddb  0  sg13g2_buf_1
RS_a1     s_a1     g_a1     100
XB_a1     a1       g_a1     vddb  0  sg13g2_buf_1
RS_a0     s_a0     g_a0     100
XB_a0     a0       g_a0     vddb  0  sg13g2_buf_1
RS_b3     s_b3     g_b3     100
XB_b3     b3       g_b3     vddb  0  sg13g2_buf_1
RS_b2     s_b2     g_b2     100
XB_b2     b2       g_b2     vddb  0  sg13g2_buf_1
RS_b1     s_b1     g_b1     100
XB_b1     b1       g_b1     vddb  0  sg13g2_buf_1
RS_b0     s_b0     g_b0     100
XB_b0     b0       g_b0     vddb  0  sg13g2_buf_1
RS_wd0    s_wd0    g_wd0    100
XB_wd0    wd0      g_wd0    vddb  0  sg13g2_buf_1
RS_wd1    s_wd1    g_wd1    100
XB_wd1    wd1      g_wd1    vddb  0  sg13g2_buf_1
RS_wd2    s_wd2    g_wd2    100
XB_wd2    wd2      g_wd2    vddb  0  sg13g2_buf_1
RS_wd3    s_wd3    g_wd3    100
XB_wd3    wd3      g_wd3    vddb  0  sg13g2_buf_1

* sequencer
XSEQ  clk rst_n mode op1 op0 seq_pre_n seq_sa_pre_n wl_en rwl_en seq_we cmp sense
+ seq_ld_cmp seq_ld_rd ready vdds 0 sequencer
XL_ready  n_ready ready  vddb  0  sg13g2_inv_1
CL_ready  ready    0      10f

* control drivers
XDPRE  pre_n     seq_pre_n     vdd  0  sg13g2_buf_4
XDWE   we        seq_we        vdd  0  sg13g2_buf_1
XDWEN  we_n      we            vdd  0  sg13g2_inv_2
XDLC   ld_cmp    seq_ld_cmp    vdd  0  sg13g2_buf_1
XDLR   ld_rd     seq_ld_rd     vdd  0  sg13g2_buf_1
XDSET  set       set_n         vdd  0  sg13g2_inv_8
XDSAP  sa_pre_n  seq_sa_pre_n  set  vdd  0  sg13g2_or2_1
CSETN  set_n     0             5.4f

* row decoder and timing column
XDEC  a3 a2 a1 a0 b3 b2 b1 b0 cmp wl_en sense stop_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddr 0 row_decoder
XTIM  rwl rwl_en pre_n tbl stop stop_n set_n vddt 0 timing

* sixteen drawn columns; column c holds the pair and data of column c % 4
XCOL0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl0 blb0 ref_and0 ref_nor0 pre_n sa_pre_n set we we_n wd0 ld_cmp ld_rd
+ and0 nor0 rd0 vddc 0 column
XCOL1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl1 blb1 ref_and1 ref_nor1 pre_n sa_pre_n set we we_n wd1 ld_cmp ld_rd
+ and1 nor1 rd1 vddc 0 column
XCOL2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl2 blb2 ref_and2 ref_nor2 pre_n sa_pre_n set we we_n wd2 ld_cmp ld_rd
+ and2 nor2 rd2 vddc 0 column
XCOL3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl3 blb3 ref_and3 ref_nor3 pre_n sa_pre_n set we we_n wd3 ld_cmp ld_rd
+ and3 nor3 rd3 vddc 0 column
XCOL4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl4 blb4 ref_and4 ref_nor4 pre_n sa_pre_n set we we_n wd0 ld_cmp ld_rd
+ and4 nor4 rd4 vddc 0 column
XCOL5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl5 blb5 ref_and5 ref_nor5 pre_n sa_pre_n set we we_n wd1 ld_cmp ld_rd
+ and5 nor5 rd5 vddc 0 column
XCOL6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl6 blb6 ref_and6 ref_nor6 pre_n sa_pre_n set we we_n wd2 ld_cmp ld_rd
+ and6 nor6 rd6 vddc 0 column
XCOL7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl7 blb7 ref_and7 ref_nor7 pre_n sa_pre_n set we we_n wd3 ld_cmp ld_rd
+ and7 nor7 rd7 vddc 0 column
XCOL8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl8 blb8 ref_and8 ref_nor8 pre_n sa_pre_n set we we_n wd0 ld_cmp ld_rd
+ and8 nor8 rd8 vddc 0 column
XCOL9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl9 blb9 ref_and9 ref_nor9 pre_n sa_pre_n set we we_n wd1 ld_cmp ld_rd
+ and9 nor9 rd9 vddc 0 column
XCOL10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl10 blb10 ref_and10 ref_nor10 pre_n sa_pre_n set we we_n wd2 ld_cmp ld_rd
+ and10 nor10 rd10 vddc 0 column
XCOL11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl11 blb11 ref_and11 ref_nor11 pre_n sa_pre_n set we we_n wd3 ld_cmp ld_rd
+ and11 nor11 rd11 vddc 0 column
XCOL12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl12 blb12 ref_and12 ref_nor12 pre_n sa_pre_n set we we_n wd0 ld_cmp ld_rd
+ and12 nor12 rd12 vddc 0 column
XCOL13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl13 blb13 ref_and13 ref_nor13 pre_n sa_pre_n set we we_n wd1 ld_cmp ld_rd
+ and13 nor13 rd13 vddc 0 column
XCOL14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl14 blb14 ref_and14 ref_nor14 pre_n sa_pre_n set we we_n wd2 ld_cmp ld_rd
+ and14 nor14 rd14 vddc 0 column
XCOL15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl15 blb15 ref_and15 ref_nor15 pre_n sa_pre_n set we we_n wd3 ld_cmp ld_rd
+ and15 nor15 rd15 vddc 0 column

* output loads: a kit inverter and 10 fF of wire each
XL_and0   n_and0   and0   vddb  0  sg13g2_inv_1
CL_and0   and0   0      10f
XL_nor0   n_nor0   nor0   vddb  0  sg13g2_inv_1
CL_nor0   nor0   0      10f
XL_rd0   n_rd0   rd0   vddb  0  sg13g2_inv_1
CL_rd0   rd0   0      10f
XL_and1   n_and1   and1   vddb  0  sg13g2_inv_1
CL_and1   and1   0      10f
XL_nor1   n_nor1   nor1   vddb  0  sg13g2_inv_1
CL_nor1   nor1   0      10f
XL_rd1   n_rd1   rd1   vddb  0  sg13g2_inv_1
CL_rd1   rd1   0      10f
XL_and2   n_and2   and2   vddb  0  sg13g2_inv_1
CL_and2   and2   0      10f
XL_nor2   n_nor2   nor2   vddb  0  sg13g2_inv_1
CL_nor2   nor2   0      10f
XL_rd2   n_rd2   rd2   vddb  0  sg13g2_inv_1
CL_rd2   rd2   0      10f
XL_and3   n_and3   and3   vddb  0  sg13g2_inv_1
CL_and3   and3   0      10f
XL_nor3   n_nor3   nor3   vddb  0  sg13g2_inv_1
CL_nor3   nor3   0      10f
XL_rd3   n_rd3   rd3   vddb  0  sg13g2_inv_1
CL_rd3   rd3   0      10f
XL_and4   n_and4   and4   vddb  0  sg13g2_inv_1
CL_and4   and4   0      10f
XL_nor4   n_nor4   nor4   vddb  0  sg13g2_inv_1
CL_nor4   nor4   0      10f
XL_rd4   n_rd4   rd4   vddb  0  sg13g2_inv_1
CL_rd4   rd4   0      10f
XL_and5   n_and5   and5   vddb  0  sg13g2_inv_1
CL_and5   and5   0      10f
XL_nor5   n_nor5   nor5   vddb  0  sg13g2_inv_1
CL_nor5   nor5   0      10f
XL_rd5   n_rd5   rd5   vddb  0  sg13g2_inv_1
CL_rd5   rd5   0      10f
XL_and6   n_and6   and6   vddb  0  sg13g2_inv_1
CL_and6   and6   0      10f
XL_nor6   n_nor6   nor6   vddb  0  sg13g2_inv_1
CL_nor6   nor6   0      10f
XL_rd6   n_rd6   rd6   vddb  0  sg13g2_inv_1
CL_rd6   rd6   0      10f
XL_and7   n_and7   and7   vddb  0  sg13g2_inv_1
CL_and7   and7   0      10f
XL_nor7   n_nor7   nor7   vddb  0  sg13g2_inv_1
CL_nor7   nor7   0      10f
XL_rd7   n_rd7   rd7   vddb  0  sg13g2_inv_1
CL_rd7   rd7   0      10f
XL_and8   n_and8   and8   vddb  0  sg13g2_inv_1
CL_and8   and8   0      10f
XL_nor8   n_nor8   nor8   vddb  0  sg13g2_inv_1
CL_nor8   nor8   0      10f
XL_rd8   n_rd8   rd8   vddb  0  sg13g2_inv_1
CL_rd8   rd8   0      10f
XL_and9   n_and9   and9   vddb  0  sg13g2_inv_1
CL_and9   and9   0      10f
XL_nor9   n_nor9   nor9   vddb  0  sg13g2_inv_1
CL_nor9   nor9   0      10f
XL_rd9   n_rd9   rd9   vddb  0  sg13g2_inv_1
CL_rd9   rd9   0      10f
XL_and10  n_and10  and10  vddb  0  sg13g2_inv_1
CL_and10  and10  0      10f
XL_nor10  n_nor10  nor10  vddb  0  sg13g2_inv_1
CL_nor10  nor10  0      10f
XL_rd10  n_rd10  rd10  vddb  0  sg13g2_inv_1
CL_rd10  rd10  0      10f
XL_and11  n_and11  and11  vddb  0  sg13g2_inv_1
CL_and11  and11  0      10f
XL_nor11  n_nor11  nor11  vddb  0  sg13g2_inv_1
CL_nor11  nor11  0      10f
XL_rd11  n_rd11  rd11  vddb  0  sg13g2_inv_1
CL_rd11  rd11  0      10f
XL_and12  n_and12  and12  vddb  0  sg13g2_inv_1
CL_and12  and12  0      10f
XL_nor12  n_nor12  nor12  vddb  0  sg13g2_inv_1
CL_nor12  nor12  0      10f
XL_rd12  n_rd12  rd12  vddb  0  sg13g2_inv_1
CL_rd12  rd12  0      10f
XL_and13  n_and13  and13  vddb  0  sg13g2_inv_1
CL_and13  and13  0      10f
XL_nor13  n_nor13  nor13  vddb  0  sg13g2_inv_1
CL_nor13  nor13  0      10f
XL_rd13  n_rd13  rd13  vddb  0  sg13g2_inv_1
CL_rd13  rd13  0      10f
XL_and14  n_and14  and14  vddb  0  sg13g2_inv_1
CL_and14  and14  0      10f
XL_nor14  n_nor14  nor14  vddb  0  sg13g2_inv_1
CL_nor14  nor14  0      10f
XL_rd14  n_rd14  rd14  vddb  0  sg13g2_inv_1
CL_rd14  rd14  0      10f
XL_and15  n_and15  and15  vddb  0  sg13g2_inv_1
CL_and15  and15  0      10f
XL_nor15  n_nor15  nor15  vddb  0  sg13g2_inv_1
CL_nor15  nor15  0      10f
XL_rd15  n_rd15  rd15  vddb  0  sg13g2_inv_1
CL_rd15  rd15  0      10f

* stimulus: fast slots of 20 ns from 25 ns, low-power slots of 1 us from 250 ns
VS_clk    s_clk    0  pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0 20n 0 20.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 27.5n {vdd} 27.55n 0 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 37.5n {vdd} 37.55n 0 40n 0 40.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 47.5n {vdd} 47.55n 0 50n 0 50.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 57.5n {vdd} 57.55n 0 60n 0 60.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 67.5n {vdd} 67.55n 0 70n 0 70.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 77.5n {vdd} 77.55n 0 80n 0 80.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 87.5n {vdd} 87.55n 0 90n 0 90.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 97.5n {vdd} 97.55n 0 250n 0 250.05n {vdd} 375n {vdd} 375.05n 0 500n 0 500.05n {vdd} 625n {vdd} 625.05n 0 750n 0 750.05n {vdd} 875n {vdd} 875.05n 0 1000n 0 1000.05n {vdd} 1125n {vdd} 1125.05n 0 1250n 0 1250.05n {vdd} 1375n {vdd} 1375.05n 0 1500n 0 1500.05n {vdd} 1625n {vdd} 1625.05n 0 1750n 0 1750.05n {vdd} 1875n {vdd} 1875.05n 0 2000n 0 2000.05n {vdd} 2125n {vdd} 2125.05n 0 2250n 0 2250.05n {vdd} 2375n {vdd} 2375.05n 0 2500n 0 2500.05n {vdd} 2625n {vdd} 2625.05n 0 2750n 0 2750.05n {vdd} 2875n {vdd} 2875.05n 0 3000n 0 3000.05n {vdd} 3125n {vdd} 3125.05n 0 3250n 0 3250.05n {vdd} 3375n {vdd} 3375.05n 0)
VS_rst_n  s_rst_n  0  pwl(0 0 12.5n 0 12.55n {vdd})
VS_mode   s_mode   0  pwl(0 {vdd} 110n {vdd} 110.05n 0)
VS_op1    s_op1    0  pwl(0 0 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 125n 0 125.05n {vdd} 375n {vdd} 375.05n 0 2125n 0 2125.05n {vdd} 2375n {vdd} 2375.05n 0 3125n 0 3125.05n {vdd} 3375n {vdd} 3375.05n 0)
VS_op0    s_op0    0  pwl(0 0 42.5n 0 42.55n {vdd} 47.5n {vdd} 47.55n 0 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 1125n 0 1125.05n {vdd} 1375n {vdd} 1375.05n 0 2125n 0 2125.05n {vdd} 2375n {vdd} 2375.05n 0 3125n 0 3125.05n {vdd} 3375n {vdd} 3375.05n 0)
VS_a3     s_a3     0  pwl(0 0 26n 0 26.05n {vdd} 46n {vdd} 46.05n 0 66n 0 66.05n {vdd} 86n {vdd} 86.05n 0 251n 0 251.05n {vdd} 3251n {vdd} 3251.05n 0)
VS_a2     s_a2     0  pwl(0 0 26n 0 26.05n {vdd} 46n {vdd} 46.05n 0 66n 0 66.05n {vdd} 86n {vdd} 86.05n 0 251n 0 251.05n {vdd} 3251n {vdd} 3251.05n 0)
VS_a1     s_a1     0  pwl(0 0 26n 0 26.05n {vdd} 1251n {vdd} 1251.05n 0 2251n 0 2251.05n {vdd})
VS_a0     s_a0     0  pwl(0 0 26n 0 26.05n {vdd} 66n {vdd} 66.05n 0 86n 0 86.05n {vdd} 1251n {vdd} 1251.05n 0 3251n 0 3251.05n {vdd})
VS_b3     s_b3     0  pwl(0 0 46n 0 46.05n {vdd} 251n {vdd} 251.05n 0 1251n 0 1251.05n {vdd})
VS_b2     s_b2     0  pwl(0 0 66n 0 66.05n {vdd} 86n {vdd} 86.05n 0 2251n 0 2251.05n {vdd} 3251n {vdd} 3251.05n 0)
VS_b1     s_b1     0  pwl(0 0 66n 0 66.05n {vdd} 86n {vdd} 86.05n 0 2251n 0 2251.05n {vdd} 3251n {vdd} 3251.05n 0)
VS_b0     s_b0     0  pwl(0 0 46n 0 46.05n {vdd} 251n {vdd} 251.05n 0 1251n 0 1251.05n {vdd})
VS_wd0    s_wd0    0  pwl(0 0 251n 0 251.05n {vdd})
VS_wd1    s_wd1    0  pwl(0 0 26n 0 26.05n {vdd} 251n {vdd} 251.05n 0)
VS_wd2    s_wd2    0  pwl(0 0 26n 0 26.05n {vdd})
VS_wd3    s_wd3    0  pwl(0 0 1n 0)

* array, lines and latches preloaded; columns 4 to 15 repeat columns 0 to 3
.ic v(xcol0.xc0_q)=0 v(xcol0.xc0_qb)={vdd} v(xcol0.xc1_q)=0 v(xcol0.xc1_qb)={vdd} v(xcol0.xc2_q)=0 v(xcol0.xc2_qb)={vdd} v(xcol0.xc3_q)={vdd} v(xcol0.xc3_qb)=0
.ic v(xcol0.xc4_q)=0 v(xcol0.xc4_qb)={vdd} v(xcol0.xc5_q)=0 v(xcol0.xc5_qb)={vdd} v(xcol0.xc6_q)=0 v(xcol0.xc6_qb)={vdd} v(xcol0.xc7_q)=0 v(xcol0.xc7_qb)={vdd}
.ic v(xcol0.xc8_q)=0 v(xcol0.xc8_qb)={vdd} v(xcol0.xc9_q)=0 v(xcol0.xc9_qb)={vdd} v(xcol0.xc10_q)=0 v(xcol0.xc10_qb)={vdd} v(xcol0.xc11_q)=0 v(xcol0.xc11_qb)={vdd}
.ic v(xcol0.xc12_q)={vdd} v(xcol0.xc12_qb)=0 v(xcol0.xc13_q)=0 v(xcol0.xc13_qb)={vdd} v(xcol0.xc14_q)={vdd} v(xcol0.xc14_qb)=0 v(xcol0.xc15_q)={vdd} v(xcol0.xc15_qb)=0
.ic v(bl0)={vdd} v(blb0)={vdd} v(ref_and0)={vdd} v(ref_nor0)={vdd}
.ic v(and0)=0 v(xcol0.xqa_qb)={vdd} v(nor0)=0 v(xcol0.xqn_qb)={vdd} v(rd0)=0 v(xcol0.xqr_qb)={vdd}
.ic v(xcol0.and_one_n)={vdd} v(xcol0.and_zero_n)={vdd} v(xcol0.nor_one_n)={vdd} v(xcol0.nor_zero_n)={vdd}
.ic v(xcol1.xc0_q)=0 v(xcol1.xc0_qb)={vdd} v(xcol1.xc1_q)=0 v(xcol1.xc1_qb)={vdd} v(xcol1.xc2_q)=0 v(xcol1.xc2_qb)={vdd} v(xcol1.xc3_q)=0 v(xcol1.xc3_qb)={vdd}
.ic v(xcol1.xc4_q)=0 v(xcol1.xc4_qb)={vdd} v(xcol1.xc5_q)=0 v(xcol1.xc5_qb)={vdd} v(xcol1.xc6_q)=0 v(xcol1.xc6_qb)={vdd} v(xcol1.xc7_q)=0 v(xcol1.xc7_qb)={vdd}
.ic v(xcol1.xc8_q)=0 v(xcol1.xc8_qb)={vdd} v(xcol1.xc9_q)={vdd} v(xcol1.xc9_qb)=0 v(xcol1.xc10_q)=0 v(xcol1.xc10_qb)={vdd} v(xcol1.xc11_q)=0 v(xcol1.xc11_qb)={vdd}
.ic v(xcol1.xc12_q)={vdd} v(xcol1.xc12_qb)=0 v(xcol1.xc13_q)=0 v(xcol1.xc13_qb)={vdd} v(xcol1.xc14_q)={vdd} v(xcol1.xc14_qb)=0 v(xcol1.xc15_q)=0 v(xcol1.xc15_qb)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd} v(ref_and1)={vdd} v(ref_nor1)={vdd}
.ic v(and1)=0 v(xcol1.xqa_qb)={vdd} v(nor1)=0 v(xcol1.xqn_qb)={vdd} v(rd1)=0 v(xcol1.xqr_qb)={vdd}
.ic v(xcol1.and_one_n)={vdd} v(xcol1.and_zero_n)={vdd} v(xcol1.nor_one_n)={vdd} v(xcol1.nor_zero_n)={vdd}
.ic v(xcol2.xc0_q)=0 v(xcol2.xc0_qb)={vdd} v(xcol2.xc1_q)=0 v(xcol2.xc1_qb)={vdd} v(xcol2.xc2_q)=0 v(xcol2.xc2_qb)={vdd} v(xcol2.xc3_q)={vdd} v(xcol2.xc3_qb)=0
.ic v(xcol2.xc4_q)=0 v(xcol2.xc4_qb)={vdd} v(xcol2.xc5_q)=0 v(xcol2.xc5_qb)={vdd} v(xcol2.xc6_q)=0 v(xcol2.xc6_qb)={vdd} v(xcol2.xc7_q)=0 v(xcol2.xc7_qb)={vdd}
.ic v(xcol2.xc8_q)=0 v(xcol2.xc8_qb)={vdd} v(xcol2.xc9_q)=0 v(xcol2.xc9_qb)={vdd} v(xcol2.xc10_q)=0 v(xcol2.xc10_qb)={vdd} v(xcol2.xc11_q)=0 v(xcol2.xc11_qb)={vdd}
.ic v(xcol2.xc12_q)=0 v(xcol2.xc12_qb)={vdd} v(xcol2.xc13_q)=0 v(xcol2.xc13_qb)={vdd} v(xcol2.xc14_q)=0 v(xcol2.xc14_qb)={vdd} v(xcol2.xc15_q)={vdd} v(xcol2.xc15_qb)=0
.ic v(bl2)={vdd} v(blb2)={vdd} v(ref_and2)={vdd} v(ref_nor2)={vdd}
.ic v(and2)=0 v(xcol2.xqa_qb)={vdd} v(nor2)=0 v(xcol2.xqn_qb)={vdd} v(rd2)=0 v(xcol2.xqr_qb)={vdd}
.ic v(xcol2.and_one_n)={vdd} v(xcol2.and_zero_n)={vdd} v(xcol2.nor_one_n)={vdd} v(xcol2.nor_zero_n)={vdd}
.ic v(xcol3.xc0_q)=0 v(xcol3.xc0_qb)={vdd} v(xcol3.xc1_q)=0 v(xcol3.xc1_qb)={vdd} v(xcol3.xc2_q)=0 v(xcol3.xc2_qb)={vdd} v(xcol3.xc3_q)=0 v(xcol3.xc3_qb)={vdd}
.ic v(xcol3.xc4_q)=0 v(xcol3.xc4_qb)={vdd} v(xcol3.xc5_q)=0 v(xcol3.xc5_qb)={vdd} v(xcol3.xc6_q)=0 v(xcol3.xc6_qb)={vdd} v(xcol3.xc7_q)=0 v(xcol3.xc7_qb)={vdd}
.ic v(xcol3.xc8_q)=0 v(xcol3.xc8_qb)={vdd} v(xcol3.xc9_q)={vdd} v(xcol3.xc9_qb)=0 v(xcol3.xc10_q)=0 v(xcol3.xc10_qb)={vdd} v(xcol3.xc11_q)=0 v(xcol3.xc11_qb)={vdd}
.ic v(xcol3.xc12_q)=0 v(xcol3.xc12_qb)={vdd} v(xcol3.xc13_q)=0 v(xcol3.xc13_qb)={vdd} v(xcol3.xc14_q)=0 v(xcol3.xc14_qb)={vdd} v(xcol3.xc15_q)=0 v(xcol3.xc15_qb)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd} v(ref_and3)={vdd} v(ref_nor3)={vdd}
.ic v(and3)=0 v(xcol3.xqa_qb)={vdd} v(nor3)=0 v(xcol3.xqn_qb)={vdd} v(rd3)=0 v(xcol3.xqr_qb)={vdd}
.ic v(xcol3.and_one_n)={vdd} v(xcol3.and_zero_n)={vdd} v(xcol3.nor_one_n)={vdd} v(xcol3.nor_zero_n)={vdd}
.ic v(xcol4.xc0_q)=0 v(xcol4.xc0_qb)={vdd} v(xcol4.xc1_q)=0 v(xcol4.xc1_qb)={vdd} v(xcol4.xc2_q)=0 v(xcol4.xc2_qb)={vdd} v(xcol4.xc3_q)={vdd} v(xcol4.xc3_qb)=0
.ic v(xcol4.xc4_q)=0 v(xcol4.xc4_qb)={vdd} v(xcol4.xc5_q)=0 v(xcol4.xc5_qb)={vdd} v(xcol4.xc6_q)=0 v(xcol4.xc6_qb)={vdd} v(xcol4.xc7_q)=0 v(xcol4.xc7_qb)={vdd}
.ic v(xcol4.xc8_q)=0 v(xcol4.xc8_qb)={vdd} v(xcol4.xc9_q)=0 v(xcol4.xc9_qb)={vdd} v(xcol4.xc10_q)=0 v(xcol4.xc10_qb)={vdd} v(xcol4.xc11_q)=0 v(xcol4.xc11_qb)={vdd}
.ic v(xcol4.xc12_q)={vdd} v(xcol4.xc12_qb)=0 v(xcol4.xc13_q)=0 v(xcol4.xc13_qb)={vdd} v(xcol4.xc14_q)={vdd} v(xcol4.xc14_qb)=0 v(xcol4.xc15_q)={vdd} v(xcol4.xc15_qb)=0
.ic v(bl4)={vdd} v(blb4)={vdd} v(ref_and4)={vdd} v(ref_nor4)={vdd}
.ic v(and4)=0 v(xcol4.xqa_qb)={vdd} v(nor4)=0 v(xcol4.xqn_qb)={vdd} v(rd4)=0 v(xcol4.xqr_qb)={vdd}
.ic v(xcol4.and_one_n)={vdd} v(xcol4.and_zero_n)={vdd} v(xcol4.nor_one_n)={vdd} v(xcol4.nor_zero_n)={vdd}
.ic v(xcol5.xc0_q)=0 v(xcol5.xc0_qb)={vdd} v(xcol5.xc1_q)=0 v(xcol5.xc1_qb)={vdd} v(xcol5.xc2_q)=0 v(xcol5.xc2_qb)={vdd} v(xcol5.xc3_q)=0 v(xcol5.xc3_qb)={vdd}
.ic v(xcol5.xc4_q)=0 v(xcol5.xc4_qb)={vdd} v(xcol5.xc5_q)=0 v(xcol5.xc5_qb)={vdd} v(xcol5.xc6_q)=0 v(xcol5.xc6_qb)={vdd} v(xcol5.xc7_q)=0 v(xcol5.xc7_qb)={vdd}
.ic v(xcol5.xc8_q)=0 v(xcol5.xc8_qb)={vdd} v(xcol5.xc9_q)={vdd} v(xcol5.xc9_qb)=0 v(xcol5.xc10_q)=0 v(xcol5.xc10_qb)={vdd} v(xcol5.xc11_q)=0 v(xcol5.xc11_qb)={vdd}
.ic v(xcol5.xc12_q)={vdd} v(xcol5.xc12_qb)=0 v(xcol5.xc13_q)=0 v(xcol5.xc13_qb)={vdd} v(xcol5.xc14_q)={vdd} v(xcol5.xc14_qb)=0 v(xcol5.xc15_q)=0 v(xcol5.xc15_qb)={vdd}
.ic v(bl5)={vdd} v(blb5)={vdd} v(ref_and5)={vdd} v(ref_nor5)={vdd}
.ic v(and5)=0 v(xcol5.xqa_qb)={vdd} v(nor5)=0 v(xcol5.xqn_qb)={vdd} v(rd5)=0 v(xcol5.xqr_qb)={vdd}
.ic v(xcol5.and_one_n)={vdd} v(xcol5.and_zero_n)={vdd} v(xcol5.nor_one_n)={vdd} v(xcol5.nor_zero_n)={vdd}
.ic v(xcol6.xc0_q)=0 v(xcol6.xc0_qb)={vdd} v(xcol6.xc1_q)=0 v(xcol6.xc1_qb)={vdd} v(xcol6.xc2_q)=0 v(xcol6.xc2_qb)={vdd} v(xcol6.xc3_q)={vdd} v(xcol6.xc3_qb)=0
.ic v(xcol6.xc4_q)=0 v(xcol6.xc4_qb)={vdd} v(xcol6.xc5_q)=0 v(xcol6.xc5_qb)={vdd} v(xcol6.xc6_q)=0 v(xcol6.xc6_qb)={vdd} v(xcol6.xc7_q)=0 v(xcol6.xc7_qb)={vdd}
.ic v(xcol6.xc8_q)=0 v(xcol6.xc8_qb)={vdd} v(xcol6.xc9_q)=0 v(xcol6.xc9_qb)={vdd} v(xcol6.xc10_q)=0 v(xcol6.xc10_qb)={vdd} v(xcol6.xc11_q)=0 v(xcol6.xc11_qb)={vdd}
.ic v(xcol6.xc12_q)=0 v(xcol6.xc12_qb)={vdd} v(xcol6.xc13_q)=0 v(xcol6.xc13_qb)={vdd} v(xcol6.xc14_q)=0 v(xcol6.xc14_qb)={vdd} v(xcol6.xc15_q)={vdd} v(xcol6.xc15_qb)=0
.ic v(bl6)={vdd} v(blb6)={vdd} v(ref_and6)={vdd} v(ref_nor6)={vdd}
.ic v(and6)=0 v(xcol6.xqa_qb)={vdd} v(nor6)=0 v(xcol6.xqn_qb)={vdd} v(rd6)=0 v(xcol6.xqr_qb)={vdd}
.ic v(xcol6.and_one_n)={vdd} v(xcol6.and_zero_n)={vdd} v(xcol6.nor_one_n)={vdd} v(xcol6.nor_zero_n)={vdd}
.ic v(xcol7.xc0_q)=0 v(xcol7.xc0_qb)={vdd} v(xcol7.xc1_q)=0 v(xcol7.xc1_qb)={vdd} v(xcol7.xc2_q)=0 v(xcol7.xc2_qb)={vdd} v(xcol7.xc3_q)=0 v(xcol7.xc3_qb)={vdd}
.ic v(xcol7.xc4_q)=0 v(xcol7.xc4_qb)={vdd} v(xcol7.xc5_q)=0 v(xcol7.xc5_qb)={vdd} v(xcol7.xc6_q)=0 v(xcol7.xc6_qb)={vdd} v(xcol7.xc7_q)=0 v(xcol7.xc7_qb)={vdd}
.ic v(xcol7.xc8_q)=0 v(xcol7.xc8_qb)={vdd} v(xcol7.xc9_q)={vdd} v(xcol7.xc9_qb)=0 v(xcol7.xc10_q)=0 v(xcol7.xc10_qb)={vdd} v(xcol7.xc11_q)=0 v(xcol7.xc11_qb)={vdd}
.ic v(xcol7.xc12_q)=0 v(xcol7.xc12_qb)={vdd} v(xcol7.xc13_q)=0 v(xcol7.xc13_qb)={vdd} v(xcol7.xc14_q)=0 v(xcol7.xc14_qb)={vdd} v(xcol7.xc15_q)=0 v(xcol7.xc15_qb)={vdd}
.ic v(bl7)={vdd} v(blb7)={vdd} v(ref_and7)={vdd} v(ref_nor7)={vdd}
.ic v(and7)=0 v(xcol7.xqa_qb)={vdd} v(nor7)=0 v(xcol7.xqn_qb)={vdd} v(rd7)=0 v(xcol7.xqr_qb)={vdd}
.ic v(xcol7.and_one_n)={vdd} v(xcol7.and_zero_n)={vdd} v(xcol7.nor_one_n)={vdd} v(xcol7.nor_zero_n)={vdd}
.ic v(xcol8.xc0_q)=0 v(xcol8.xc0_qb)={vdd} v(xcol8.xc1_q)=0 v(xcol8.xc1_qb)={vdd} v(xcol8.xc2_q)=0 v(xcol8.xc2_qb)={vdd} v(xcol8.xc3_q)={vdd} v(xcol8.xc3_qb)=0
.ic v(xcol8.xc4_q)=0 v(xcol8.xc4_qb)={vdd} v(xcol8.xc5_q)=0 v(xcol8.xc5_qb)={vdd} v(xcol8.xc6_q)=0 v(xcol8.xc6_qb)={vdd} v(xcol8.xc7_q)=0 v(xcol8.xc7_qb)={vdd}
.ic v(xcol8.xc8_q)=0 v(xcol8.xc8_qb)={vdd} v(xcol8.xc9_q)=0 v(xcol8.xc9_qb)={vdd} v(xcol8.xc10_q)=0 v(xcol8.xc10_qb)={vdd} v(xcol8.xc11_q)=0 v(xcol8.xc11_qb)={vdd}
.ic v(xcol8.xc12_q)={vdd} v(xcol8.xc12_qb)=0 v(xcol8.xc13_q)=0 v(xcol8.xc13_qb)={vdd} v(xcol8.xc14_q)={vdd} v(xcol8.xc14_qb)=0 v(xcol8.xc15_q)={vdd} v(xcol8.xc15_qb)=0
.ic v(bl8)={vdd} v(blb8)={vdd} v(ref_and8)={vdd} v(ref_nor8)={vdd}
.ic v(and8)=0 v(xcol8.xqa_qb)={vdd} v(nor8)=0 v(xcol8.xqn_qb)={vdd} v(rd8)=0 v(xcol8.xqr_qb)={vdd}
.ic v(xcol8.and_one_n)={vdd} v(xcol8.and_zero_n)={vdd} v(xcol8.nor_one_n)={vdd} v(xcol8.nor_zero_n)={vdd}
.ic v(xcol9.xc0_q)=0 v(xcol9.xc0_qb)={vdd} v(xcol9.xc1_q)=0 v(xcol9.xc1_qb)={vdd} v(xcol9.xc2_q)=0 v(xcol9.xc2_qb)={vdd} v(xcol9.xc3_q)=0 v(xcol9.xc3_qb)={vdd}
.ic v(xcol9.xc4_q)=0 v(xcol9.xc4_qb)={vdd} v(xcol9.xc5_q)=0 v(xcol9.xc5_qb)={vdd} v(xcol9.xc6_q)=0 v(xcol9.xc6_qb)={vdd} v(xcol9.xc7_q)=0 v(xcol9.xc7_qb)={vdd}
.ic v(xcol9.xc8_q)=0 v(xcol9.xc8_qb)={vdd} v(xcol9.xc9_q)={vdd} v(xcol9.xc9_qb)=0 v(xcol9.xc10_q)=0 v(xcol9.xc10_qb)={vdd} v(xcol9.xc11_q)=0 v(xcol9.xc11_qb)={vdd}
.ic v(xcol9.xc12_q)={vdd} v(xcol9.xc12_qb)=0 v(xcol9.xc13_q)=0 v(xcol9.xc13_qb)={vdd} v(xcol9.xc14_q)={vdd} v(xcol9.xc14_qb)=0 v(xcol9.xc15_q)=0 v(xcol9.xc15_qb)={vdd}
.ic v(bl9)={vdd} v(blb9)={vdd} v(ref_and9)={vdd} v(ref_nor9)={vdd}
.ic v(and9)=0 v(xcol9.xqa_qb)={vdd} v(nor9)=0 v(xcol9.xqn_qb)={vdd} v(rd9)=0 v(xcol9.xqr_qb)={vdd}
.ic v(xcol9.and_one_n)={vdd} v(xcol9.and_zero_n)={vdd} v(xcol9.nor_one_n)={vdd} v(xcol9.nor_zero_n)={vdd}
.ic v(xcol10.xc0_q)=0 v(xcol10.xc0_qb)={vdd} v(xcol10.xc1_q)=0 v(xcol10.xc1_qb)={vdd} v(xcol10.xc2_q)=0 v(xcol10.xc2_qb)={vdd} v(xcol10.xc3_q)={vdd} v(xcol10.xc3_qb)=0
.ic v(xcol10.xc4_q)=0 v(xcol10.xc4_qb)={vdd} v(xcol10.xc5_q)=0 v(xcol10.xc5_qb)={vdd} v(xcol10.xc6_q)=0 v(xcol10.xc6_qb)={vdd} v(xcol10.xc7_q)=0 v(xcol10.xc7_qb)={vdd}
.ic v(xcol10.xc8_q)=0 v(xcol10.xc8_qb)={vdd} v(xcol10.xc9_q)=0 v(xcol10.xc9_qb)={vdd} v(xcol10.xc10_q)=0 v(xcol10.xc10_qb)={vdd} v(xcol10.xc11_q)=0 v(xcol10.xc11_qb)={vdd}
.ic v(xcol10.xc12_q)=0 v(xcol10.xc12_qb)={vdd} v(xcol10.xc13_q)=0 v(xcol10.xc13_qb)={vdd} v(xcol10.xc14_q)=0 v(xcol10.xc14_qb)={vdd} v(xcol10.xc15_q)={vdd} v(xcol10.xc15_qb)=0
.ic v(bl10)={vdd} v(blb10)={vdd} v(ref_and10)={vdd} v(ref_nor10)={vdd}
.ic v(and10)=0 v(xcol10.xqa_qb)={vdd} v(nor10)=0 v(xcol10.xqn_qb)={vdd} v(rd10)=0 v(xcol10.xqr_qb)={vdd}
.ic v(xcol10.and_one_n)={vdd} v(xcol10.and_zero_n)={vdd} v(xcol10.nor_one_n)={vdd} v(xcol10.nor_zero_n)={vdd}
.ic v(xcol11.xc0_q)=0 v(xcol11.xc0_qb)={vdd} v(xcol11.xc1_q)=0 v(xcol11.xc1_qb)={vdd} v(xcol11.xc2_q)=0 v(xcol11.xc2_qb)={vdd} v(xcol11.xc3_q)=0 v(xcol11.xc3_qb)={vdd}
.ic v(xcol11.xc4_q)=0 v(xcol11.xc4_qb)={vdd} v(xcol11.xc5_q)=0 v(xcol11.xc5_qb)={vdd} v(xcol11.xc6_q)=0 v(xcol11.xc6_qb)={vdd} v(xcol11.xc7_q)=0 v(xcol11.xc7_qb)={vdd}
.ic v(xcol11.xc8_q)=0 v(xcol11.xc8_qb)={vdd} v(xcol11.xc9_q)={vdd} v(xcol11.xc9_qb)=0 v(xcol11.xc10_q)=0 v(xcol11.xc10_qb)={vdd} v(xcol11.xc11_q)=0 v(xcol11.xc11_qb)={vdd}
.ic v(xcol11.xc12_q)=0 v(xcol11.xc12_qb)={vdd} v(xcol11.xc13_q)=0 v(xcol11.xc13_qb)={vdd} v(xcol11.xc14_q)=0 v(xcol11.xc14_qb)={vdd} v(xcol11.xc15_q)=0 v(xcol11.xc15_qb)={vdd}
.ic v(bl11)={vdd} v(blb11)={vdd} v(ref_and11)={vdd} v(ref_nor11)={vdd}
.ic v(and11)=0 v(xcol11.xqa_qb)={vdd} v(nor11)=0 v(xcol11.xqn_qb)={vdd} v(rd11)=0 v(xcol11.xqr_qb)={vdd}
.ic v(xcol11.and_one_n)={vdd} v(xcol11.and_zero_n)={vdd} v(xcol11.nor_one_n)={vdd} v(xcol11.nor_zero_n)={vdd}
.ic v(xcol12.xc0_q)=0 v(xcol12.xc0_qb)={vdd} v(xcol12.xc1_q)=0 v(xcol12.xc1_qb)={vdd} v(xcol12.xc2_q)=0 v(xcol12.xc2_qb)={vdd} v(xcol12.xc3_q)={vdd} v(xcol12.xc3_qb)=0
.ic v(xcol12.xc4_q)=0 v(xcol12.xc4_qb)={vdd} v(xcol12.xc5_q)=0 v(xcol12.xc5_qb)={vdd} v(xcol12.xc6_q)=0 v(xcol12.xc6_qb)={vdd} v(xcol12.xc7_q)=0 v(xcol12.xc7_qb)={vdd}
.ic v(xcol12.xc8_q)=0 v(xcol12.xc8_qb)={vdd} v(xcol12.xc9_q)=0 v(xcol12.xc9_qb)={vdd} v(xcol12.xc10_q)=0 v(xcol12.xc10_qb)={vdd} v(xcol12.xc11_q)=0 v(xcol12.xc11_qb)={vdd}
.ic v(xcol12.xc12_q)={vdd} v(xcol12.xc12_qb)=0 v(xcol12.xc13_q)=0 v(xcol12.xc13_qb)={vdd} v(xcol12.xc14_q)={vdd} v(xcol12.xc14_qb)=0 v(xcol12.xc15_q)={vdd} v(xcol12.xc15_qb)=0
.ic v(bl12)={vdd} v(blb12)={vdd} v(ref_and12)={vdd} v(ref_nor12)={vdd}
.ic v(and12)=0 v(xcol12.xqa_qb)={vdd} v(nor12)=0 v(xcol12.xqn_qb)={vdd} v(rd12)=0 v(xcol12.xqr_qb)={vdd}
.ic v(xcol12.and_one_n)={vdd} v(xcol12.and_zero_n)={vdd} v(xcol12.nor_one_n)={vdd} v(xcol12.nor_zero_n)={vdd}
.ic v(xcol13.xc0_q)=0 v(xcol13.xc0_qb)={vdd} v(xcol13.xc1_q)=0 v(xcol13.xc1_qb)={vdd} v(xcol13.xc2_q)=0 v(xcol13.xc2_qb)={vdd} v(xcol13.xc3_q)=0 v(xcol13.xc3_qb)={vdd}
.ic v(xcol13.xc4_q)=0 v(xcol13.xc4_qb)={vdd} v(xcol13.xc5_q)=0 v(xcol13.xc5_qb)={vdd} v(xcol13.xc6_q)=0 v(xcol13.xc6_qb)={vdd} v(xcol13.xc7_q)=0 v(xcol13.xc7_qb)={vdd}
.ic v(xcol13.xc8_q)=0 v(xcol13.xc8_qb)={vdd} v(xcol13.xc9_q)={vdd} v(xcol13.xc9_qb)=0 v(xcol13.xc10_q)=0 v(xcol13.xc10_qb)={vdd} v(xcol13.xc11_q)=0 v(xcol13.xc11_qb)={vdd}
.ic v(xcol13.xc12_q)={vdd} v(xcol13.xc12_qb)=0 v(xcol13.xc13_q)=0 v(xcol13.xc13_qb)={vdd} v(xcol13.xc14_q)={vdd} v(xcol13.xc14_qb)=0 v(xcol13.xc15_q)=0 v(xcol13.xc15_qb)={vdd}
.ic v(bl13)={vdd} v(blb13)={vdd} v(ref_and13)={vdd} v(ref_nor13)={vdd}
.ic v(and13)=0 v(xcol13.xqa_qb)={vdd} v(nor13)=0 v(xcol13.xqn_qb)={vdd} v(rd13)=0 v(xcol13.xqr_qb)={vdd}
.ic v(xcol13.and_one_n)={vdd} v(xcol13.and_zero_n)={vdd} v(xcol13.nor_one_n)={vdd} v(xcol13.nor_zero_n)={vdd}
.ic v(xcol14.xc0_q)=0 v(xcol14.xc0_qb)={vdd} v(xcol14.xc1_q)=0 v(xcol14.xc1_qb)={vdd} v(xcol14.xc2_q)=0 v(xcol14.xc2_qb)={vdd} v(xcol14.xc3_q)={vdd} v(xcol14.xc3_qb)=0
.ic v(xcol14.xc4_q)=0 v(xcol14.xc4_qb)={vdd} v(xcol14.xc5_q)=0 v(xcol14.xc5_qb)={vdd} v(xcol14.xc6_q)=0 v(xcol14.xc6_qb)={vdd} v(xcol14.xc7_q)=0 v(xcol14.xc7_qb)={vdd}
.ic v(xcol14.xc8_q)=0 v(xcol14.xc8_qb)={vdd} v(xcol14.xc9_q)=0 v(xcol14.xc9_qb)={vdd} v(xcol14.xc10_q)=0 v(xcol14.xc10_qb)={vdd} v(xcol14.xc11_q)=0 v(xcol14.xc11_qb)={vdd}
.ic v(xcol14.xc12_q)=0 v(xcol14.xc12_qb)={vdd} v(xcol14.xc13_q)=0 v(xcol14.xc13_qb)={vdd} v(xcol14.xc14_q)=0 v(xcol14.xc14_qb)={vdd} v(xcol14.xc15_q)={vdd} v(xcol14.xc15_qb)=0
.ic v(bl14)={vdd} v(blb14)={vdd} v(ref_and14)={vdd} v(ref_nor14)={vdd}
.ic v(and14)=0 v(xcol14.xqa_qb)={vdd} v(nor14)=0 v(xcol14.xqn_qb)={vdd} v(rd14)=0 v(xcol14.xqr_qb)={vdd}
.ic v(xcol14.and_one_n)={vdd} v(xcol14.and_zero_n)={vdd} v(xcol14.nor_one_n)={vdd} v(xcol14.nor_zero_n)={vdd}
.ic v(xcol15.xc0_q)=0 v(xcol15.xc0_qb)={vdd} v(xcol15.xc1_q)=0 v(xcol15.xc1_qb)={vdd} v(xcol15.xc2_q)=0 v(xcol15.xc2_qb)={vdd} v(xcol15.xc3_q)=0 v(xcol15.xc3_qb)={vdd}
.ic v(xcol15.xc4_q)=0 v(xcol15.xc4_qb)={vdd} v(xcol15.xc5_q)=0 v(xcol15.xc5_qb)={vdd} v(xcol15.xc6_q)=0 v(xcol15.xc6_qb)={vdd} v(xcol15.xc7_q)=0 v(xcol15.xc7_qb)={vdd}
.ic v(xcol15.xc8_q)=0 v(xcol15.xc8_qb)={vdd} v(xcol15.xc9_q)={vdd} v(xcol15.xc9_qb)=0 v(xcol15.xc10_q)=0 v(xcol15.xc10_qb)={vdd} v(xcol15.xc11_q)=0 v(xcol15.xc11_qb)={vdd}
.ic v(xcol15.xc12_q)=0 v(xcol15.xc12_qb)={vdd} v(xcol15.xc13_q)=0 v(xcol15.xc13_qb)={vdd} v(xcol15.xc14_q)=0 v(xcol15.xc14_qb)={vdd} v(xcol15.xc15_q)=0 v(xcol15.xc15_qb)={vdd}
.ic v(bl15)={vdd} v(blb15)={vdd} v(ref_and15)={vdd} v(ref_nor15)={vdd}
.ic v(and15)=0 v(xcol15.xqa_qb)={vdd} v(nor15)=0 v(xcol15.xqn_qb)={vdd} v(rd15)=0 v(xcol15.xqr_qb)={vdd}
.ic v(xcol15.and_one_n)={vdd} v(xcol15.and_zero_n)={vdd} v(xcol15.nor_one_n)={vdd} v(xcol15.nor_zero_n)={vdd}
.ic v(tbl)={vdd} v(stop)=0 v(stop_n)={vdd}

* Relative tolerance 1e-3 for this deck alone. Against 1e-4 at typ every
* group's charge moved by less than 3% and the write time by 4 ps, and the
* deck took 180 s of CPU in place of 404 s.
.option reltol=1e-3

.control
save v(vdd) i(VDD) i(VDDS) i(VDDR) i(VDDT) i(VDDC) v(wl15) v(xcol0.xc15_q) v(and0) v(nor0) v(rd0) v(and1) v(nor1) v(rd1) v(and2) v(nor2) v(rd2) v(and3) v(nor3) v(rd3)
tran 10p 3380n 0 5n
meas tran vsup find v(vdd) at=20n
let half = vsup/2

* far-cell write time, fast write of row 15
meas tran t_wl when v(wl15)=$&half rise=1
meas tran t_cell when v(xcol0.xc15_q)=$&half fall=1
echo "supply_v = $&vsup"
echo "write_wordline_s = $&t_wl"
echo "write_cell_s = $&t_cell"

* results, sampled just before the next slot
meas tran read_fast_rd0 find v(rd0) at=60.5n
echo "read_fast_rd0_v = $&read_fast_rd0"
meas tran read_fast_rd1 find v(rd1) at=60.5n
echo "read_fast_rd1_v = $&read_fast_rd1"
meas tran read_fast_rd2 find v(rd2) at=60.5n
echo "read_fast_rd2_v = $&read_fast_rd2"
meas tran read_fast_rd3 find v(rd3) at=60.5n
echo "read_fast_rd3_v = $&read_fast_rd3"
meas tran compute_fast_and0 find v(and0) at=80.5n
echo "compute_fast_and0_v = $&compute_fast_and0"
meas tran compute_fast_and1 find v(and1) at=80.5n
echo "compute_fast_and1_v = $&compute_fast_and1"
meas tran compute_fast_and2 find v(and2) at=80.5n
echo "compute_fast_and2_v = $&compute_fast_and2"
meas tran compute_fast_and3 find v(and3) at=80.5n
echo "compute_fast_and3_v = $&compute_fast_and3"
meas tran compute_fast_nor0 find v(nor0) at=80.5n
echo "compute_fast_nor0_v = $&compute_fast_nor0"
meas tran compute_fast_nor1 find v(nor1) at=80.5n
echo "compute_fast_nor1_v = $&compute_fast_nor1"
meas tran compute_fast_nor2 find v(nor2) at=80.5n
echo "compute_fast_nor2_v = $&compute_fast_nor2"
meas tran compute_fast_nor3 find v(nor3) at=80.5n
echo "compute_fast_nor3_v = $&compute_fast_nor3"
meas tran read_low_power_rd0 find v(rd0) at=2123n
echo "read_low_power_rd0_v = $&read_low_power_rd0"
meas tran read_low_power_rd1 find v(rd1) at=2123n
echo "read_low_power_rd1_v = $&read_low_power_rd1"
meas tran read_low_power_rd2 find v(rd2) at=2123n
echo "read_low_power_rd2_v = $&read_low_power_rd2"
meas tran read_low_power_rd3 find v(rd3) at=2123n
echo "read_low_power_rd3_v = $&read_low_power_rd3"
meas tran compute_low_power_and0 find v(and0) at=3123n
echo "compute_low_power_and0_v = $&compute_low_power_and0"
meas tran compute_low_power_and1 find v(and1) at=3123n
echo "compute_low_power_and1_v = $&compute_low_power_and1"
meas tran compute_low_power_and2 find v(and2) at=3123n
echo "compute_low_power_and2_v = $&compute_low_power_and2"
meas tran compute_low_power_and3 find v(and3) at=3123n
echo "compute_low_power_and3_v = $&compute_low_power_and3"
meas tran compute_low_power_nor0 find v(nor0) at=3123n
echo "compute_low_power_nor0_v = $&compute_low_power_nor0"
meas tran compute_low_power_nor1 find v(nor1) at=3123n
echo "compute_low_power_nor1_v = $&compute_low_power_nor1"
meas tran compute_low_power_nor2 find v(nor2) at=3123n
echo "compute_low_power_nor2_v = $&compute_low_power_nor2"
meas tran compute_low_power_nor3 find v(nor3) at=3123n
echo "compute_low_power_nor3_v = $&compute_low_power_nor3"

* Each block group is charged over one slot of each operation. The
* periphery's slot opens just before the operation code arrives. The
* columns' and the timing column's slot opens as the precharge ends, so
* it closes after the next operation has restored what this one drew.
meas tran write_fast_drivers integ i(VDD) from=21.5n to=41.5n
echo "write_fast_drivers_c = $&write_fast_drivers"
meas tran write_fast_sequencer integ i(VDDS) from=21.5n to=41.5n
echo "write_fast_sequencer_c = $&write_fast_sequencer"
meas tran write_fast_decoder integ i(VDDR) from=21.5n to=41.5n
echo "write_fast_decoder_c = $&write_fast_decoder"
meas tran write_fast_timing integ i(VDDT) from=29n to=49n
echo "write_fast_timing_c = $&write_fast_timing"
meas tran write_fast_column integ i(VDDC) from=29n to=49n
echo "write_fast_column_c = $&write_fast_column"
meas tran read_fast_drivers integ i(VDD) from=41.5n to=61.5n
echo "read_fast_drivers_c = $&read_fast_drivers"
meas tran read_fast_sequencer integ i(VDDS) from=41.5n to=61.5n
echo "read_fast_sequencer_c = $&read_fast_sequencer"
meas tran read_fast_decoder integ i(VDDR) from=41.5n to=61.5n
echo "read_fast_decoder_c = $&read_fast_decoder"
meas tran read_fast_timing integ i(VDDT) from=49n to=69n
echo "read_fast_timing_c = $&read_fast_timing"
meas tran read_fast_column integ i(VDDC) from=49n to=69n
echo "read_fast_column_c = $&read_fast_column"
meas tran compute_fast_drivers integ i(VDD) from=61.5n to=81.5n
echo "compute_fast_drivers_c = $&compute_fast_drivers"
meas tran compute_fast_sequencer integ i(VDDS) from=61.5n to=81.5n
echo "compute_fast_sequencer_c = $&compute_fast_sequencer"
meas tran compute_fast_decoder integ i(VDDR) from=61.5n to=81.5n
echo "compute_fast_decoder_c = $&compute_fast_decoder"
meas tran compute_fast_timing integ i(VDDT) from=69n to=89n
echo "compute_fast_timing_c = $&compute_fast_timing"
meas tran compute_fast_column integ i(VDDC) from=69n to=89n
echo "compute_fast_column_c = $&compute_fast_column"
meas tran write_low_power_drivers integ i(VDD) from=124n to=1124n
echo "write_low_power_drivers_c = $&write_low_power_drivers"
meas tran write_low_power_sequencer integ i(VDDS) from=124n to=1124n
echo "write_low_power_sequencer_c = $&write_low_power_sequencer"
meas tran write_low_power_decoder integ i(VDDR) from=124n to=1124n
echo "write_low_power_decoder_c = $&write_low_power_decoder"
meas tran write_low_power_timing integ i(VDDT) from=374n to=1374n
echo "write_low_power_timing_c = $&write_low_power_timing"
meas tran write_low_power_column integ i(VDDC) from=374n to=1374n
echo "write_low_power_column_c = $&write_low_power_column"
meas tran read_low_power_drivers integ i(VDD) from=1124n to=2124n
echo "read_low_power_drivers_c = $&read_low_power_drivers"
meas tran read_low_power_sequencer integ i(VDDS) from=1124n to=2124n
echo "read_low_power_sequencer_c = $&read_low_power_sequencer"
meas tran read_low_power_decoder integ i(VDDR) from=1124n to=2124n
echo "read_low_power_decoder_c = $&read_low_power_decoder"
meas tran read_low_power_timing integ i(VDDT) from=1374n to=2374n
echo "read_low_power_timing_c = $&read_low_power_timing"
meas tran read_low_power_column integ i(VDDC) from=1374n to=2374n
echo "read_low_power_column_c = $&read_low_power_column"
meas tran compute_low_power_drivers integ i(VDD) from=2124n to=3124n
echo "compute_low_power_drivers_c = $&compute_low_power_drivers"
meas tran compute_low_power_sequencer integ i(VDDS) from=2124n to=3124n
echo "compute_low_power_sequencer_c = $&compute_low_power_sequencer"
meas tran compute_low_power_decoder integ i(VDDR) from=2124n to=3124n
echo "compute_low_power_decoder_c = $&compute_low_power_decoder"
meas tran compute_low_power_timing integ i(VDDT) from=2374n to=3374n
echo "compute_low_power_timing_c = $&compute_low_power_timing"
meas tran compute_low_power_column integ i(VDDC) from=2374n to=3374n
echo "compute_low_power_column_c = $&compute_low_power_column"
.endc

.end
