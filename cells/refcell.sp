.subckt refcell rbl rwl vdd vss

* read stack with the storage gate tied high
* The series device has a1's own geometry, so the ratio follows the cell over corners, and the
* narrower m3 and a3 set it just under one half, so that it stays within 0.45 to 0.55 of the
* cell at every corner and crossing.
xa1 rbl rwl na vss sg13_lv_nmos w=0.15u l=0.25u   $ copy of the cell's a1
xs1 na rwl nb vss sg13_lv_nmos w=0.15u l=0.25u    $ copy of the cell's a1
xm3 nb vdd n1 vss sg13_lv_nmos w=0.27u l=0.13u    $ the cell's m3 at its length, width sets the ratio
xa3 n1 vdd vss vss sg13_lv_nmos w=0.27u l=0.13u   $ the cell's a3 at its length, width sets the ratio

.ends
