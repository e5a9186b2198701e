.subckt sense_amp bl rbl sae out outb vdd vss wk=0.60u

* tail, weak first and strong once the latch has engaged
* the strong tail follows sae through two local inverters, so the pair integrates near weak inversion before the latch is driven hard
* the latch devices reach the input almost undivided if the strong tail arrives before the latch has engaged
xtail tail sae vss vss sg13_lv_nmos w=0.30u l=1.00u       $ low first-phase current keeps the pair near weak inversion
xtailfast tail saed vss vss sg13_lv_nmos w=2.00u l=0.13u  $ full regeneration current
xd1p sael sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u        $ fast release when sae falls
xd1n sael sae vss vss sg13_lv_nmos w=0.15u l=1.50u        $ long channel holds the strong tail off until the latch engages
xd2p saed sael vdd vdd sg13_lv_pmos w=0.60u l=0.13u       $ drives the strong tail gate
xd2n saed sael vss vss sg13_lv_nmos w=0.30u l=0.13u       $ drives the strong tail gate

* input pair, drawn mirrored
xinb db bl tail vss sg13_lv_nmos w=5.00u l=0.60u          $ 3 um2 for about 4.7 mV pair offset sigma
xinr dr rbl tail vss sg13_lv_nmos w=5.00u l=0.60u         $ 3 um2 for about 4.7 mV pair offset sigma

* kickback compensation
* these gate capacitors return charge to bl and rbl as sae rises, to offset what the pair draws when its channel forms
xkb sae bl sae vss sg13_lv_nmos w={wk} l=0.40u            $ small, because a larger one adds input load and barely moves the offset
xkr sae rbl sae vss sg13_lv_nmos w={wk} l=0.40u           $ small, because a larger one adds input load and barely moves the offset

* cross-coupled latch
xnb outb out db vss sg13_lv_nmos w=6.00u l=0.50u          $ 3 um2, its offset reaches the input divided by only about 1.2
xnr out outb dr vss sg13_lv_nmos w=6.00u l=0.50u          $ 3 um2, its offset reaches the input divided by only about 1.2
xpb outb out vdd vdd sg13_lv_pmos w=3.00u l=0.30u         $ longer channel cuts the length mismatch, width restores the losing side
xpr out outb vdd vdd sg13_lv_pmos w=3.00u l=0.30u         $ longer channel cuts the length mismatch, width restores the losing side

* reset while sae is low
xrb outb sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u         $ restores outb within the precharge phase
xrr out sae vdd vdd sg13_lv_pmos w=0.40u l=0.13u          $ restores out within the precharge phase
xrdb db sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u          $ clears the pair's drains so no decision is remembered
xrdr dr sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u          $ clears the pair's drains so no decision is remembered

.ends
