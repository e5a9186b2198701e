off-current of one device against channel length
* written by benches/offcurrent.py
vdd vdd 0 {vdd}

* nmos off, drain at vdd, 1 um wide, per um
vn130 vdd dn130 0
xn130 dn130 0 0 0 sg13_lv_nmos w=1u l=130n
vn150 vdd dn150 0
xn150 dn150 0 0 0 sg13_lv_nmos w=1u l=150n
vn180 vdd dn180 0
xn180 dn180 0 0 0 sg13_lv_nmos w=1u l=180n
vn200 vdd dn200 0
xn200 dn200 0 0 0 sg13_lv_nmos w=1u l=200n
vn250 vdd dn250 0
xn250 dn250 0 0 0 sg13_lv_nmos w=1u l=250n
vn300 vdd dn300 0
xn300 dn300 0 0 0 sg13_lv_nmos w=1u l=300n
vn400 vdd dn400 0
xn400 dn400 0 0 0 sg13_lv_nmos w=1u l=400n
vn600 vdd dn600 0
xn600 dn600 0 0 0 sg13_lv_nmos w=1u l=600n
vn1000 vdd dn1000 0
xn1000 dn1000 0 0 0 sg13_lv_nmos w=1u l=1000n

* pmos off, drain at vss, 1 um wide, per um
vp130 sp130 0 0
xp130 sp130 vdd vdd vdd sg13_lv_pmos w=1u l=130n
vp150 sp150 0 0
xp150 sp150 vdd vdd vdd sg13_lv_pmos w=1u l=150n
vp180 sp180 0 0
xp180 sp180 vdd vdd vdd sg13_lv_pmos w=1u l=180n
vp200 sp200 0 0
xp200 sp200 vdd vdd vdd sg13_lv_pmos w=1u l=200n
vp250 sp250 0 0
xp250 sp250 vdd vdd vdd sg13_lv_pmos w=1u l=250n
vp300 sp300 0 0
xp300 sp300 vdd vdd vdd sg13_lv_pmos w=1u l=300n
vp400 sp400 0 0
xp400 sp400 vdd vdd vdd sg13_lv_pmos w=1u l=400n
vp600 sp600 0 0
xp600 sp600 vdd vdd vdd sg13_lv_pmos w=1u l=600n
vp1000 sp1000 0 0
xp1000 sp1000 vdd vdd vdd sg13_lv_pmos w=1u l=1000n

* nmos off, drain at vdd, minimum width, per device
vn130_narrow vdd dn130_narrow 0
xn130_narrow dn130_narrow 0 0 0 sg13_lv_nmos w=0.15u l=130n
vn150_narrow vdd dn150_narrow 0
xn150_narrow dn150_narrow 0 0 0 sg13_lv_nmos w=0.15u l=150n
vn180_narrow vdd dn180_narrow 0
xn180_narrow dn180_narrow 0 0 0 sg13_lv_nmos w=0.15u l=180n
vn200_narrow vdd dn200_narrow 0
xn200_narrow dn200_narrow 0 0 0 sg13_lv_nmos w=0.15u l=200n
vn250_narrow vdd dn250_narrow 0
xn250_narrow dn250_narrow 0 0 0 sg13_lv_nmos w=0.15u l=250n
vn300_narrow vdd dn300_narrow 0
xn300_narrow dn300_narrow 0 0 0 sg13_lv_nmos w=0.15u l=300n
vn400_narrow vdd dn400_narrow 0
xn400_narrow dn400_narrow 0 0 0 sg13_lv_nmos w=0.15u l=400n
vn600_narrow vdd dn600_narrow 0
xn600_narrow dn600_narrow 0 0 0 sg13_lv_nmos w=0.15u l=600n
vn1000_narrow vdd dn1000_narrow 0
xn1000_narrow dn1000_narrow 0 0 0 sg13_lv_nmos w=0.15u l=1000n

* pmos off, drain at vss, minimum width, per device
vp130_narrow sp130_narrow 0 0
xp130_narrow sp130_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=130n
vp150_narrow sp150_narrow 0 0
xp150_narrow sp150_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=150n
vp180_narrow sp180_narrow 0 0
xp180_narrow sp180_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=180n
vp200_narrow sp200_narrow 0 0
xp200_narrow sp200_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=200n
vp250_narrow sp250_narrow 0 0
xp250_narrow sp250_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=250n
vp300_narrow sp300_narrow 0 0
xp300_narrow sp300_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=300n
vp400_narrow sp400_narrow 0 0
xp400_narrow sp400_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=400n
vp600_narrow sp600_narrow 0 0
xp600_narrow sp600_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=600n
vp1000_narrow sp1000_narrow 0 0
xp1000_narrow sp1000_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=1000n

