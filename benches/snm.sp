read butterfly of one bitcell
.csparam vsup={vdd}
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vw w 0 {vdd}
vf f 0 {vdd}
x1 bl w f vdd 0 bitcell
.include benches/butterfly.sp
.end
