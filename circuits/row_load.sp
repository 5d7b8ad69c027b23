*------------------------------------------------------------------------------
* row_load.sp  wordline gate load of fourteen columns
*------------------------------------------------------------------------------
* Stands in a short bench for the access gates of the columns it leaves out,
* two per column, drawn as the access device with source and drain on VSS.

.subckt row_load wl vss
XG0    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG1    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG2    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG3    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG4    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG5    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG6    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG7    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG8    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG9    vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG10   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG11   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG12   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG13   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG14   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG15   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG16   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG17   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG18   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG19   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG20   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG21   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG22   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG23   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG24   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG25   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG26   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XG27   vss   wl   vss  vss  sg13_lv_nmos  w=0.30u  l=1.20u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
.ends row_load
