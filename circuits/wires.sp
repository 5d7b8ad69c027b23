*------------------------------------------------------------------------------
* wires.sp  estimated wire loads of the schematic macro
*------------------------------------------------------------------------------
* Lumped capacitance to ground for wires not yet drawn, from a 2.5 um cell
* pitch along the column and a 4 um column pitch along the rows. Metal2
* lines between VSS shields are taken at 0.2 fF/um, other signals at
* 0.15 fF/um. A drawn block replaces these with its extracted wiring.

* bitline, complement and the two references, 16 cells plus periphery
.subckt column_wires bl blb ref_and ref_nor vss
CBL   bl       vss  9f
CBLB  blb      vss  9f
CRA   ref_and  vss  9f
CRN   ref_nor  vss  9f
.ends column_wires

* wordlines and the signals that run along all 16 columns
.subckt array_wires wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl tbl pre_n sa_pre_n set we we_n ld_cmp ld_rd vss
CW0   wl0       vss  10f
CW1   wl1       vss  10f
CW2   wl2       vss  10f
CW3   wl3       vss  10f
CW4   wl4       vss  10f
CW5   wl5       vss  10f
CW6   wl6       vss  10f
CW7   wl7       vss  10f
CW8   wl8       vss  10f
CW9   wl9       vss  10f
CW10  wl10      vss  10f
CW11  wl11      vss  10f
CW12  wl12      vss  10f
CW13  wl13      vss  10f
CW14  wl14      vss  10f
CW15  wl15      vss  10f
CRWL  rwl       vss  10f
CTBL  tbl       vss  9f
CPRE  pre_n     vss  10f
CSAP  sa_pre_n  vss  10f
CSET  set       vss  10f
CWE   we        vss  10f
CWEN  we_n      vss  10f
CLDC  ld_cmp    vss  10f
CLDR  ld_rd     vss  10f
.ends array_wires
