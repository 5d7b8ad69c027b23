*------------------------------------------------------------------------------
* column.sp  one bit column with references and sensing
*------------------------------------------------------------------------------

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl bl blb ref_and ref_nor pre_n sa_pre_n set we we_n d ld_cmp ld_rd
+ and nor rdata vdd vss

* cells, row 0 nearest the amplifiers
XC0   bl  blb  wl0   vdd  vss  bitcell
XC1   bl  blb  wl1   vdd  vss  bitcell
XC2   bl  blb  wl2   vdd  vss  bitcell
XC3   bl  blb  wl3   vdd  vss  bitcell
XC4   bl  blb  wl4   vdd  vss  bitcell
XC5   bl  blb  wl5   vdd  vss  bitcell
XC6   bl  blb  wl6   vdd  vss  bitcell
XC7   bl  blb  wl7   vdd  vss  bitcell
XC8   bl  blb  wl8   vdd  vss  bitcell
XC9   bl  blb  wl9   vdd  vss  bitcell
XC10  bl  blb  wl10  vdd  vss  bitcell
XC11  bl  blb  wl11  vdd  vss  bitcell
XC12  bl  blb  wl12  vdd  vss  bitcell
XC13  bl  blb  wl13  vdd  vss  bitcell
XC14  bl  blb  wl14  vdd  vss  bitcell
XC15  bl  blb  wl15  vdd  vss  bitcell

* reference lines, each with a bitline's loads and one half path
XLA   ref_and  vdd  vss  line_load
XLN   ref_nor  vdd  vss  line_load
XRA   ref_and  rwl  vdd  vss  ref_path
XRN   ref_nor  rwl  vdd  vss  ref_path

* precharge and write
XPC   bl  blb  ref_and  ref_nor  pre_n  vdd  vss  precharge
XWD   bl  blb  d  we  we_n  vdd  vss  write_driver

* sensing, one amplifier gate on each line
XSAA  bl   ref_and  set  sa_pre_n  and_one_n  and_zero_n  and_one  and_zero  vdd  vss  sense_amp
XSAN  blb  ref_nor  set  sa_pre_n  nor_one_n  nor_zero_n  nor_one  nor_zero  vdd  vss  sense_amp

* output latches, AND and RDATA on the same detectors
XQA   and_one  and_zero  ld_cmp  and    vdd  vss  out_latch
XQN   nor_one  nor_zero  ld_cmp  nor    vdd  vss  out_latch
XQR   and_one  and_zero  ld_rd   rdata  vdd  vss  out_latch

.ends column
