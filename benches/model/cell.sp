retbit model parameters of the cells: mean read current of a stored 0 and of the reference cell
.csparam vsup={vdd}

* a read pulse of the row path's 50 % width and edges on a line of the column's capacitance
.param pulse = 0.6n
.param edge = 0.15n
.param line = 56f
.csparam pulse_s = {pulse}
.csparam line_f = {line}

vdd vdd 0 {vdd}
vword sword 0 pwl(0 0 0.5n 0 {0.5n + edge/0.8} {vdd} {0.5n + pulse} {vdd} {0.5n + pulse + edge/0.8} 0)
rword sword word 100

* stored 0 (qb low), read with f high
xcell bl word vdd vdd 0 bitcell
cbl bl 0 {line}
.ic v(xcell.qb)=0 v(xcell.q)={vdd} v(bl)={vdd}

xref rbl word vdd 0 refcell
crbl rbl 0 {line}
.ic v(rbl)={vdd}

.control
set num_threads=1
tran 5p 2.5n 0 10p
meas tran bl_end find v(bl) at=2.4n
meas tran rbl_end find v(rbl) at=2.4n
let i_cell_ua = (vsup - bl_end) * line_f / pulse_s * 1e6
let i_ref_ua = (vsup - rbl_end) * line_f / pulse_s * 1e6
let ref_ratio = i_ref_ua / i_cell_ua
echo "i_cell_ua = $&i_cell_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "ref_ratio = $&ref_ratio"
.endc
.end
