* a column cut down to its wire
.subckt column w0 w15 f15 rwl pre_b wden sae d q vdd vss
X0 bl w15 vss vss sg13_lv_nmos w=0.15u l=0.25u
Cw0 bl vss 20f
Cw1 bl rbl 0.2f
Cw2 rbl vss 22.8f
Cw3 w15 vss 2.0f
Cw4 f15 w15 1.3f
Cw5 rwl vss 1.0f
Cw6 pre_b vss 2.7f
Cw7 wden vss 2.9f
Cw8 sae vss 2.8f
Cw9 rwl vss 0.4f
.ends
