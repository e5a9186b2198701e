retbit energy from vdd over one read cycle, all-0 and all-1 words
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/energy.sp
.save i(vdd)
.csparam vsup={vdd}

* cycle 4 reads the all-1 word and cycle 5 the all-0 word, each after the other
.control
set num_threads=1
tran 100p 65n 0 1n
meas tran charge1 integ i(vdd) from=45n to=55n
meas tran charge0 integ i(vdd) from=55n to=65n
let e1 = -charge1 * vsup * 1e12
let e0 = -charge0 * vsup * 1e12
let worst = e0
if e1 > e0
  let worst = e1
end
echo "e_read1_pj = $&e1"
echo "e_read0_pj = $&e0"
echo "e_read_pj = $&worst"
.endc
.end
