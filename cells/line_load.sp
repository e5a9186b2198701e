.subckt line_load bl rbl vss

* gate capacitance on each line, so the read pulse that the row path needs leaves the swing
* within the amplifier's input range
xcbl vss bl vss vss sg13_lv_nmos w=1.30u l=1.00u
xcrbl vss rbl vss vss sg13_lv_nmos w=1.30u l=1.00u

.ends
