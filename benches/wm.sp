write margin of one bitcell, write-0 and write-1
.csparam vsup={vdd}
vdd vdd 0 {vdd}

* row lines, w = u and f = vdd - u ramped together
* The ramp takes 1 us because the flip lags a faster ramp near the fold. A
* 60 ns ramp read about 20 mV low, 1 us is within a few mV of a 4 us ramp.
vw wsource 0 pwl(0 0 1n 0 1001n {vdd})
vf fsource 0 pwl(0 {vdd} 1n {vdd} 1001n 0)
rw wsource w 1k
rf fsource f 1k
cw w 0 10f   $ estimated wire load
cf f 0 10f   $ estimated wire load

* write-0 into a cell holding qb=1
* Each write has its own instance, so the two margins come from separate
* mismatch draws.
vbl0 bl0source 0 0
rbl0 bl0source bl0 1k
x0 bl0 w f vdd 0 bitcell

* write-1 into a cell holding qb=0
vbl1 bl1source 0 {vdd}
rbl1 bl1source bl1 1k
x1 bl1 w f vdd 0 bitcell

.ic v(x0.qb)={vdd} v(x0.q)=0 v(x1.qb)=0 v(x1.q)={vdd}
.save v(w) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb)

.control
set num_threads=1
* a 0.5 ns step limit reads within 0.2 mV of a 0.2 ns limit at 60 % of the cpu time
tran 100p 1002n 0 0.5n
wrdata wm.txt v(w) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb)
.endc
.end
