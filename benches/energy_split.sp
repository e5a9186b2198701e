retbit read energy by block over one read cycle, all-0 and all-1 words
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/energy_split.sp
.save i(vvdd_latch) i(vvdd_decoder) i(vvdd_control) i(vvdd_array)
.csparam vsup={vdd}

* the same cycles as the energy bench: cycle 4 reads the all-1 word and cycle 5 the all-0 word
.control
set num_threads=1
tran 100p 65n 0 1n
foreach block latch decoder control array
  meas tran charge1 integ i(vvdd_$block) from=45n to=55n
  meas tran charge0 integ i(vvdd_$block) from=55n to=65n
  let e1 = -charge1 * vsup * 1e12
  let e0 = -charge0 * vsup * 1e12
  echo "e_read1_{$block}_pj = $&e1"
  echo "e_read0_{$block}_pj = $&e0"
end
.endc
.end
