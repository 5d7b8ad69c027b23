ratio bench: cell and reference path read currents

*------------------------------------------------------------------------------
* ratio.sp  reference path current against one cell
*------------------------------------------------------------------------------

* supplies
Vvdd   vdd  0  {vdd}
Vvss   vss  0  0

* cell storing 0 on the bl side
Xcell  bl  blb  wl  vdd  vss  bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* reference path
Xref   line  rwl  vdd  vss  ref_path

* lines held high
Vbl    bl    0  {vdd}
Vblb   blb   0  {vdd}
Vline  line  0  {vdd}

* wordlines behind about 85 ohm
Vwl    wl_src   0  {vdd}
XRwl   wl_src   wl   vss  rsil  w=0.5u  l=5u
Vrwl   rwl_src  0  {vdd}
XRrwl  rwl_src  rwl  vss  rsil  w=0.5u  l=5u

.control
tran 10p 1n

* currents at the last point, after settling
let last    = length(time) - 1
let cell_ua = -i(Vbl)[last] * 1e6
let ref_ua  = -i(Vline)[last] * 1e6
let ratio   = ref_ua / cell_ua
echo cell_ua = $&cell_ua
echo ref_ua = $&ref_ua
echo ratio = $&ratio
.endc

.end
