retbit one column with its row drivers and control timing, read margin and write at speed
.include cells/column.sp
.include cells/bitcolumn.sp
.include benches/stimuli/sense.sp
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* decoder and control as in the macro; the sources stand for the input latches, so each
* input changes once a cycle, in the low phase
xdec a0 a1 a2 a3 row_en wr w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 rwl frep vdd 0 decoder
xctl clk en wen rwl frep row_en wr pre_b wden sae vdd 0 control

* the column under test
xcol w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ rwl pre_b wden sae d0 q vdd 0 column
xqload qn q vload 0 sg13g2_inv_1
cq q 0 10f

* the other 15 columns on the two rows used, on rwl and on the column controls, as merged gate
* loads, with the wire estimates; each device is 15 copies of the gate it stands for, so the row
* and control drivers see the macro's load
.subckt other_cells w f vdd vss
xa1 vdd w vdd vss sg13_lv_nmos w={15*0.15u} l=0.25u
xa3 vss f vss vss sg13_lv_nmos w={15*0.70u} l=0.13u
xa2 vdd f vdd vdd sg13_lv_pmos w={15*0.20u} l=0.13u
.ends
.subckt other_references rwl vdd vss
xa1 vdd rwl vdd vss sg13_lv_nmos w={15*0.15u} l=0.25u
xs1 vdd rwl vdd vss sg13_lv_nmos w={15*0.15u} l=0.44u
.ends
.subckt other_columns pre_b wden sae vdd vss
xpre vdd pre_b vdd vdd sg13_lv_pmos w={15*1.50u} l=0.13u
xwdp vdd wden vdd vdd sg13_lv_pmos w={15*0.45u} l=0.13u
xwdn vss wden vss vss sg13_lv_nmos w={15*0.55u} l=0.13u
xsap vdd sae vdd vdd sg13_lv_pmos w={15*0.40u} l=0.13u
xsan vss sae vss vss sg13_lv_nmos w={15*0.40u} l=0.30u
.ends
xother3 w3 f3 vdd 0 other_cells
xother12 w12 f12 vdd 0 other_cells
xotherref rwl vdd 0 other_references
cw3 w3 0 10f
cf3 f3 0 10f
cw12 w12 0 10f
cf12 f12 0 10f
crwl rwl 0 10f
xothercolumns pre_b wden sae vdd 0 other_columns
cpre_b pre_b 0 10f
cwden wden 0 10f
csae sae 0 10f

* row 3 holds 1 and row 12 holds 0 before they are written
.ic v(xcol.xcells.x3.qb)={vdd} v(xcol.xcells.x3.q)=0
.ic v(xcol.xcells.x12.qb)=0 v(xcol.xcells.x12.q)={vdd}

.save v(clk) v(sae) v(q) v(w3) v(w12) v(f3) v(f12) v(xcol.bl) v(xcol.rbl)
.save v(xcol.xcells.x3.qb) v(xcol.xcells.x12.qb)

* cycles: write 0 to row 3, write 1 to row 12, read row 3, read row 12
* both cells must still hold their bits after the reads, so a read that disturbs a cell is an error
.control
set num_threads=1
tran 10p 45n 0 200p
let half = vsup / 2
let diff = v(xcol.bl) - v(xcol.rbl)
meas tran tsae0 when v(sae)=$&half rise=1
meas tran tsae1 when v(sae)=$&half rise=2
meas tran diff0 find diff at=$&tsae0
meas tran diff1 find diff at=$&tsae1
meas tran bl0 find v(xcol.bl) at=$&tsae0
meas tran rbl1 find v(xcol.rbl) at=$&tsae1
meas tran wpulse0 trig v(f3) val=$&half fall=1 targ v(f3) val=$&half rise=1
meas tran wpulse1 trig v(f12) val=$&half fall=1 targ v(f12) val=$&half rise=1
meas tran rpulse0 trig v(w3) val=$&half rise=2 targ v(w3) val=$&half fall=2
meas tran rpulse1 trig v(w12) val=$&half rise=2 targ v(w12) val=$&half fall=2
meas tran written0 find v(xcol.xcells.x3.qb) at=24.9n
meas tran written1 find v(xcol.xcells.x12.qb) at=24.9n
meas tran qread0 find v(q) at=34.9n
meas tran qread1 find v(q) at=44.9n
meas tran held0 find v(xcol.xcells.x3.qb) at=44.9n
meas tran held1 find v(xcol.xcells.x12.qb) at=44.9n
meas tran qb_dip1 min v(xcol.xcells.x12.qb) from=35n to=40n

* sae must come in the two read cycles only (edges at 25 ns and 35 ns)
let misplaced = (tsae0 lt 25n) + (tsae0 gt 30n) + (tsae1 lt 35n) + (tsae1 gt 40n)
let errors = (written0 gt 0.1 * vsup) + (written1 lt 0.9 * vsup)
let errors = errors + (qread0 gt 0.1 * vsup) + (qread1 lt 0.9 * vsup) + misplaced
let errors = errors + (held0 gt 0.1 * vsup) + (held1 lt 0.9 * vsup)
let margin = -diff0
if diff1 < margin
  let margin = diff1
end
let differential = margin * 1e3
let wpulse = wpulse0
if wpulse1 < wpulse
  let wpulse = wpulse1
end
let wpulse = wpulse * 1e9
let rpulse = rpulse0
if rpulse1 < rpulse
  let rpulse = rpulse1
end
let rpulse = rpulse * 1e9
echo "differential_mv = $&differential"
echo "write_errors = $&errors"
echo "t_wpulse_ns = $&wpulse"
echo "t_rpulse_ns = $&rpulse"
.endc
.end
