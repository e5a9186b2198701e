.subckt input_latch d clk q vdd vss

* local clock complement
xm1 clkb clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u   $ drives two latch gates only
xm2 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum

* input stage, open while clk is low
xm3 n1 clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u     $ series pair, sets setup time
xm4 x d n1 vdd sg13_lv_pmos w=0.45u l=0.13u         $ series pair, sets setup time
xm5 x d n2 vss sg13_lv_nmos w=0.30u l=0.13u         $ series pair, sets setup time
xm6 n2 clkb vss vss sg13_lv_nmos w=0.30u l=0.13u    $ series pair, sets setup time

* output inverter
xm7 q x vdd vdd sg13_lv_pmos w=0.60u l=0.13u        $ drives predecode gates and wire
xm8 q x vss vss sg13_lv_nmos w=0.30u l=0.13u        $ drives predecode gates and wire

* keeper, closed while clk is high
xm9 n3 clkb vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ minimum, never fights the input
xm10 x q n3 vdd sg13_lv_pmos w=0.15u l=0.13u        $ minimum, never fights the input
xm11 x q n4 vss sg13_lv_nmos w=0.15u l=0.13u        $ minimum, never fights the input
xm12 n4 clk vss vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum, never fights the input

.ends
