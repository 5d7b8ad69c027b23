* column, extracted by Magic
.subckt column wl0 pre_n and vdd vss
X0 and_zero_n sa_pre_n vdd vdd sg13_lv_pmos w=0.2u l=0.2u
X1 vdd xc11_qb xc11_q vdd sg13_lv_pmos w=0.15u l=0.5u
X2 vdd and_one xqa_set_n vdd sg13_lv_pmos w=0.15u l=0.13u
X3 bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u
X4 vss xc5_qb xc5_q vss sg13_lv_nmos w=0.9u l=0.13u
Cw6 and vdd 5.9213e-16
Cw7 and vss 1.31328e-15
.ends column
