retbit own word at each of the 16 addresses, written then read back
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/addressing.sp
.csparam vsup={vdd}

.control
set num_threads=1
tran 100p 325n 0 1n
.endc

.include build/stimuli/addressing_measure.sp
.end
