.subckt refcell rbl rwl vdd vss

* read stack with the storage gate tied high
xa1 rbl rwl na vss sg13_lv_nmos w=0.15u l=0.25u   $ copy of the cell's a1
xs1 na rwl nb vss sg13_lv_nmos w=0.15u l=0.44u    $ length set for half the cell current at tt
xm3 nb vdd n1 vss sg13_lv_nmos w=0.70u l=0.13u    $ copy of the cell's m3
xa3 n1 vdd vss vss sg13_lv_nmos w=0.70u l=0.13u   $ copy of the cell's a3

.ends
