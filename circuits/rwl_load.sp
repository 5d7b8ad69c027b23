*------------------------------------------------------------------------------
* rwl_load.sp  replica wordline load of fourteen columns
*------------------------------------------------------------------------------
* The two half-width reference access gates of each column left out of a
* short bench.

.subckt rwl_load rwl vss
XG0    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG1    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG2    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG3    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG4    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG5    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG6    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG7    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG8    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG9    vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG10   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG11   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG12   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG13   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG14   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG15   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG16   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG17   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG18   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG19   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG20   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG21   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG22   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG23   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG24   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG25   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG26   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XG27   vss   rwl  vss  vss  sg13_lv_nmos  w=0.15u  l=1.20u  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
.ends rwl_load
