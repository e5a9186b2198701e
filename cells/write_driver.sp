.subckt write_driver bl d wden vdd vss

* enable and data gating
xwi wdenb wden vdd vdd sg13_lv_pmos w=0.30u l=0.13u   $ small local inverter
xwn wdenb wden vss vss sg13_lv_nmos w=0.15u l=0.13u   $ small local inverter

* pull-down gate, high for a write-0
xnp1 nx d vdd vdd sg13_lv_pmos w=0.60u l=0.13u        $ series pmos of the nor, twice the single width
xnp2 ngate wdenb nx vdd sg13_lv_pmos w=0.60u l=0.13u  $ series pmos of the nor, twice the single width
xnn1 ngate d vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, only turns the driver off
xnn2 ngate wdenb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only turns the driver off

* pull-up gate, low for a write-1
xpp1 pgate d vdd vdd sg13_lv_pmos w=0.15u l=0.13u     $ minimum, only turns the driver off
xpp2 pgate wden vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, only turns the driver off
xpn1 pgate d px vss sg13_lv_nmos w=0.40u l=0.13u      $ series nmos of the nand
xpn2 px wden vss vss sg13_lv_nmos w=0.40u l=0.13u     $ series nmos of the nand

* bitline drivers
xdn bl ngate vss vss sg13_lv_nmos w=1.00u l=0.13u     $ pulls 20 fF below 0.1 V in 0.3 ns at ss_cold against the cell m1
xup bl pgate vdd vdd sg13_lv_pmos w=0.80u l=0.13u     $ holds bl near vdd while the selected cell shares its charge

.ends
