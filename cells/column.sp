.subckt column w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ rwl pre_b wden sae d q vdd vss

* cells on bl, dummy slices on rbl
xcells bl rbl w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss bitcolumn
xref rbl rwl vdd vss refcell


* periphery
xload bl rbl vss line_load
xpre bl rbl pre_b d wden vdd vss precharge
xwd bl rbl d wden vdd vss write_driver
xsa bl rbl sae pre_b out outb vdd vss sense_amp
xql out outb q vdd vss q_latch

.ends
