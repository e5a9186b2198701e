retbit read cycle waveforms for the datasheet, column 0, slowest row
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/access.sp
.csparam vsup={vdd}
.save v(clk) v(xdut.w0) v(xdut.w15) v(xdut.rwl) v(xdut.sae) v(xdut.xarray.xcol0.bl)
.save v(xdut.xarray.xcol0.rbl) v(xdut.xctl.replica) v(q0)

* cycles 2 and 3 read row 0 (all 1) and row 15 (all 0)
.control
set num_threads=1
tran 5p 40n 0 200p
linearize
wrdata waves.txt v(clk) v(xdut.w0) v(xdut.w15) v(xdut.rwl) v(xdut.sae) v(xdut.xarray.xcol0.bl)
+ v(xdut.xarray.xcol0.rbl) v(xdut.xctl.replica) v(q0)
.endc
.end
