retbit read access at the slowest row, 0s after 1s and 1s after 0s, with idle and write cycles between reads
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/access.sp
.csparam vsup={vdd}

* q.txt is written on the transient's 5 ps output grid, fine enough for the access time
.control
set num_threads=1
tran 5p 85n 0 1n
.endc

* the f lines are measured before access_measure.sp linearizes q into a plot of its own
.include build/stimuli/f_lines_measure.sp
.include build/stimuli/access_measure.sp
.end
