one-cell hold leakage in both states
.csparam vsup={vdd}

* cell written to qb=0
vdd0 vdd0 0 {vdd}
vbl0 bls0 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3n 0 3.1n {vdd})
vw0 ws0 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
vf0 fs0 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
rbl0 bls0 bl0 1k
rw0 ws0 w0 1k
rf0 fs0 f0 1k
x0 bl0 w0 f0 vdd0 0 bitcell

* cell written to qb=1
vdd1 vdd1 0 {vdd}
vbl1 bls1 0 {vdd}
vw1 ws1 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
vf1 fs1 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
rbl1 bls1 bl1 1k
rw1 ws1 w1 1k
rf1 fs1 f1 1k
x1 bl1 w1 f1 vdd1 0 bitcell

* start each cell in the opposite state so that the write has to flip it
.ic v(x0.qb)={vdd} v(x0.q)=0 v(x1.qb)=0 v(x1.q)={vdd}

.save v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) i(vdd0) i(vbl0) i(vf0) i(vdd1) i(vbl1) i(vf1)

.control
set num_threads=1
tran 20p 30n 0 50p
let supply0 = -(i(vdd0) + i(vbl0) + i(vf0))
let supply1 = -(i(vdd1) + i(vbl1) + i(vf1))
let last = length(time) - 1
let q0 = v(x0.q)[last]
let qb0 = v(x0.qb)[last]
let q1 = v(x1.q)[last]
let qb1 = v(x1.qb)[last]

* report only if each state lies within 10 % of a rail
let low = 0.1*vsup
let high = 0.9*vsup
if (qb0 < low) & (q0 > high) & (qb1 > high) & (q1 < low)
  let na0 = supply0[last]*1e9
  let na1 = supply1[last]*1e9
  echo "leak_na_q0 = $&na0"
  echo "leak_na_q1 = $&na1"
else
  echo "error: cell state not at the rails, qb0 $&qb0 q0 $&q0 qb1 $&qb1 q1 $&q1"
end
.endc
.end
