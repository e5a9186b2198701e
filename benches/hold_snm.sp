hold butterfly of one bitcell in standby, clock stopped and every row closed
.csparam vsup={vstandby}
vdd vdd 0 {vstandby}
vbl bl 0 {vstandby}
vw w 0 0
vf f 0 {vstandby}
x1 bl w f vdd 0 bitcell
.include benches/butterfly.sp
.end
