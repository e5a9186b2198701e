.subckt precharge bl rbl pre_b vdd

xpbl bl pre_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u    $ restores 20 fF from 0 V well inside the low phase at ss_cold
xprbl rbl pre_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ same as the bl device so both lines see equal loads
xeq bl pre_b rbl vdd sg13_lv_pmos w=0.30u l=0.13u     $ equalizer, removes the last few mV between the lines

.ends
