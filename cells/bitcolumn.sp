.subckt bitcolumn bl rbl w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss

* cells on bl
x0 bl w0 f0 vdd vss bitcell
x1 bl w1 f1 vdd vss bitcell
x2 bl w2 f2 vdd vss bitcell
x3 bl w3 f3 vdd vss bitcell
x4 bl w4 f4 vdd vss bitcell
x5 bl w5 f5 vdd vss bitcell
x6 bl w6 f6 vdd vss bitcell
x7 bl w7 f7 vdd vss bitcell
x8 bl w8 f8 vdd vss bitcell
x9 bl w9 f9 vdd vss bitcell
x10 bl w10 f10 vdd vss bitcell
x11 bl w11 f11 vdd vss bitcell
x12 bl w12 f12 vdd vss bitcell
x13 bl w13 f13 vdd vss bitcell
x14 bl w14 f14 vdd vss bitcell
x15 bl w15 f15 vdd vss bitcell

* one dummy slice on rbl in every row
xd0 rbl vdd vss dummy_slice
xd1 rbl vdd vss dummy_slice
xd2 rbl vdd vss dummy_slice
xd3 rbl vdd vss dummy_slice
xd4 rbl vdd vss dummy_slice
xd5 rbl vdd vss dummy_slice
xd6 rbl vdd vss dummy_slice
xd7 rbl vdd vss dummy_slice
xd8 rbl vdd vss dummy_slice
xd9 rbl vdd vss dummy_slice
xd10 rbl vdd vss dummy_slice
xd11 rbl vdd vss dummy_slice
xd12 rbl vdd vss dummy_slice
xd13 rbl vdd vss dummy_slice
xd14 rbl vdd vss dummy_slice
xd15 rbl vdd vss dummy_slice
.ends
