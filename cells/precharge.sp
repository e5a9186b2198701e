.subckt precharge bl rbl pre_b d wden vdd vss

xpbl bl pre_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u    $ restores 20 fF from 0 V well inside the low phase at ss_cold
xprbl rbl pre_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ same as the bl device so both lines see equal loads
xeq bl pre_b rbl vdd sg13_lv_pmos w=0.30u l=0.13u     $ equalizer, removes the last few mV between the lines

* write-1 hold, on while wden and d are both high
xhp1 hold_b d vdd vdd sg13_lv_pmos w=0.15u l=0.13u     $ minimum, only turns the hold off
xhp2 hold_b wden vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, only turns the hold off
xhn1 hold_b d hx vss sg13_lv_nmos w=0.40u l=0.13u      $ series nmos of the nand
xhn2 hx wden vss vss sg13_lv_nmos w=0.40u l=0.13u      $ series nmos of the nand
xhold bl hold_b vdd vdd sg13_lv_pmos w=0.80u l=0.13u   $ holds bl near vdd while the selected cell shares its charge

* rbl balance, an off copy of the hold device
xbal rbl vdd vdd vdd sg13_lv_pmos w=0.80u l=0.13u

.ends
