.subckt control clk enl wenl rwl frep row_en wr pre_b wden sae vdd vss cextra=0

* replica bitline, precharged while clk is low
* It is half a bitline (8 cell diffusions, half the wire and half the line load) discharged by 8
* reference cells, so it falls at the rate of a full one with 16 and costs half the energy.
* Reference cell count and cextra set the read pulse. Any load added to BL and RBL in the column
* belongs in cextra as well.
xrp replica clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ restores the replica well inside the low phase
xrd replica vdd vss dummy_cell cells=8
crbl replica vss 13.4f  $ half the wire of the extracted bl, 26.9 fF
crblx replica vss {cextra}  $ extra replica load, matches any added bitline load
xrload vss replica vss vss sg13_lv_nmos w=0.65u l=1.00u  $ half the column's line load

* replica read stacks, 8 reference cells on rwl
xrr0 replica rwl vdd vss refcell
xrr1 replica rwl vdd vss refcell
xrr2 replica rwl vdd vss refcell
xrr3 replica rwl vdd vss refcell
xrr4 replica rwl vdd vss refcell
xrr5 replica rwl vdd vss refcell
xrr6 replica rwl vdd vss refcell
xrr7 replica rwl vdd vss refcell

* trip and hold
xrtp read_done replica vdd vdd sg13_lv_pmos w=2.40u l=0.13u  $ wide pmos against a minimum nmos puts the trip high, early in the fall
xrtn read_done replica vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum nmos keeps the trip point high
xrk1 replica read_done keeper vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum keeper, latches a trip until clk falls
xrk2 keeper clk vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum keeper, released for the precharge

* write timer, 8 slow stages from the rising clk of a write
* The 0.6 um channels keep the pulse above 1 ns at ff, 1.32 V and -40 C.
* The timer also closes the row window of a write, so a clock that is already high at power-up
* raises no row for long. It stays still in reads, which the replica ends, to save read energy.
xwt0p delay1 clk vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt0q delay1 wenl vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt0n delay1 clk wts0 vss sg13_lv_nmos w=0.30u l=0.60u  $ series pair at twice the width
xwt0m wts0 wenl vss vss sg13_lv_nmos w=0.30u l=0.60u  $ series pair at twice the width
xwt1p delay2 delay1 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt1n delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt2p delay3 delay2 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt2n delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt3p delay4 delay3 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt3n delay4 delay3 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt4p delay5 delay4 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt4n delay5 delay4 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt5p delay6 delay5 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt5n delay6 delay5 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt6p delay7 delay6 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt6n delay7 delay6 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwt7p clock_late delay7 vdd vdd sg13_lv_pmos w=0.30u l=0.60u  $ long channel for delay, tracks gate speed
xwt7n clock_late delay7 vss vss sg13_lv_nmos w=0.15u l=0.60u  $ long channel for delay, tracks gate speed
xwkp0 write_open clock_late vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives two gate inputs
xwkp1 write_open clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives two gate inputs
xwkn0 write_open clock_late wks1 vss sg13_lv_nmos w=0.30u l=0.13u  $ drives two gate inputs
xwkn1 wks1 clk vss vss sg13_lv_nmos w=0.30u l=0.13u  $ drives two gate inputs

* row enable
* The replica drives the gate directly, two stages sooner than through read_done, because the
* gate delay from the trip to W falling is a read pulse that does not follow the cell current.
xegp0 row_en_b clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ four in series, clk on top
xegp1 row_en_b replica vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ four in series, clk on top
xegp2 row_en_b write_open vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ four in series, clk on top
xegp3 row_en_b enl vdd vdd sg13_lv_pmos w=0.60u l=0.13u  $ four in series, clk on top
xegn0 row_en_b clk egs1 vss sg13_lv_nmos w=1.20u l=0.13u  $ four in series, clk on top
xegn1 egs1 replica egs2 vss sg13_lv_nmos w=1.20u l=0.13u  $ four in series, clk on top
xegn2 egs2 write_open egs3 vss sg13_lv_nmos w=1.20u l=0.13u  $ four in series, clk on top
xegn3 egs3 enl vss vss sg13_lv_nmos w=1.20u l=0.13u  $ four in series, clk on top
xedp row_en row_en_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u  $ 18 row gates and 10 fF of wire
xedn row_en row_en_b vss vss sg13_lv_nmos w=2.00u l=0.13u  $ 18 row gates and 10 fF of wire
crow_en row_en vss 10f  $ estimated wire load, 50 um