.save i(vn130) i(vn150) i(vn180) i(vn200) i(vn250) i(vn300) i(vn400) i(vn600) i(vn1000) i(vp130) i(vp150) i(vp180) i(vp200) i(vp250) i(vp300) i(vp400) i(vp600) i(vp1000) i(vn130_narrow) i(vn150_narrow) i(vn180_narrow) i(vn200_narrow) i(vn250_narrow) i(vn300_narrow) i(vn400_narrow) i(vn600_narrow) i(vn1000_narrow) i(vp130_narrow) i(vp150_narrow) i(vp180_narrow) i(vp200_narrow) i(vp250_narrow) i(vp300_narrow) i(vp400_narrow) i(vp600_narrow) i(vp1000_narrow)

.control
set num_threads=1
tran 10p 1n 0 100p
let last = length(time) - 1
let n130 = i(vn130)[last]*1e9
echo "ioff_na_n130 = $&n130"
let n150 = i(vn150)[last]*1e9
echo "ioff_na_n150 = $&n150"
let n180 = i(vn180)[last]*1e9
echo "ioff_na_n180 = $&n180"
let n200 = i(vn200)[last]*1e9
echo "ioff_na_n200 = $&n200"
let n250 = i(vn250)[last]*1e9
echo "ioff_na_n250 = $&n250"
let n300 = i(vn300)[last]*1e9
echo "ioff_na_n300 = $&n300"
let n400 = i(vn400)[last]*1e9
echo "ioff_na_n400 = $&n400"
let n600 = i(vn600)[last]*1e9
echo "ioff_na_n600 = $&n600"
let n1000 = i(vn1000)[last]*1e9
echo "ioff_na_n1000 = $&n1000"
let p130 = i(vp130)[last]*1e9
echo "ioff_na_p130 = $&p130"
let p150 = i(vp150)[last]*1e9
echo "ioff_na_p150 = $&p150"
let p180 = i(vp180)[last]*1e9
echo "ioff_na_p180 = $&p180"
let p200 = i(vp200)[last]*1e9
echo "ioff_na_p200 = $&p200"
let p250 = i(vp250)[last]*1e9
echo "ioff_na_p250 = $&p250"
let p300 = i(vp300)[last]*1e9
echo "ioff_na_p300 = $&p300"
let p400 = i(vp400)[last]*1e9
echo "ioff_na_p400 = $&p400"
let p600 = i(vp600)[last]*1e9
echo "ioff_na_p600 = $&p600"
let p1000 = i(vp1000)[last]*1e9
echo "ioff_na_p1000 = $&p1000"
let n130_narrow = i(vn130_narrow)[last]*1e9
echo "ioff_na_n130_narrow = $&n130_narrow"
let n150_narrow = i(vn150_narrow)[last]*1e9
echo "ioff_na_n150_narrow = $&n150_narrow"
let n180_narrow = i(vn180_narrow)[last]*1e9
echo "ioff_na_n180_narrow = $&n180_narrow"
let n200_narrow = i(vn200_narrow)[last]*1e9
echo "ioff_na_n200_narrow = $&n200_narrow"
let n250_narrow = i(vn250_narrow)[last]*1e9
echo "ioff_na_n250_narrow = $&n250_narrow"
let n300_narrow = i(vn300_narrow)[last]*1e9
echo "ioff_na_n300_narrow = $&n300_narrow"
let n400_narrow = i(vn400_narrow)[last]*1e9
echo "ioff_na_n400_narrow = $&n400_narrow"
let n600_narrow = i(vn600_narrow)[last]*1e9
echo "ioff_na_n600_narrow = $&n600_narrow"
let n1000_narrow = i(vn1000_narrow)[last]*1e9
echo "ioff_na_n1000_narrow = $&n1000_narrow"
let p130_narrow = i(vp130_narrow)[last]*1e9
echo "ioff_na_p130_narrow = $&p130_narrow"
let p150_narrow = i(vp150_narrow)[last]*1e9
echo "ioff_na_p150_narrow = $&p150_narrow"
let p180_narrow = i(vp180_narrow)[last]*1e9
echo "ioff_na_p180_narrow = $&p180_narrow"
let p200_narrow = i(vp200_narrow)[last]*1e9
echo "ioff_na_p200_narrow = $&p200_narrow"
let p250_narrow = i(vp250_narrow)[last]*1e9
echo "ioff_na_p250_narrow = $&p250_narrow"
let p300_narrow = i(vp300_narrow)[last]*1e9
echo "ioff_na_p300_narrow = $&p300_narrow"
let p400_narrow = i(vp400_narrow)[last]*1e9
echo "ioff_na_p400_narrow = $&p400_narrow"
let p600_narrow = i(vp600_narrow)[last]*1e9
echo "ioff_na_p600_narrow = $&p600_narrow"
let p1000_narrow = i(vp1000_narrow)[last]*1e9
echo "ioff_na_p1000_narrow = $&p1000_narrow"
.endc
.end
