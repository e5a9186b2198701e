.subckt dummy_cell bl vdd vss cells=1

* bitline diffusions of the given number of cells, gates off
* one wide device carries their drain areas given explicitly, which matches the charge of
* separate devices within 1 %, and cuts simulation time
xa1 bl vss vss vss sg13_lv_nmos w={cells*0.15u} l=0.25u
+ ad={cells*0.15u*0.34u} as={cells*0.15u*0.34u} pd={cells*2*(0.15u+0.34u)} ps={cells*2*(0.15u+0.34u)}  $ copies of the cell's a1
xa2 bl vdd vdd vdd sg13_lv_pmos w={cells*0.20u} l=0.13u
+ ad={cells*0.20u*0.34u} as={cells*0.20u*0.34u} pd={cells*2*(0.20u+0.34u)} ps={cells*2*(0.20u+0.34u)}  $ copies of the cell's a2

.ends
