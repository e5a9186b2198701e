retbit one column alone, write and read of both values, and the bl to rbl capacitance ratio
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* controls as the macro drives them, 100 ps edges through the driver's resistance
* cycles of 10 ns from 5 ns: write 0 to row 5, read it, write 1, read it
.param tr = 100p
vw5 w5s 0 pwl(0 0 5.6n 0 {5.6n + tr} {vdd} 6.9n {vdd} {6.9n + tr} 0
+ 15.6n 0 {15.6n + tr} {vdd} 16.1n {vdd} {16.1n + tr} 0
+ 25.6n 0 {25.6n + tr} {vdd} 26.9n {vdd} {26.9n + tr} 0
+ 35.6n 0 {35.6n + tr} {vdd} 36.1n {vdd} {36.1n + tr} 0)
rw5 w5s w5 200
vf5 f5s 0 pwl(0 {vdd} 5.7n {vdd} {5.7n + tr} 0 6.8n 0 {6.8n + tr} {vdd}
+ 25.7n {vdd} {25.7n + tr} 0 26.8n 0 {26.8n + tr} {vdd})
rf5 f5s f5 200
vrwl rwls 0 pwl(0 0 15.6n 0 {15.6n + tr} {vdd} 16.1n {vdd} {16.1n + tr} 0
+ 35.6n 0 {35.6n + tr} {vdd} 36.1n {vdd} {36.1n + tr} 0)
rrwl rwls rwl 200
vpre pres 0 pwl(0 0 5.1n 0 {5.1n + tr} {vdd} 10n {vdd} {10n + tr} 0
+ 15.1n 0 {15.1n + tr} {vdd} 20n {vdd} {20n + tr} 0
+ 25.1n 0 {25.1n + tr} {vdd} 30n {vdd} {30n + tr} 0
+ 35.1n 0 {35.1n + tr} {vdd} 40n {vdd} {40n + tr} 0
+ 45.1n 0 {45.1n + tr} {vdd})
rpre pres pre_b 200
vwden wdens 0 pwl(0 0 5.1n 0 {5.1n + tr} {vdd} 7.2n {vdd} {7.2n + tr} 0
+ 25.1n 0 {25.1n + tr} {vdd} 27.2n {vdd} {27.2n + tr} 0)
rwden wdens wden 200
vsae saes 0 pwl(0 0 16.3n 0 {16.3n + tr} {vdd} 20n {vdd} {20n + tr} 0
+ 36.3n 0 {36.3n + tr} {vdd} 40n {vdd} {40n + tr} 0)
rsae saes sae 200
vd ds 0 pwl(0 0 24.5n 0 {24.5n + tr} {vdd})
rd ds d 500

* other rows hold
vwoff woff 0 0
vfon fon 0 {vdd}

xcol woff woff woff woff woff w5 woff woff woff woff woff woff woff woff woff woff
+ fon fon fon fon fon f5 fon fon fon fon fon fon fon fon fon fon
+ rwl pre_b wden sae d q vdd 0 column
xqload qn q vload 0 sg13g2_inv_1
cq q 0 10f

* equal discharge currents on both lines once the precharge is off, from 45.5 ns
ibl xcol.bl 0 pwl(0 0 45.5n 0 45.6n 10u)
irbl xcol.rbl 0 pwl(0 0 45.5n 0 45.6n 10u)

* row 5 starts holding 1, so the first write is a write-0 over a 1
.ic v(xcol.xcells.x5.qb)={vdd} v(xcol.xcells.x5.q)=0

.control
set num_threads=1
tran 10p 47.5n 0 100p
meas tran qread0 find v(q) at=19.9n
meas tran qread1 find v(q) at=39.9n
meas tran bl_start find v(xcol.bl) at=45.6n
meas tran bl_end find v(xcol.bl) at=47.4n
meas tran rbl_start find v(xcol.rbl) at=45.6n
meas tran rbl_end find v(xcol.rbl) at=47.4n
* largest move of F while W of the same row pulses in the two reads
meas tran f5_high0 max v(f5) from=15.5n to=17n
meas tran f5_low0 min v(f5) from=15.5n to=17n
meas tran f5_high1 max v(f5) from=35.5n to=37n
meas tran f5_low1 min v(f5) from=35.5n to=37n
let f_up = (f5_high0 gt f5_high1) * f5_high0 + (f5_high0 le f5_high1) * f5_high1 - vsup
let f_down = vsup - ((f5_low0 lt f5_low1) * f5_low0 + (f5_low0 ge f5_low1) * f5_low1)
let f_step = ((f_up gt f_down) * f_up + (f_up le f_down) * f_down) * 1000
let errors = (qread0 gt 0.1 * vsup) + (qread1 lt 0.9 * vsup)
let ratio = (rbl_start - rbl_end) / (bl_start - bl_end)
let bl_ff = 10u * 1.8n / (bl_start - bl_end) * 1e15
let rbl_ff = 10u * 1.8n / (rbl_start - rbl_end) * 1e15
echo "column_errors = $&errors"
echo "bl_rbl_cap_ratio = $&ratio"
echo "bl_ff = $&bl_ff"
echo "rbl_ff = $&rbl_ff"
echo "f_step_mv = $&f_step"
.endc
.end
