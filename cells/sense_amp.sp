.subckt sense_amp bl rbl sae out outb vdd vss

* tail
xtail tail sae vss vss sg13_lv_nmos w=0.40u l=0.30u   $ weak, so the pair integrates near weak inversion, and still decides in 0.7 ns at ss_cold

* input pair, drawn mirrored
xinb db bl tail vss sg13_lv_nmos w=4.00u l=0.50u      $ 2 um2 for offset, its channel charge sets most of the read energy
xinr dr rbl tail vss sg13_lv_nmos w=4.00u l=0.50u     $ 2 um2 for offset, its channel charge sets most of the read energy

* cross-coupled latch
* db and dr have no reset device. They settle one latch threshold below the reset outputs, which
* cancels most of the latch nmos threshold mismatch, and a reset to vdd raised the offset sigma by a third.
xnb outb out db vss sg13_lv_nmos w=1.00u l=0.30u      $ largest offset term after the pair, its gate loads the outputs
xnr out outb dr vss sg13_lv_nmos w=1.00u l=0.30u      $ largest offset term after the pair, its gate loads the outputs
xpb outb out vdd vdd sg13_lv_pmos w=0.30u l=0.13u     $ engages late, so small
xpr out outb vdd vdd sg13_lv_pmos w=0.30u l=0.13u     $ engages late, so small

* reset while sae is low
xrb outb sae vdd vdd sg13_lv_pmos w=0.20u l=0.13u     $ restores outb well inside the low phase
xrr out sae vdd vdd sg13_lv_pmos w=0.20u l=0.13u      $ restores out well inside the low phase

* rbl load balance
* These copy the write driver's drains on bl, less the reference cell's a1 on rbl. The pair's kickback
* is common to both lines, and unequal line loads turned it into about -4 mV of offset.
xbn rbl vss vss vss sg13_lv_nmos w=0.85u l=0.13u      $ write driver pull-down less the reference a1
xbp rbl vdd vdd vdd sg13_lv_pmos w=0.80u l=0.13u      $ write driver pull-up

.ends
