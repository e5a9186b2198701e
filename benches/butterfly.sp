* loop break of the butterfly decks, on x1 with vsup as the sweep's end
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
