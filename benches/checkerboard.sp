retbit checkerboard and inverse, 64 cycles at 100 MHz
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/checkerboard.sp
.csparam vsup={vdd}

* the trapezoidal rule: 15 % less cpu time than the project's gear, within about 3 % of a 2 ps reference
* on the differential, lower on BL at ff_hot (design notes)
* xmu=0.4 damps it slightly: undamped, a 0.25 ns step over the falling W of the first write at ff_hot
* rang the written cell back to its old state, which gear and a 20 ps step limit do not (design notes)
.option method=trap xmu=0.4

.control
set num_threads=1
tran 100p 645n 0 1n
.endc

.include build/stimuli/checkerboard_measure.sp
.end
