read butterfly of one bitcell
.csparam vsup={vdd}
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vw w 0 {vdd}
vf f 0 {vdd}
x1 bl w f vdd 0 bitcell

* loop break
* Each storage node is forced in turn through a small resistor while the
* other one is left open, so both halves come from the same instance and
* share one mismatch draw.
vq qforce 0 0
rq qforce x1.q 1e-3
vqb qbforce 0 0
rqb qbforce x1.qb 1e12

.control
set num_threads=1
let stop = vsup

* left half, q to qb
dc vq 0 $&stop 1m
wrdata snm_left.txt v(x1.qb)

* right half, qb to q
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $&stop 1m
wrdata snm_right.txt v(x1.q)
.endc
.end
