*------------------------------------------------------------------------------
* wires.sp  wiring of the columns left out of a block bench
*------------------------------------------------------------------------------
* A bench that holds fewer than the macro's 16 columns adds the wiring of
* the columns it leaves out with one column_share of n columns. Each figure
* is the drawn column's own wiring of that net, summed over every capacitor
* of its extraction (note 'Line load and width of the drawn column',
* section 9, amplifier tiles). The devices of the columns left out are
* loaded by each bench itself. The macro holds all 16 extracted columns and
* uses none of this.

.subckt column_share wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl pre_n sa_pre_n set we we_n ld_cmp ld_rd vss n=1
* wordlines: 2.9 to 3.4 fF per column, the mean taken
CW0   wl0       vss  {n*3.2e-15}
CW1   wl1       vss  {n*3.2e-15}
CW2   wl2       vss  {n*3.2e-15}
CW3   wl3       vss  {n*3.2e-15}
CW4   wl4       vss  {n*3.2e-15}
CW5   wl5       vss  {n*3.2e-15}
CW6   wl6       vss  {n*3.2e-15}
CW7   wl7       vss  {n*3.2e-15}
CW8   wl8       vss  {n*3.2e-15}
CW9   wl9       vss  {n*3.2e-15}
CW10  wl10      vss  {n*3.2e-15}
CW11  wl11      vss  {n*3.2e-15}
CW12  wl12      vss  {n*3.2e-15}
CW13  wl13      vss  {n*3.2e-15}
CW14  wl14      vss  {n*3.2e-15}
CW15  wl15      vss  {n*3.2e-15}
* the reference row, in the column (the timing column's share is in its own extraction)
CRWL  rwl       vss  {n*2.6e-15}
* control nets, each as drawn across one column
CPRE  pre_n     vss  {n*6.3e-15}
CSAP  sa_pre_n  vss  {n*10.3e-15}
CSET  set       vss  {n*4.7e-15}
CWE   we        vss  {n*3.0e-15}
CWEN  we_n      vss  {n*3.1e-15}
CLDC  ld_cmp    vss  {n*6.5e-15}
CLDR  ld_rd     vss  {n*2.1e-15}
.ends column_share