* write select
xw1p wenl_b wenl vdd vdd sg13_lv_pmos w=1.20u l=0.13u  $ taper to the wr driver
xw1n wenl_b wenl vss vss sg13_lv_nmos w=0.60u l=0.13u  $ taper to the wr driver
xw2p wr wenl_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u  $ every f gate, both replica rows and the decoder's bus line, settles within the setup
xw2n wr wenl_b vss vss sg13_lv_nmos w=2.00u l=0.13u  $ every f gate, both replica rows and the decoder's bus line, settles within the setup

* sense enable, reads only, once rwl has fallen
* The amplifier's kickback reaches the read cell through a1 while w is high, so sae waits for the
* row to close. rwl stands for every row line, since it is driven from row_en at the same time and
* carries the heavier load.
xslp rwl_low rwl vdd vdd sg13_lv_pmos w=0.40u l=0.13u  $ trips below half, one gate input
xsln rwl_low rwl vss vss sg13_lv_nmos w=0.40u l=0.13u  $ trips below half, one gate input
xsgp0 sae_b rwl_low vdd vdd sg13_lv_pmos w=1.50u l=0.13u  $ rwl_low on top, it comes last
xsgp1 sae_b read_done vdd vdd sg13_lv_pmos w=1.50u l=0.13u  $ rwl_low on top, it comes last
xsgp2 sae_b clk vdd vdd sg13_lv_pmos w=1.50u l=0.13u  $ rwl_low on top, it comes last
xsgn0 sae_b rwl_low sgs1 vss sg13_lv_nmos w=2.00u l=0.13u  $ three in series, fanout of three into the sae driver
xsgn1 sgs1 read_done sgs2 vss sg13_lv_nmos w=2.00u l=0.13u  $ three in series, fanout of three into the sae driver
xsgn2 sgs2 clk vss vss sg13_lv_nmos w=2.00u l=0.13u  $ three in series, fanout of three into the sae driver
xsdp sae sae_b vdd vdd sg13_lv_pmos w=4.00u l=0.13u  $ 16 amplifiers at 2 fF and 2.8 fF of wire each, edge near 70 ps
xsdn sae sae_b vss vss sg13_lv_nmos w=2.00u l=0.13u  $ 16 amplifiers at 2 fF and 2.8 fF of wire each, edge near 70 ps

* precharge, never on while frep is low
xpgp0 idle clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one gate input
xpgp1 idle enl vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one gate input
xpgn0 idle clk pgs1 vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one gate input
xpgn1 pgs1 enl vss vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one gate input
xpfp0 precharge_off idle vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one inverter
xpfp1 precharge_off frep vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one inverter
xpfn0 precharge_off idle pfs1 vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one inverter
xpfn1 pfs1 frep vss vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one inverter
xp1p precharge_on precharge_off vdd vdd sg13_lv_pmos w=0.80u l=0.13u  $ taper to the pre_b driver
xp1n precharge_on precharge_off vss vss sg13_lv_nmos w=0.40u l=0.13u  $ taper to the pre_b driver
xp2p pre_b precharge_on vdd vdd sg13_lv_pmos w=3.00u l=0.13u  $ 48 precharge gates and 10 fF of wire
xp2n pre_b precharge_on vss vss sg13_lv_nmos w=1.50u l=0.13u  $ 48 precharge gates and 10 fF of wire

* write driver enable, released only after frep is back high
xdgp0 write_b clk vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ four in series, drives one gate input
xdgp1 write_b enl vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ four in series, drives one gate input
xdgp2 write_b wenl vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ four in series, drives one gate input
xdgp3 write_b write_open vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ four in series, drives one gate input
xdgn0 write_b clk dgs1 vss sg13_lv_nmos w=0.60u l=0.13u  $ four in series, drives one gate input
xdgn1 dgs1 enl dgs2 vss sg13_lv_nmos w=0.60u l=0.13u  $ four in series, drives one gate input
xdgn2 dgs2 wenl dgs3 vss sg13_lv_nmos w=0.60u l=0.13u  $ four in series, drives one gate input
xdgn3 dgs3 write_open vss vss sg13_lv_nmos w=0.60u l=0.13u  $ four in series, drives one gate input
xdfp0 write_enable write_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one inverter
xdfp1 write_enable frep vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ drives one inverter
xdfn0 write_enable write_b dfs1 vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one inverter
xdfn1 dfs1 frep vss vss sg13_lv_nmos w=0.30u l=0.13u  $ drives one inverter
xd1p wden_b write_enable vdd vdd sg13_lv_pmos w=0.80u l=0.13u  $ taper to the wden driver
xd1n wden_b write_enable vss vss sg13_lv_nmos w=0.40u l=0.13u  $ taper to the wden driver
xd2p wden wden_b vdd vdd sg13_lv_pmos w=3.00u l=0.13u  $ 16 write drivers and 10 fF of wire
xd2n wden wden_b vss vss sg13_lv_nmos w=1.50u l=0.13u  $ 16 write drivers and 10 fF of wire

.ends
