offset: sense amplifier input offset and decision time on floating lines
*------------------------------------------------------------------------------
* offset.sp  sense amplifier offset and decision time
*------------------------------------------------------------------------------

* common modes of an unpulled line and of a line near its reference
.param vcm = {vdd - 0.3}
.csparam vcm_high = {vdd - 0.1}
.csparam vcm_low = {vdd - 0.3}

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD     vdd      0  {vdd}
VBENCH  vbench   0  {vdd}
VSS     vss      0  0

*------------------------------------------------------------------------------
* control edges
*------------------------------------------------------------------------------
* line precharge, line drive, amplifier precharge, SET, latch load
VPRE    pre_src    0  PWL(0 0  0.30n 0  0.35n {vdd})
VDRIVE  drive_src  0  PWL(0 0  0.40n 0  0.45n {vdd}  1.30n {vdd}  1.35n 0)
VSAPRE  sapre_src  0  PWL(0 0  1.40n 0  1.45n {vdd})
VSET    set_src    0  PWL(0 0  1.70n 0  1.75n {vdd})
VLOAD   load_src   0  {vdd}

XRPRE   pre_src    pre_in    vss  rppd  w=0.5u  l=2u
XRDRIVE drive_src  drive_in  vss  rppd  w=0.5u  l=2u
XRSAPRE sapre_src  sapre_in  vss  rppd  w=0.5u  l=2u
XRSET   set_src    set_in    vss  rppd  w=0.5u  l=2u
XRLOAD  load_src   load_in   vss  rppd  w=0.5u  l=2u

XBPRE   pre_n      pre_in    vbench  vss  sg13g2_buf_1
XBDRIVE drive      drive_in  vbench  vss  sg13g2_buf_1
XIDRIVE drive_n    drive     vbench  vss  sg13g2_inv_1
XBSAPRE sapre_b    sapre_in  vbench  vss  sg13g2_buf_1
XDSAPRE sa_pre_n   sapre_b   vbench  vss  sg13g2_buf_4
XBSET   set_b      set_in    vbench  vss  sg13g2_buf_1
XDSET   set        set_b     vbench  vss  sg13g2_buf_4
XBLOAD  load       load_in   vbench  vss  sg13g2_buf_1

* SET and sa_pre_n also reach the other 31 amplifiers of a row through a wire
XCSET   set        vss  cap_cmim  w=5.1u  l=5.1u
XCSAPRE sa_pre_n   vss  cap_cmim  w=7.7u  l=7.7u

*------------------------------------------------------------------------------
* lines under test
*------------------------------------------------------------------------------
VINP    inp_dc     0  {vcm}
VINN    inn_dc     0  {vcm}
XRINP   inp_dc     inp_src  vss  rppd  w=0.5u  l=2u
XRINN   inn_dc     inn_src  vss  rppd  w=0.5u  l=2u

* precharge
XPCP    inp      pre_n    vbench   vbench  sg13_lv_pmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
XPCN    inn      pre_n    vbench   vbench  sg13_lv_pmos  w=1.00u  l=0.13u  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

* test-value switches, open before SET
XTNP    inp      drive    inp_src  vss     sg13_lv_nmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XTPP    inp      drive_n  inp_src  vbench  sg13_lv_pmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XTNN    inn      drive    inn_src  vss     sg13_lv_nmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
XTPN    inn      drive_n  inn_src  vbench  sg13_lv_pmos  w=0.50u  l=0.13u  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u

* line capacitance less the amplifier gate and the switch junctions
XCINP   inp      vss  cap_cmim  w=3.2u  l=3.2u
XCINN   inn      vss  cap_cmim  w=3.2u  l=3.2u

*------------------------------------------------------------------------------
* amplifier and its latches
*------------------------------------------------------------------------------
XSA     inp  inn  set  sa_pre_n  one_n  zero_n  one  zero  vdd  vss  sense_amp

* one latch loading, one holding, as SA_AND drives the AND and RDATA latches
XLLOAD  one  zero  load  q_load  vdd  vss  out_latch
XLHOLD  one  zero  vss   q_hold  vdd  vss  out_latch

XNLOAD  q_load_b  q_load  vdd  vss  sg13g2_inv_1
XNHOLD  q_hold_b  q_hold  vdd  vss  sg13g2_inv_1
XCLOAD  q_load    vss  cap_cmim  w=2.5u  l=2.5u
XCHOLD  q_hold    vss  cap_cmim  w=2.5u  l=2.5u

.ic v(inp)={vdd} v(inn)={vdd} v(one_n)={vdd} v(zero_n)={vdd} v(xsa.x_p)={vdd} v(xsa.x_n)={vdd}
+   v(q_load)=0 v(xlload.qb)={vdd} v(q_hold)=0 v(xlhold.qb)={vdd}

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
let half        = @vdd[dc]/2
let vcm         = vcm_low
let lo          = 0
let hi          = 0
let mid         = 0
let ones        = 0
let zeros       = 0
let line        = 1
let step        = 0
let found       = 0
let offset_high = 0
let offset_low  = 0

* bisection of the input difference at each common mode
* Seven steps from +-64 mV leave the last midpoint within 1 mV of the flip,
* against a sigma of 8 to 18 mV, and hold both common modes to 1.4 times
* the runs of one at ten steps.
foreach level vcm_high vcm_low
  let vcm   = $level
  let lo    = -0.064
  let hi    = 0.064
  let ones  = 0
  let zeros = 0
  let line  = 1
  let step  = 0
  while step < 7
    let mid    = (lo + hi)/2
    let vp     = vcm + mid/2
    let vn     = vcm - mid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 2.6n

    let vone  = 0
    let vzero = 0
    let dline = 1
    meas tran vone  find v(one_n)  at=2.55n
    meas tran vzero find v(zero_n) at=2.55n
    let split = v(inp) - v(inn)
    meas tran dline find split at=1.65n
    let line = dline

    if vone < vzero
      let hi   = mid
      let ones = ones + 1
    else
      let lo    = mid
      let zeros = zeros + 1
    end
    destroy all
    let step = step + 1
  end

  * a flip never seen inside the range fails the row
  let found = 1000
  if ones > 0
    if zeros > 0
      let found = 1000*line
    end
  end
  if vcm = vcm_high
    let offset_high = found
  else
    let offset_low = found
  end
end

* The unpulled line's common mode has the larger sigma at every corner, so
* its offset goes under the row's name and the other is printed beside it.
echo "offset_mv = $&offset_high"
echo "offset_low_cm_mv = $&offset_low"

* decision and latch delay for 60 mV at the lower common mode
let vp = vcm_low + 0.03
let vn = vcm_low - 0.03
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 10p 3.0n

let tdec  = -1
let tlat  = -1
let qhold = 1
let vzero = 0
meas tran tdec  trig v(set) val=$&half rise=1 targ v(one_n)  val=$&half fall=1
meas tran tlat  trig v(set) val=$&half rise=1 targ v(q_load) val=$&half rise=1
meas tran qhold find v(q_hold) at=2.95n
meas tran vzero find v(zero_n) at=2.95n

let decision_ps = 1e6
if tdec > 0
  if vzero > half
    let decision_ps = 1e12*tdec
  end
end
let latch_ps = 1e6
if tlat > 0
  if qhold < half
    let latch_ps = 1e12*tlat
  end
end
echo "decision_ps = $&decision_ps"
echo "latch_ps = $&latch_ps"
.endc

.end
