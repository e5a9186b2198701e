retbit checkerboard held through 0.8 V standby with the clock stopped, then read
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/retention.sp
.csparam vsup={vdd}

.control
set num_threads=1
tran 100p 316n 0 1n
.endc

.include build/stimuli/retention_measure.sp
.end
