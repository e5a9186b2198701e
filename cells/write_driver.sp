.subckt write_driver bl rbl d wden vdd vss

* enable inverter
xwi wdenb wden vdd vdd sg13_lv_pmos w=0.30u l=0.13u   $ small local inverter
xwn wdenb wden vss vss sg13_lv_nmos w=0.15u l=0.13u   $ small local inverter

* pull-down gate, high for a write-0
xnp1 nx d vdd vdd sg13_lv_pmos w=0.60u l=0.13u        $ series pmos of the nor, twice the single width
xnp2 ngate wdenb nx vdd sg13_lv_pmos w=0.60u l=0.13u  $ series pmos of the nor, twice the single width
xnn1 ngate d vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, only turns the driver off
xnn2 ngate wdenb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only turns the driver off

xdn bl ngate vss vss sg13_lv_nmos w=1.00u l=0.13u     $ pulls 20 fF below 0.1 V in 0.3 ns at ss_cold against the cell m1

* rbl balance, an off copy of the driver less the reference cell's a1
* The amplifier's kickback is common to both lines, and unequal line loads turn it into offset.
xbal rbl vss vss vss sg13_lv_nmos w=0.85u l=0.13u

.ends
