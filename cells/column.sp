.subckt column w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ rwl pre_b wden sae d q vdd vss

* cells on bl
xcells bl w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd vss bitcolumn

* reference line: one reference cell and the diffusions of 16 cells
xref rbl rwl vdd vss refcell
xdummy rbl vdd vss dummy_cell cells=16

* estimated wire load, 40 um each with the vss shield between them
cbl bl vss 8f
crbl rbl vss 8f

* periphery
xpre bl rbl pre_b vdd precharge
xwd bl d wden vdd vss write_driver
xsa bl rbl sae out outb vdd vss sense_amp
xql out outb q vdd vss q_latch

.ends
