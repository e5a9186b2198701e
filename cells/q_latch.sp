.subckt q_latch out outb q vdd vss

* input inverters, equal loads on out and outb whatever q holds
xsp set outb vdd vdd sg13_lv_pmos w=0.60u l=0.13u     $ light load on the amplifier, fast enough for the nor
xsn set outb vss vss sg13_lv_nmos w=0.30u l=0.13u     $ light load on the amplifier, fast enough for the nor
xrp reset out vdd vdd sg13_lv_pmos w=0.60u l=0.13u    $ light load on the amplifier, fast enough for the nor
xrn reset out vss vss sg13_lv_nmos w=0.30u l=0.13u    $ light load on the amplifier, fast enough for the nor

* nor set-reset latch
xa1 ax reset vdd vdd sg13_lv_pmos w=0.60u l=0.13u     $ series pmos of the nor
xa2 qi qb ax vdd sg13_lv_pmos w=0.60u l=0.13u         $ series pmos of the nor
xa3 qi reset vss vss sg13_lv_nmos w=0.30u l=0.13u     $ overrides the stored one on a read 0
xa4 qi qb vss vss sg13_lv_nmos w=0.15u l=0.13u        $ keeper only
xb1 bx set vdd vdd sg13_lv_pmos w=0.60u l=0.13u       $ series pmos of the nor
xb2 qb qi bx vdd sg13_lv_pmos w=0.60u l=0.13u         $ series pmos of the nor
xb3 qb set vss vss sg13_lv_nmos w=0.30u l=0.13u       $ overrides the stored zero on a read 1
xb4 qb qi vss vss sg13_lv_nmos w=0.15u l=0.13u        $ keeper only

* output buffer, one kit inverter and 10 fF
xbp q qb vdd vdd sg13_lv_pmos w=0.60u l=0.13u         $ drives about 14 fF in about 0.1 ns
xbn q qb vss vss sg13_lv_nmos w=0.30u l=0.13u         $ drives about 14 fF in about 0.1 ns
xdp qd qi vdd vdd sg13_lv_pmos w=0.60u l=0.13u        $ dummy buffer, equal latch loads
xdn qd qi vss vss sg13_lv_nmos w=0.30u l=0.13u        $ dummy buffer, equal latch loads

.ends
