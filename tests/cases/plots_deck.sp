* run at tt, 1.2 V, 25 C
.include cells.spice
.subckt logram clk a0 and0 vdd vss
XSEQ  clk pre_n vdd vss sequencer
XDPRE  pre_n  seq_pre_n  vdd  vss  sg13g2_buf_4
XDEC  a0 wl0 vdd vss row_decoder
XTIM  wl0 pre_n vdd vss timing
XCOL0  wl0 pre_n and0 vdd vss column
XCOL1  wl0 pre_n and1 vdd vss column
.ends logram
VDD   vdd   0  {vdd}
VDDB  vddb  0  {vdd}
XMAC  p_clk p_a0 p_and0 vdd 0 logram
.control
save i(vdd) v(p_and0)
tran 1n 3751.0n 0 5n
meas tran charge integ i(vdd) from=1750.000n to=3750.000n
let idd_ua = -1e6*charge/2.000000e-06
echo "idd_ua = $&idd_ua"
.endc
.end
