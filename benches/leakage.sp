retbit array leakage in hold, bl and rbl held at vdd, all-0 then all-1
.include cells/bitcolumn.sp
.csparam vsup={vdd}

* data is written through the bitlines, then every cell holds with f high, w low, bl at vdd
vdd vdd 0 {vdd}
vbl bl 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd})
vw w 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.8n {vdd} 1.9n 0 20n 0 20.2n 0 20.3n {vdd} 21.8n {vdd} 21.9n 0)
vf f 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 1.9n 0 2n {vdd} 20.1n {vdd} 20.2n 0 21.9n 0 22n {vdd})
xarray0 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray1 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray2 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray3 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray4 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray5 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray6 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray7 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray8 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray9 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray10 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray11 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray12 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray13 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray14 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn
xarray15 bl bl w w w w w w w w w w w w w w w w f f f f f f f f f f f f f f f f vdd 0 bitcolumn

.control
set num_threads=1
tran 50p 40n 0 200p
meas tran i0_vdd avg i(vdd) from=15n to=20n
meas tran i0_bl avg i(vbl) from=15n to=20n
meas tran i1_vdd avg i(vdd) from=35n to=40n
meas tran i1_bl avg i(vbl) from=35n to=40n
let leak0 = -(i0_vdd + i0_bl) / 256 * 1e9
let leak1 = -(i1_vdd + i1_bl) / 256 * 1e9
let worst = leak0
if leak1 > leak0
  let worst = leak1
end
.endc

.include build/stimuli/leakage_measure.sp

.control
echo "leak0_na_per_bit = $&leak0"
echo "leak1_na_per_bit = $&leak1"
echo "leak_na_per_bit = $&worst"
.endc
.end
