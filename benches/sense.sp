retbit two columns with their row drivers and control timing, write at speed and read margin
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/sense.sp
.csparam vsup={vdd}

* the trapezoidal rule: 15 % less cpu time than the project's gear, within about 3 % of a 2 ps reference
* on the differential, lower on BL at ff_hot (design notes)
.option method=trap

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* predecode, the row driver of row 3, the replica rows and control as in the macro; the sources
* stand for the input latches, so each input changes once a cycle, in the low phase
xpre a0 a1 a2 a3 wr low0 low1 low2 low3 high0 high1 high2 high3 wr_b vdd 0 predecode
xrow3 row_en low3 high0 wr w3 f3 vdd 0 row_driver
xreplicas row_en wr wr_b rwl frep vdd 0 row_replicas
xctl clk en wen rwl frep row_en wr pre_b wden sae vdd 0 control

* the 15 other row drivers as the gate loads they put on row_en, the predecode lines and wr;
* their rows stay closed
.subckt gate_load in vdd vss wn=1u wp=1u
xn vss in vss vss sg13_lv_nmos w={wn} l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends
xlrow_en row_en vdd 0 gate_load wn={15*0.90u} wp={15*0.60u}
xlwr wr vdd 0 gate_load wn={15*1.60u} wp={15*1.60u}
xllow0 low0 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow1 low1 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow2 low2 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xllow3 low3 vdd 0 gate_load wn={3*0.90u} wp={3*0.60u}
xlhigh0 high0 vdd 0 gate_load wn={3*0.90u} wp={3*0.60u}
xlhigh1 high1 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xlhigh2 high2 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}
xlhigh3 high3 vdd 0 gate_load wn={4*0.90u} wp={4*0.60u}

* two columns under test on one row: bit 0 writes 0 over a 1, bit 1 writes 1 over a 0, then
* both are read, so one cycle of each kind covers read-0 and read-1
xcol0 0 0 0 w3 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd f3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl pre_b wden sae d0 q0 vdd 0 column
xcol1 0 0 0 w3 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd f3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl pre_b wden sae d1 q1 vdd 0 column
xqload0 qn0 q0 vload 0 sg13g2_inv_1
xqload1 qn1 q1 vload 0 sg13g2_inv_1
cq0 q0 0 10f
cq1 q1 0 10f

* the other 14 columns on the row used, on rwl and on the column controls, as merged gate
* loads with 14 times the wire of one extracted column; each device is 14 copies of the gate it
* stands for, so the row and control drivers see the macro's load
.subckt other_cells w f vdd vss
xa1 vdd w vdd vss sg13_lv_nmos w={14*0.15u} l=0.25u
xa3 vss f vss vss sg13_lv_nmos w={14*0.70u} l=0.13u
xa2 vdd f vdd vdd sg13_lv_pmos w={14*0.20u} l=0.13u
.ends
.subckt other_references rwl vdd vss
xa1 vdd rwl vdd vss sg13_lv_nmos w={14*0.15u} l=0.25u
xs1 vdd rwl vdd vss sg13_lv_nmos w={14*0.15u} l=0.25u
.ends
.subckt other_columns pre_b wden sae vdd vss
xpre vdd pre_b vdd vdd sg13_lv_pmos w={14*1.80u} l=0.13u
xwdp vdd wden vdd vdd sg13_lv_pmos w={14*0.45u} l=0.13u
xwdn vss wden vss vss sg13_lv_nmos w={14*0.55u} l=0.13u
xsap vdd sae vdd vdd sg13_lv_pmos w={14*0.40u} l=0.13u
xsan vss sae vss vss sg13_lv_nmos w={14*0.30u} l=0.50u
.ends
xother3 w3 f3 vdd 0 other_cells
xotherref rwl vdd 0 other_references
cw3 w3 0 31.5f
cf3 f3 0 40.6f
crwl rwl 0 19.2f
xothercolumns pre_b wden sae vdd 0 other_columns
cpre_b pre_b 0 37.9f
cwden wden 0 41.2f
csae sae 0 38.9f

* the cells of row 3 start holding the opposite of what is written
.ic v(xcol0.xcells.x3.qb)={vdd} v(xcol0.xcells.x3.q)=0
.ic v(xcol1.xcells.x3.qb)=0 v(xcol1.xcells.x3.q)={vdd}

.save v(clk) v(sae) v(q0) v(q1) v(w3) v(f3) v(xcol0.bl) v(xcol0.rbl) v(xcol1.bl) v(xcol1.rbl)
.save v(xcol0.xcells.x3.qb) v(xcol1.xcells.x3.qb)

* edges at 1.5 ns (write) and 11.5 ns (read)
* the 100 ps step limit keeps a mismatch sample at ss_cold from stopping with 'timestep too small'
* both cells must still hold their bits after the read, so a read that disturbs a cell is an error
.control
set num_threads=1
tran 10p 16n 0 100p
let half = vsup / 2
meas tran tsae when v(sae)=$&half rise=1
let line0 = v(xcol0.bl) - v(xcol0.rbl)
let line1 = v(xcol1.bl) - v(xcol1.rbl)
meas tran diff0 find line0 at=$&tsae
meas tran diff1 find line1 at=$&tsae
meas tran bl0 find v(xcol0.bl) at=$&tsae
meas tran wpulse trig v(f3) val=$&half fall=1 targ v(f3) val=$&half rise=1
meas tran rpulse trig v(w3) val=$&half rise=2 targ v(w3) val=$&half fall=2
meas tran written0 find v(xcol0.xcells.x3.qb) at=11.4n
meas tran written1 find v(xcol1.xcells.x3.qb) at=11.4n
meas tran qread0 find v(q0) at=15.5n
meas tran qread1 find v(q1) at=15.5n
meas tran held0 find v(xcol0.xcells.x3.qb) at=15.9n
meas tran held1 find v(xcol1.xcells.x3.qb) at=15.9n
meas tran qb_dip1 min v(xcol1.xcells.x3.qb) from=11.5n to=15.9n

* sae must come in the read cycle only
let misplaced = (tsae lt 11.5n) + (tsae gt 16n)
let errors = (written0 gt 0.1 * vsup) + (written1 lt 0.9 * vsup)
let errors = errors + (qread0 gt 0.1 * vsup) + (qread1 lt 0.9 * vsup) + misplaced
let errors = errors + (held0 gt 0.1 * vsup) + (held1 lt 0.9 * vsup)
let margin = -diff0
if diff1 < margin
  let margin = diff1
end
let differential = margin * 1e3
let wpulse_ns = wpulse * 1e9
let rpulse_ns = rpulse * 1e9
echo "differential_mv = $&differential"
echo "write_errors = $&errors"
echo "t_wpulse_ns = $&wpulse_ns"
echo "t_rpulse_ns = $&rpulse_ns"
echo "qb_read1_min_v = $&qb_dip1"
echo "bl_read0_v = $&bl0"
.endc
.end
