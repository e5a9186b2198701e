reference cell current against the bitcell read current
vdd vdd 0 {vdd}

* bitlines held at vdd so the currents can be read
vbl bl 0 {vdd}
vrbl rbl 0 {vdd}

vw wsource 0 pwl(0 0 0.5n 0 0.6n {vdd})
rw wsource w 1k
vf f 0 {vdd}

* bitcell holding qb=0, so a read discharges bl
x1 bl w f vdd 0 bitcell
x2 rbl w vdd 0 refcell
.ic v(x1.qb)=0 v(x1.q)={vdd}

.save i(vbl) i(vrbl) v(x1.qb)

.control
set num_threads=1
tran 10p 3n 0 20p
let last = length(time) - 1
let icell = -i(vbl)[last]
let iref = -i(vrbl)[last]
let ratio = iref/icell
let icell_ua = icell*1e6
let iref_ua = iref*1e6
echo "icell_ua = $&icell_ua"
echo "iref_ua = $&iref_ua"
echo "ref_ratio = $&ratio"
.endc
.end
