# retbit verification record

The figures here come from ngspice 45 through `signoff sim` or `signoff run`. The whole-macro
benches (checkerboard, access, addressing, energy, retention and the model bench's macro run)
simulate the 16 columns as extracted from their drawing by Magic (capacitance only, coupling
included), through `build/layout/column.gds`. The decoder, the control block, the replica bitline,
the input latches and the output loads are schematics with estimated wire loads where their wire is
not part of the column. The drawn decoder is checked and simulated alone in
`signoff/decoder.toml` (its extracted netlist in the whole macro is described under "Read energy
by block"). The sense bench holds two
extracted columns with the decoder's blocks (predecode, one row driver, the replica rows) and the
control as schematics. The one-cell benches (snm, wm, hold_snm), the amplifier offset bench and the
array leakage bench use the schematic. signoff reports every row of `signoff/retbit.toml` as "met on
the schematic" because the control block is not drawn. The run that made a figure is named beside
it.

## Stimulus and loads

The whole-macro benches are driven from `build/stimuli/`, written at build time by `python3 -m retbit.stimulus`.
Every input comes from a source with 100 ps edges through 500 ohm. An input holds its value from
0.5 ns before to 0.3 ns after its rising clock edge (the stated setup and hold) and the complement
outside that window. Each Q drives one sg13g2_inv_1 input and 10 fF. Supplies and levels use the
corner's `vdd` and `vstandby`.

The sense bench holds two extracted columns on one row with the predecode, the row driver of that
row, the replica rows and the control block. The other 15 row drivers and 14 columns stand as their
gate loads with 14 times the wire of one extracted column. In one write cycle bit 0 writes 0 over a
1 and bit 1 writes 1 over a 0, and in the next cycle both are read, so each sample holds a write of
both values at speed, a read-0 and a read-1. The column bench drives one extracted column from
sources through 200 ohm with 100 ps edges, as the macro drives W, F, RWL, PRE_b, WDEN, SAE and D.

The offset bench (`python3 -m retbit.offsetbench`, a command bench) runs `benches/offset.sp`: one
amplifier with its Q latch and its load, the line loads of the schematic column, and BL and RBL from
sources through 10 kohm. The amplifier's PRE_b is low at the operating point, so the bleed has
settled the pair drains as at the end of a precharge, and rises before SAE by the least time from
PRE_b rising to SAE rising over the access bench's reads at that corner (sae_after_pre_ps, with the
decoder's schematic): 0.86 ns at tt, 1.36 ns at ss_cold, 0.65 ns at ff_hot, 1.08 ns at sf_cold and
1.14 ns at fs_hot. PRE_b and SAE each come through a kit buffer from a source with 100 ps edges. The
bench bisects the line differential at the flip to a bracket under 0.5 mV. A run at a crossing takes
the time of the corner that it is named after.

The model bench (`python3 -m retbit.modelbench`) runs its decks under the corner's models and the
signoff netlist of the blocks it names, with the extracted column. `benches/model/row.sp` holds
the input latches, predecode, row 15's driver, the replica rows and the control block, with the
other row drivers as gate loads and the 16 columns as their gates on W, F, RWL, PRE_b, WDEN and
SAE plus 16 times the extracted wire of one column on each line. `benches/column.sp` discharges the
extracted column with 10 uA. `benches/model/cell.sp` drives one cell and one reference cell on
lines of that capacitance with a W pulse of the row path's 50% width and edges. `benches/offset.sp`
gives the nominal offset with the corner's PRE_b lead, and `benches/model/sense.sp` the amplifier and Q latch delays at the line
levels of the model's equations. The whole macro (`benches/model/macro.sp`) then reads row 15 after
row 0, with both rows set by .ic to complementary words, so every Q bit changes.

The engine's testbench (`benches/bist.sh`) runs `rtl/march.sv` over the model in Icarus Verilog,
one simulation a case, with a 10 ns clock and two runs of the engine in each case. The flow
(`flow/run.sh`) runs the stock OpenROAD flow scripts for ihp-sg13g2 up to the final report and
then times the routed block with each library corner and the flow's extraction.

## Drawn blocks

`layout/column.py` draws the column (4.8 x 82.75 um, 397.2 um2) from `layout/bitarray.py` and
`layout/periphery.py`, `layout/array.py` places 16 copies as the array (76.8 x 82.75 um), and
`layout/decoder.py` draws the row decoder (29.94 x 57.58 um) from the row heights of the column's
GDS. In the CI run `signoff run signoff/column.toml` and `signoff run signoff/decoder.toml` passed:

| Check | Column | Array | Decoder |
|---|---|---|---|
| DRC, the kit's deck | no violation | no violation | no violation |
| LVS against `cells/column.sp`, `cells/array.sp`, `cells/decoder.sp` | 198 devices, 40 ports | 3168 devices, 70 ports | 275 devices, 42 ports |
| Extraction, wiring | 174.1 fF | 2764 fF | 473.7 fF |

| Row | Configuration | Limit | Result |
|---|---|---|---|
| column_write_read | column | 0 bits | 0 at every corner |
| line_match, BL to RBL capacitance by a 10 uA discharge | column | 0.98 to 1.02 | 0.9975 (ff_hot) to 1.0063 (tt, sf_cold); ss_cold 1.0062, fs_hot 1.0039 |
| decoder_lines | decoder | 0 lines | 0 at every corner |

The column bench also prints f_step_mv, the largest move of F while W of its row pulses with F fed
through 200 ohm: 0.80 mV at tt, 0.72 at ss_cold, 0.89 at ff_hot, 0.73 at sf_cold and 0.74 at
fs_hot. The decoder bench (`benches/decoder.sp`) reads and writes every address with each row
line loaded by the gates of 16 cells and 16 times the extracted wire and coupling of one column
(`benches/row_loads.py` reads them from `build/extracted/column.spice`), and counts any W but the
addressed one high, the addressed W not high, F low in a read or on a row not written, F of the
written row not low, and RWL missing in a read or high in a write.

The extracted array gives the coupling between neighbouring columns, which no column bench sees
(`signoff extract signoff/column.toml array`, before the CI run): the middle column's BL couples
0.539 fF to the left neighbour's RBL and 0.122 fF in all to the other lines of both neighbours,
against 27.75 fF of wire on BL. Scaled by the neighbour's RBL swing at SAE (0.21 V at tt) it moves
BL by about 4 mV, an estimate that no bench was run to confirm.

`layout/rules.py` measures LU.b and the wide-metal spacing of Metal1 to TopMetal2 on the column's
and the array's GDS in CI (`make layout-rules`), and reported 0 and 0 on both. Its tests (`tests/test_layout_rules.py`)
build a clean layout and one layout for each rule broken, and the kit's own deck was run on the same
small layouts once: it flagged every case except two wide lines facing each other (Metal1 and
Metal4, which its shielded spacing check skips), an N+ strip only partly out of reach and a tie
without a contact, which the project's script flags. Antenna and density rules are not run.

## Benches and rows

`signoff run signoff/retbit.toml` runs every row below at its corners, with fixed seeds. The
whole `.ci/run` on a clean clone with an empty HOME, at the commit that gave each checkerboard run
45 minutes (the last change to a circuit, bench or configuration), took 241.5 CPU minutes (user and
system time of all its processes, from `/usr/bin/time`) and 40.5 minutes on the wall with eight
cores, over the CI budget of 180 CPU minutes. Every figure below names this run. An earlier run at
the commit that halved the amplifier's tail gave the same figures in 284.3 CPU minutes and
47.9 minutes on the wall. The budget stands in the pending list.

The same work ran slower on this machine than in the previous record, which took 177.0 CPU minutes:
a checkerboard corner took 19.6 to 21.7 CPU minutes against about 15.7, and the wm bench, whose
circuit did not change, 7.0 against 6.7. Run side by side on this machine, the amplifier with its
earlier tail and the present one took the same time: 1306 and 1298 s for the checkerboard at tt,
1333 and 1335 s at ss_cold, and 167 and 171 s for the access bench at tt. The offset bench runs
longer than before, since each decision now waits for PRE_b's lead on SAE and every sample goes
through a Python command: 16 samples at ff_hot took 76 s of CPU against 50 s for the earlier deck.
The CPU minutes of a bench below are the times of its single-threaded runs, from the start of each
run's deck (or command) to the end of its log, summed over its runs in the CI run. The flow runs
with two threads.

| Configuration | Bench | Circuit | Rows | Runs | CPU min |
|---|---|---|---|---|---|
| retbit | checkerboard | whole macro | checkerboard_tt, checkerboard | 5 corners | 104.1 |
| retbit | sense | two columns with predecode, row driver and control | read_differential, write_at_speed, write_pulse, write_pulse_ff_cold, read_pulse | fs_hot, sf_cold and ss_cold, 200 samples each, and nominal at five corners and at ff_hot at -40 C | 67.9 |
| retbit | offset | one amplifier with its line loads | sa_offset, sa_offset_worst | tt and ff_hot, 100 samples each | 13.8 |
| retbit | access | whole macro | t_access, t_access_stretch, sae_after_w, q_hold, f_excursion | 5 corners | 11.5 |
| retbit | addressing | whole macro | addressing | tt | 10.8 |
| retbit | wm | one cell | write_margin, write_margin_ss_cold | sf_cold, fs_hot and ss_cold, 200 samples each | 7.0 |
| retbit | retention | whole macro | standby_retention | ss_cold at 0 C | 6.9 |
| retbit | snm | one cell | snm_read | sf_cold and fs_hot, 200 samples each | 3.1 |
| decoder | decoder | the extracted decoder with the row-line loads of 16 columns | decoder_lines | 5 corners | 2.7 |
| retbit | energy | whole macro | read_energy | tt | 2.0 |
| retbit | flow | the engine through the OpenROAD flow | flow_violations, flow_setup_slack, flow_hold_slack | none | 1.5 |
| retbit | model | row path, column, cells, amplifier and whole macro | model_access, reference_ratio | tt | 1.3 |
| retbit | leakage | array | leakage | ff_hot | 0.7 |
| column | column | one extracted column | column_write_read, line_match | 5 corners | 0.4 |
| retbit | bist | the engine over the model in Icarus | bist_failures, bist_reset | none | 0.02 |

DRC, LVS and extraction of the column, the array and the decoder took 55 s on the wall in the CI
run, and the planted faults 80 s on the wall, seven in `signoff/retbit.toml` and one in
`signoff/column.toml`. The checkerboard runs under gear since the column was narrowed (design
notes), and each of its runs is given 45 minutes. The runs of a CI share the eight cores, and two
runs of the same work on this machine differed by 18%. The CPU time was cut earlier by a sense
bench that covers read-0, read-1 and both writes in two cycles of two columns, with 15 of the 16
row drivers standing as their loads, by a 1 ns step limit on the whole-macro benches, by a 0.5 mV
end of the offset search, by a model bench whose whole-macro run starts from cells set by .ic and
reads twice, and by the trapezoidal rule in the sense deck. A profile of one sense sample at
ss_cold (ngspice's rusage) gave 1.8 s of netlist expansion, 0.9 s of operating point and 2.8 s of
transient, nearly all of it in the PSP devices' loads at about 4 Newton iterations a time point,
and a whole-macro run spends 12 s on expansion and 13 s on its operating point before the transient.

### Integration accuracy

Every bench runs at ngspice's default tolerances, with gear integration except the checkerboard and
sense decks, which use the trapezoidal rule (the design notes give why). Both methods were held to
a reference of the sense bench at a 2 ps step limit with reltol 1e-5, abstol 1e-14 and vntol 1e-8,
run by hand on the CI run's decks:

| Run | Method | BL - RBL at SAE (mV) | BL at SAE (V) | Write pulse (ns) | Read pulse (ns) |
|---|---|---|---|---|---|
| ff_hot, nominal | reference | 193.0 | 0.919 | 1.567 | 0.451 |
| ff_hot, nominal | gear | 195.8 | 0.915 | 1.633 | 0.461 |
| ff_hot, nominal | trapezoidal (CI) | 199.1 | 0.903 | 1.628 | 0.470 |
| ss_cold, sample 1 | reference | 152.9 | 0.716 | 2.001 | 0.927 |
| ss_cold, sample 1 | gear | 156.2 | 0.710 | 2.073 | 0.949 |
| ss_cold, sample 1 | trapezoidal (CI) | 154.6 | 0.713 | 2.028 | 0.939 |

Over samples 1 to 5 at ss_cold the differential read 1.7 to 3.8 mV high under the trapezoidal rule
and 2.2 to 4.2 mV high under gear. The default tolerances thus read the differential about 2 to 3 %
high and the write pulse up to 4 % long; the rows read_differential (89.5 against 60 mV) and
write_pulse_ff_cold (1.16 against 1 ns) keep their margins with that error taken off. At ff_hot the
trapezoidal rule reads BL at SAE 16.5 mV under the reference, on the safe side of the timing budget
below. Mismatch samples and the whole macro were not run at the reference tolerances.

### Results of the CI run

| Row | Limit | Result | Where |
|---|---|---|---|
| checkerboard_tt | 0 bits | 0 | tt |
| checkerboard | 0 bits | 0 | every corner |
| t_access | 5 ns | 2.922 | ss_cold (tt 1.871, ff_hot 1.459, sf_cold 2.283, fs_hot 2.417) |
| t_access_stretch | 3 ns | 2.922 | ss_cold |
| snm_read | 90 mV | 219.7 | fs_hot, mean - 3 sigma of 200 |
| write_margin | 80 mV | 210.8 | sf_cold, mean - 3 sigma of 200 |
| write_margin_ss_cold | 80 mV | 196.8 | ss_cold, mean - 3 sigma of 200 |
| sa_offset | 10 mV | 7.82 | tt, sigma of 100 |
| sa_offset_worst | 10 mV | 8.69 | ff_hot, sigma of 100 |
| leakage | 15 nA | 8.99 | ff_hot |
| read_energy | 2.5 pJ | 2.357 | tt |
| standby_retention (stretch) | 0 bits | 0 | ss_cold, 0 C |
| read_differential | 60 mV | 106.4 | ss_cold, mean - 3 sigma of 200 (sf_cold 117.1, fs_hot 142.3) |
| write_at_speed | 0 errors | 0 | fs_hot, every one of 200 samples |
| write_pulse | 1 ns | 1.60 | ff_hot |
| write_pulse_ff_cold | 1 ns | 1.16 | ff_hot at -40 C |
| read_pulse | 0.25 ns | 0.463 | ff_hot |
| sae_after_w | 0 ps | 152.3 | ff_hot (ss_cold 323.8) |
| addressing | 0 bits | 0 | tt |
| q_hold | 0 bits | 0 | every corner |
| f_excursion | 120 mV | 49.3 | ff_hot (tt 48.7, ss_cold 41.1, sf_cold 43.6, fs_hot 43.1) |
| model_access | 15% | 4.78% | tt (model 1.766 ns, extracted column 1.855 ns) |
| reference_ratio | 0.45 to 0.55 | 0.502 | tt |
| bist_failures | 0 failures | 0 | Icarus, 10 cases |
| bist_reset | 0 outputs | 0 | Icarus |
| flow_violations | 0 | 0 | routed engine |
| flow_setup_slack | 0 ns | 1.435 | slow library |
| flow_hold_slack | 0 ns | 0.179 | fast library |

Over the 200 samples at fs_hot, the QB of the read-1 cell fell to 1.057 V at the lowest during
its read, 23 mV under VDD, with SAE after the row has closed.

The access and checkerboard benches also print the least BL minus RBL at SAE and the lowest BL and
RBL at SAE, against the timing budget of at least 140 mV with both lines above VDD - 0.4 V. The
sense bench prints BL at SAE in its read-0.

| Corner | Access, least BL - RBL (mV) | Checkerboard, least BL - RBL (mV) | Access, lowest BL at SAE (V) | Checkerboard, lowest BL at SAE (V) | BL at SAE, sense bench (V) | VDD - 0.4 V |
|---|---|---|---|---|---|---|
| tt | 176.7 | 178.7 | 0.820 | 0.816 | 0.813 | 0.80 |
| ss_cold | 164.4 | 164.7 | 0.732 | 0.725 | 0.729 | 0.68 |
| ff_hot | 198.2 | 198.9 | 0.920 | 0.919 | 0.914 | 0.92 |
| sf_cold | 160.5 | 161.8 | 0.750 | 0.746 | 0.739 | 0.68 |
| fs_hot | 190.6 | 192.2 | 0.692 | 0.690 | 0.690 | 0.68 |

The access and checkerboard benches run under gear, the sense bench under the trapezoidal rule.
BL minus RBL meets the budget at every corner. BL at SAE lies at its floor at ff_hot: on it in the access
bench (0.920 V), 1 mV under it in the checkerboard and 6 mV under it in the sense bench,
whose other columns are lumped loads. On the 7.2 um column the reference run above put the sense
bench 0.8 mV under it, and the crossing of fs at 1.08 V and -40 C put BL 11 mV under it in the
access bench (not rerun). The budget stays in the pending list with these figures.

## Read energy by block, `make energy-split`

The energy_split bench runs the energy bench's cycles on a copy of the macro's top level in which
each kind of block has its own supply (`python3 -m retbit.stimulus` writes it from
`cells/retbit.sp`), and integrates each supply's current over the read of the all-1 word (cycle 4)
and of the all-0 word (cycle 5) at tt. The Q loads have their own supply and are left out, as in
the energy bench. Each column was run once, by hand, on the design named:

| Block, all-1 word (pJ) | 7.2 um column, schematic decoder | 4.8 um column, schematic decoder | 4.8 um column, extracted decoder | tail 0.3/0.5 um, schematic decoder | tail 0.3/0.5 um, extracted decoder |
|---|---|---|---|---|---|
| input latches | 0.075 | 0.075 | 0.141 | 0.075 | 0.141 |
| decoder | 0.255 | 0.242 | 0.475 | 0.219 | 0.474 |
| control | 0.469 | 0.455 | 0.491 | 0.464 | 0.499 |
| 16 columns | 1.632 | 1.578 | 1.584 | 1.584 | 1.592 |
| total | 2.431 | 2.350 | 2.690 | 2.342 | 2.706 |
| total, all-0 word | 2.330 | 2.332 | 2.512 | 2.357 | 2.478 |

The first column is the design before the column was made tile-ready and narrowed, and its total
repeats the energy row of the earlier CI run (2.43 pJ). The last two are the present amplifier, with
its weaker tail, and were run with the commit that made it (the extracted decoder's run with the
decoder's layout key added to a copy of `signoff/retbit.toml` and the row enable's wire estimate
taken out of the control block). With the weaker tail the all-0 word takes more than the all-1 word,
and the energy row's figure rose from 2.334 to 2.357 pJ between the two CI runs. The narrower column saves 0.08 pJ, mostly in
the columns' row and control wires. The drawn decoder adds 0.34 pJ, because its predecode lines
(about 39 fF each) and address lines (about 10 fF each) run the decoder's full height on a dense
bus and four of each swing in every read of this bench. That puts the read energy over its 2.5 pJ
limit, so the whole-macro benches keep the decoder's schematic until its bus is redrawn (pending
list). The columns' 1.58 pJ holds the amplifiers' kickback, which pulls BL and RBL down by about
0.16 V each after every decision for the precharge to restore, about 0.34 pJ over the 16 columns
at 56 fF a line, and is the largest single term left.

## Crossings, `make crossings`

The locked corners hold five of the twenty-one combinations of process (tt, ss, ff, sf, fs), supply
(1.08 and 1.32 V, and 1.2 V at tt) and temperature (-40 and 105 C, and 25 C at tt) at the ends of
the ranges. `benches/crossings.txt` lists the other sixteen, and `make crossings` runs each block's
shortest bench and the whole macro's access bench at each (`signoff sim ... --corner C --at vdd=V
--at temp=T`). The IP has no resistor or capacitor of the kit, so the skew of passives against
transistors does not apply.

What was run:

- Every bench of the table below at the first six crossings, once without mismatch, on the drawn
  7.2 um column with the schematic decoder, before the column was narrowed, the reference cell
  changed and the decoder drawn. These runs were not repeated on the present design.
- The reference ratio (refratio bench) at all sixteen crossings and the five corners on the present
  design: 0.467 (ff, 1.08 V, 105 C) to 0.541 (ss, 1.32 V, -40 C), inside the 0.45 to 0.55 of the
  reference_ratio row. Before M3 and A3 of the reference were narrowed to 0.27 um the ratio was
  0.555 at ss, 1.32 V and -40 C.

Not run: the other benches at the ten crossings added to the list (ss at 1.32 V and 105 C, ff at
1.08 V and -40 C, fs at 1.32 V and either temperature, sf at 1.08 V and 105 C and at 1.32 V and
-40 C, and tt at the four ends), and every bench but the refratio bench at any crossing on the
present design.

The sense and access runs below are those after the write timer was lengthened. The first run of
the sense bench gave a write pulse of 0.90 ns at ff, 1.32 V and -40 C, under the 1 ns budget (see
the design notes), and no other figure missed.

| Crossing | SNM (mV) | WM (mV) | Offset (mV) | Ref. ratio | Leakage (nA/bit) | Sense BL - RBL (mV) | Write pulse (ns) | Read pulse (ns) | Access (ns) | Access least BL - RBL (mV) | Lowest BL (V) | SAE after W (ps) | Column |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 397.2 | 361.6 | 0.08 | 0.555 | 0.01 | 151.8 | 1.47 | 0.572 | 1.66 | 141.4 | 0.961 | 188 | pass, 0.997 |
| ss, 1.08 V, 105 C | 304.5 | 366.3 | 0.08 | 0.495 | 0.13 | 154.7 | 2.69 | 0.975 | 2.84 | 161.0 | 0.749 | 316 | pass, 0.997 |
| ff, 1.08 V, 105 C | 266.5 | 455.9 | 0.09 | 0.480 | 12.58 | 174.6 | 2.02 | 0.623 | 1.80 | 168.0 | 0.734 | 205 | pass, 0.996 |
| ff, 1.32 V, -40 C | 340.3 | 555.1 | 0.08 | 0.516 | 0.11 | 195.9 | 1.15 | 0.397 | 1.17 | 187.4 | 0.903 | 137 | pass, 0.997 |
| fs, 1.08 V, -40 C | 260.1 | 394.5 | 0.08 | 0.494 | 0.02 | 190.0 | 1.73 | 0.719 | 2.15 | 184.8 | 0.669 | 277 | pass, 0.997 |
| sf, 1.32 V, 105 C | 392.6 | 505.4 | 0.08 | 0.520 | 1.47 | 165.0 | 1.81 | 0.556 | 1.60 | 157.9 | 0.975 | 159 | pass, 0.996 |

Every read and write returned the right data and every row that these benches feed was met at
each crossing. At fs, 1.08 V and -40 C the lowest BL at SAE is 0.669 V, 11 mV under VDD - 0.4 V.
The offset column is the nominal amplifier, which checks that the search converges. The column
entry is the column bench's errors and its BL to RBL ratio.

## Sweeps outside CI

These runs are make targets. Each was run once at the corners shown, with nominal devices
(`signoff sim ... --samples 0`) unless a sample count is given, and its result is recorded here as
it came out.

### Cell margins, `make margins`

The cell is unchanged since this sweep was run.

| Corner | snm_mv | wm0_mv | wm1_mv | wm_mv |
|---|---|---|---|---|
| tt | 327.2 | 448.1 | 521.5 | 448.1 |
| ss_cold | 299.9 | 260.6 | 487.4 | 260.6 |
| ff_hot | 336.3 | 643.3 | 531.9 | 531.9 |
| sf_cold | 303.0 | 274.6 | 527.1 | 274.6 |
| fs_hot | 259.7 | 494.9 | 425.7 | 425.7 |

The read SNM is least at fs_hot, one of the two corners of the locked snm_read row. The write
margin is least at ss_cold (write-0, 260 mV), 14 mV below sf_cold, so the project row
write_margin_ss_cold adds 200 mismatch samples there to the locked row's two corners.

### Amplifier offset over corners, `make offset-corners`

Each corner was run with 30 mismatch samples (`signoff sim ... offset --samples 30`) on the
amplifier as committed (tail 0.3/0.5 um), with PRE_b rising before SAE by the corner's time from
the access bench.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| PRE_b to SAE (ns) | 0.86 | 1.36 | 0.65 | 1.08 | 1.14 |
| Offset sigma (mV) | 9.47 | 8.13 | 10.4 | 8.16 | 9.78 |
| Least and greatest sample (mV) | -18.9, 15.5 | -15.5, 13.6 | -20.9, 16.9 | -15.8, 13.6 | -19.6, 15.1 |

The sigma is largest at ff_hot, where the pair's overdrive is largest and PRE_b leads SAE by the
least, so the project row sa_offset_worst takes 100 samples there beside the locked row at tt.
These are the first 30 of the rows' 100 seeds, and they happen to spread wider than the whole set:
over 100 samples the sigma is 7.82 mV at tt, 6.79 mV at ss_cold (`make model-record`) and 8.69 mV at
ff_hot. A sigma from 30 samples has a standard error of about 13%, so the 30-sample figure at ff_hot,
over the 10 mV limit, does not contradict the row.

### Read differential under mismatch, `make sense-corners`

The sense bench was run with 30 mismatch samples at the five corners on the extracted column
(`signoff sim ... sense --samples 30`) to choose the corners of the read_differential row.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Mean - 3 sigma (mV) | 114.0 | 90.5 | 145.9 | 95.8 | 122.8 |

Read-0 at the two cold corners keeps the least differential, where the cell current has its
largest spread. The row holds 200 samples at both, and at fs_hot, whose samples the write_at_speed
row runs anyway.

### Reference current, `make refcell`

| Corner | Cell read current (uA) | Reference current (uA) | Ratio |
|---|---|---|---|
| tt | 45.24 | 23.08 | 0.510 |
| ss_cold | 26.56 | 13.35 | 0.503 |
| ff_hot | 60.40 | 29.91 | 0.495 |
| sf_cold | 31.13 | 15.57 | 0.500 |
| fs_hot | 35.39 | 17.13 | 0.484 |

With its series device at A1's geometry the ratio stays within 0.484 to 0.510, against 0.456 to
0.534 with the earlier 0.44 um series device.

### Off-current against channel length, `make offcurrent`, ff_hot

| L (nm) | 130 | 150 | 180 | 200 | 250 | 300 | 400 | 600 | 1000 |
|---|---|---|---|---|---|---|---|---|---|
| NMOS 0.15 um wide (nA) | 1.11 | 1.51 | 2.48 | 3.24 | 5.17 | 6.87 | 9.24 | 11.06 | 10.77 |
| PMOS 0.15 um wide (nA) | 1.45 | 1.23 | 0.97 | 0.84 | 0.61 | 0.47 | 0.32 | 0.20 | 0.12 |

NMOS off-current rises with length up to 0.6 um, so every NMOS of the cell is drawn near minimum
length (A1 at 0.25 um, for its read current). PMOS off-current falls with length, so M1 is drawn at
0.30 um.

### The model's long record, `make model-record`

The model bench was run at tt and ss_cold, and the read currents (`read_current`, the model's cell
deck) and the amplifier offset (`offset`) each with 100 mismatch samples at the same corner. The
model then ran 100,000 reads of a word of eight 1s and eight 0s (00FF hex), with the
offset drawn from a normal distribution of the measured sigma and each read current from one of
the measured relative sigma, afresh for every read (`benches/model/record_tb.sv`, seed 1).

| Corner | Offset sigma (mV) | Cell current sigma | Reference current sigma | Reads | Failed read-0 | Failed read-1 |
|---|---|---|---|---|---|---|
| tt | 7.82 | 4.47% | 3.53% | 100,000 | 0 | 0 |
| ss_cold | 6.79 | 6.06% | 5.03% | 100,000 | 0 | 0 |

At ss_cold the model put the access time at 2.696 ns against 2.880 ns in the whole macro (6.4%)
and BL - RBL at SAE at 177.9 mV against 166.6 mV. Both corners were run on the present design. No read failed, which is what a differential of
more than 170 mV against a combined sigma of 20 mV (tt) to 24 mV (ss_cold) predicts. The draws treat the offset and the
two currents as independent and leave out the replica's own mismatch.

### One cell's hold leakage, `make cell-leakage`, ff_hot

A single cell leaks 8.86 nA holding QB = 0 and 5.73 nA holding QB = 1, with BL held at VDD.

## Planted faults

`tests/faults/long_pulldown.patch` draws the cell's left pull-down stack (M3, A3) at 0.5 um,
widened to keep the read ratio, as a designer might to cut leakage. In sg13_lv the NMOS threshold
falls with length, so the array's hold leakage rises. signoff applies the patch to a copy and runs
the leakage row alone at ff_hot, and the row must fail. It was caught in the CI run.

`tests/faults/f_line_pitch.patch` draws the F line of row 7 one row pitch too high in the layout
script, where it meets the W line of row 8 and leaves the F gates of row 7 unconnected, as a
designer might when editing the row offsets. signoff rebuilds the GDS in a copy with the patch and
runs the column's LVS, which must fail (the ports w8 and f7 are shorted). It was caught in the CI
run.

`tests/faults/short_reference.patch` draws the reference cell's series device at the minimum
length of 0.13 um, as the other stack devices, instead of with A1's 0.25 um. The reference then
sinks 0.565 of a cell's read current at tt instead of 0.501 (the model bench's ratio). signoff runs the model bench alone at tt on the patched copy, and its row
reference_ratio (0.45 to 0.55) must fail. It was caught in the CI run.

`tests/faults/march_down_counts_up.patch` makes the engine run its two down-going elements upward.
A coupling fault whose aggressor lies below its victim in one column then goes unseen in every
background, so the engine's testbench reports the case coupling_words as a wrong verdict and the
row bist_failures must fail. It was caught in the CI run.

Four more engine copies are planted the same way, each a slip of the March C- sequence or of its
report that the testbench's comparison with its own list of 800 operations, or one of its cases,
must catch: `march_down_stops_at_1.patch` (the down elements stop at address 1, 781 cycles),
`march_two_backgrounds.patch` (the run ends after two backgrounds), `march_final_read_unchecked.patch`
(the reads of the final up(r0) are not compared) and `march_keeps_last_failure.patch` (the report
keeps the last failing read instead of the first). Each was caught in the CI run.

## Not run

- The model bench and its rows run at tt only, as the model_access row states. The model at
  ss_cold was run once by `make model-record`.
- The engine is timed by the flow's own timing with the flow's single extraction at both library
  corners. The engine is not simulated at gate level, and its GDS is not written or checked by
  DRC or LVS, because the flow stops after its reports.
- The column, the array and the decoder are drawn. The control block, the input latches and the
  replica bitline are schematics, and their wire loads are estimates, except the row lines, the
  column controls and the replica's wire, which follow the extracted column. The drawn decoder is
  simulated alone by its own bench, and the whole-macro benches keep its schematic (pending list).
  The macro is not assembled, so no top-level wire between blocks is simulated.
- The array is checked by DRC and LVS and extracted, but no bench simulates it as one block. Its
  coupling between neighbouring columns was read from the extraction and not simulated.
- The crossings were run on the 7.2 um column with the schematic decoder, and only the reference
  ratio was run on the present design (see Crossings).
- The extraction holds capacitance only, no wire resistance. Antenna and density rules are not
  run.
- The whole-macro benches (checkerboard, access, addressing, energy, retention) run without
  mismatch. Mismatch is drawn on one cell (snm, wm), one amplifier (offset) and two columns with
  their row path and control (sense).
- Leakage is run at ff_hot only, read energy at tt only and retention at ss_cold and 0 C only, as
  their rows state. The addressing row runs at tt only.
