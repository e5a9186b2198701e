retbit whole macro for the model's access time, every bit of the slow row read against the opposite Q
.include cells/retbit.sp
.include cells/array.sp
.include cells/column.sp
.include cells/bitcolumn.sp
.include build/stimuli/model_access.sp
.csparam vsup={vdd}

.control
set num_threads=1
tran 5p 25.5n 0 1n
.endc

.include build/stimuli/model_access_measure.sp

* columns 0 (reads 1) and 1 (reads 0) for the datasheet's comparison with the model
.control
setplot tran1
linearize v(clk) v(xdut.sae) v(xdut.w15) v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.rbl) v(xdut.xarray.xcol1.bl) v(xdut.xarray.xcol1.rbl) v(q0) v(q1)
wrdata lines.txt v(clk) v(xdut.sae) v(xdut.w15) v(xdut.xarray.xcol0.bl) v(xdut.xarray.xcol0.rbl) v(xdut.xarray.xcol1.bl) v(xdut.xarray.xcol1.rbl) v(q0) v(q1)
.endc
.end
