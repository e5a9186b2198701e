retbit checkerboard and inverse, 64 cycles at 100 MHz
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/checkerboard.sp
.csparam vsup={vdd}

* gear, the project's method: under the trapezoidal rule the 4.8 um column's cells were written at
* ff_hot and then rang back to their old value as W fell, whatever the damping (design notes)

.control
set num_threads=1
tran 100p 645n 0 1n
.endc

.include build/stimuli/checkerboard_measure.sp
.end
