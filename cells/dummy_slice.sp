.subckt dummy_slice rbl vdd vss

* the cell's a1 and a2 with their gates off, so rbl carries the diffusion of bl row by row
* The far sides are left open in the strip beside the cell, which keeps their leakage off rbl.
xa1 rbl vss na vss sg13_lv_nmos w=0.15u l=0.25u
xa2 rbl vdd pa vdd sg13_lv_pmos w=0.20u l=0.13u

.ends
