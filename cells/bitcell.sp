.subckt bitcell bl w f vdd vss

* left inverter, opened by a3 when f is low
xm1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.30u   $ long channel keeps it weak for write-0 and cuts its off-current
xm3 qb q n1 vss sg13_lv_nmos w=0.70u l=0.13u    $ stack twice as strong as a1 at sf_cold
xa3 n1 f vss vss sg13_lv_nmos w=0.70u l=0.13u   $ stack twice as strong as a1 at sf_cold

* right inverter
xm2 q qb vdd vdd sg13_lv_pmos w=0.30u l=0.13u   $ strong pull-up keeps the trip point high for read snm and write-0
xm4 q qb vss vss sg13_lv_nmos w=0.20u l=0.13u   $ above minimum for snm sigma

* access
xa1 bl w qb vss sg13_lv_nmos w=0.15u l=0.25u    $ long channel holds the read current near 40 ua
xa2 bl f qb vdd sg13_lv_pmos w=0.20u l=0.13u    $ above minimum for write-0 margin

.ends
