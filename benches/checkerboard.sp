retbit checkerboard and inverse, 64 cycles at 100 MHz
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/checkerboard.sp
.csparam vsup={vdd}

* the trapezoidal rule: 15 % less cpu time than the project's gear, within about 3 % of a 2 ps reference
* on the differential, lower on BL at ff_hot (design notes)
.option method=trap

.control
set num_threads=1
tran 100p 645n 0 1n
.endc

.include build/stimuli/checkerboard_measure.sp
.end
