.subckt sense_amp bl rbl sae pre_b out outb vdd vss

* tail
xtail tail sae vss vss sg13_lv_nmos w=0.30u l=0.50u   $ weak, so the pair integrates longer before the bled drains reach the latch threshold

* input pair, drawn mirrored
xinb db bl tail vss sg13_lv_nmos w=3.20u l=0.50u      $ 1.6 um2, its channel charge sets most of the read energy and its area the offset
xinr dr rbl tail vss sg13_lv_nmos w=3.20u l=0.50u     $ 1.6 um2, its channel charge sets most of the read energy and its area the offset

* the inner dummy finger at each end of the pair, gate and far side on vss
xdt tail vss vss vss sg13_lv_nmos w=0.80u l=0.50u
xdb tail vss vss vss sg13_lv_nmos w=0.80u l=0.50u

* cross-coupled latch
* db and dr have no reset device. The latch nmos pull them up towards one threshold below the reset
* outputs, so each holds its own nmos threshold and part of the latch mismatch cancels; a reset to vdd
* raised the offset sigma by a third. The bleed below holds them lower, so the tail is weak.
xnb outb out db vss sg13_lv_nmos w=1.00u l=0.30u      $ largest offset term after the pair, its gate loads the outputs
xnr out outb dr vss sg13_lv_nmos w=1.00u l=0.30u      $ largest offset term after the pair, its gate loads the outputs
xpb outb out vdd vdd sg13_lv_pmos w=0.30u l=0.13u     $ engages late, so small
xpr out outb vdd vdd sg13_lv_pmos w=0.30u l=0.13u     $ engages late, so small

* bleed during the precharge
* A write-0 swings bl rail to rail, and the pair's gate-drain charge then pumps the floating db
* above vdd while dr stays put, which turned the first read after a write into a wrong decision.
* A weak path to vss while the lines are precharged lets the latch nmos settle db and dr again
* from above. An equalizer in its place, or a tail held at vdd, raised the offset sigma by a third.
* The switch is minimum size and the long device's gate never moves, so pre_b carries little load.
xbsb db pre_b bx vdd sg13_lv_pmos w=0.15u l=0.13u      $ switch
xbrb bx vss vss vdd sg13_lv_pmos w=0.15u l=4.00u       $ sets the bleed under 1 ua
xbsr dr pre_b rx vdd sg13_lv_pmos w=0.15u l=0.13u      $ switch
xbrr rx vss vss vdd sg13_lv_pmos w=0.15u l=4.00u       $ sets the bleed under 1 ua

* reset while sae is low
xrb outb sae vdd vdd sg13_lv_pmos w=0.20u l=0.13u     $ restores outb well inside the low phase
xrr out sae vdd vdd sg13_lv_pmos w=0.20u l=0.13u      $ restores out well inside the low phase

.ends
