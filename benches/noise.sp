noise: sense amplifier input-referred noise at the start of a decision
*------------------------------------------------------------------------------
* noise.sp  sense amplifier input-referred noise
*------------------------------------------------------------------------------
* Not a sign-off bench. `make noise` runs it at typ through plain ngspice,
* with the kit's models on the sourcepath and its OSDI models loaded by the
* start-up file that the make target writes.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2

.include ../circuits/sense_amp.sp

*------------------------------------------------------------------------------
* operating point
*------------------------------------------------------------------------------
* A latch with its tail on has only a metastable DC point, so the outputs are
* held at VDD by sources, as they are when SET rises after the precharge. The
* pair then carries the whole tail current through the latch NMOS into those
* sources, and the output is the difference of the two source currents. The
* PMOS latch loads, the precharge devices and the detectors are off at this
* point, so the figure is the noise of the input pair, the tail and the latch
* NMOS, with the feedback open.
*
* Both lines sit at vdd - 0.3 V (0.9 V at typ), between a line pulled by one
* cell and its reference at SET, and the same common mode as the offset bench.
.param vcm = {vdd - 0.3}

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
VDD     vdd       0  {vdd}
VSS     vss       0  0
VSET    set       0  {vdd}
VSAPRE  sa_pre_n  0  {vdd}

*------------------------------------------------------------------------------
* balanced input
*------------------------------------------------------------------------------
VCM     cm        0  {vcm}
VIN     vin       0  dc 0 ac 1
EINP    inp       cm  vin  0   0.5
EINN    inn       cm  vin  0  -0.5

*------------------------------------------------------------------------------
* amplifier, outputs held at VDD
*------------------------------------------------------------------------------
XSA     inp  inn  set  sa_pre_n  one_n  zero_n  one  zero  vdd  vss  sense_amp
VONE    vdd  one_n   0
VZERO   vdd  zero_n  0

* differential output current as a voltage, 1 V per mA
HONE    out   mid  VONE   1k
HZERO   mid   0    VZERO  -1k

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
* The decision integrates the pair current for about one decision time, so
* the band ends at 1/(2 t_decision), the noise bandwidth of a window that
* long. The decision time is the offset bench's mean at typ in the CI run of
* b74bdf5 (179 ps). The band starts at 1 kHz because slower noise acts as
* part of the offset. The offset sigma at typ of the same run (9.31 mV) is
* the figure that the noise is compared with.
.control
set num_threads=1
let t_decision = 179e-12
let f_high = 1/(2*t_decision)
let offset_sigma_uv = 9306

op
let i_tail_ua = 1e6*(i(vone) + i(vzero))
let v_tail    = v(xsa.tail)
let v_x       = v(xsa.x_p)
echo "i_tail_ua = $&i_tail_ua"
echo "v_tail_v = $&v_tail"
echo "v_x_v = $&v_x"

ac lin 1 1k 1k
let gain_ua_per_mv = mag(v(out))
echo "gain_ua_per_mv = $&gain_ua_per_mv"

noise v(out) vin dec 40 1k $&f_high
setplot noise2
let noise_uv = 1e6*inoise_total
echo "noise_uv = $&noise_uv"
let noise_to_offset_pct = 100*noise_uv/offset_sigma_uv
echo "noise_to_offset_pct = $&noise_to_offset_pct"
setplot noise1
let density_low = inoise_spectrum[0]*1e9
let density_high = inoise_spectrum[length(inoise_spectrum)-1]*1e9
echo "density_1khz_nv = $&density_low"
echo "density_top_nv = $&density_high"
.endc

.end
