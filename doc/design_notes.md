# Design notes

Each entry is a failure met while designing retbit, its cause and the fix. Figures are from
`signoff sim` at the corner given, on the schematic in the earlier entries and on the extracted
column where an entry says so.

## Cell read current too high at minimum access length

With A1 at 0.15/0.13 um the cell read current was 64 uA at tt, so a read-0 bitline fell faster than
any pulse the drivers can shape cleanly (DR1). A1 was drawn at 0.25 um, which gives 45 uA at tt and
27 uA at ss_cold. The longer channel costs about 4 nA of hold leakage at ff_hot (the kit's NMOS
threshold falls with length), which the budget of 12 nA a bit absorbs.

## Write-margin ramp read low

A 60 ns ramp of W = u and F = VDD - u read the write margin about 20 mV low at ss_cold, because the
flip lags the ramp near the fold. The ramp was lengthened to 1 us, which agrees with a 3.84 us ramp
within about 2 mV at no extra CPU cost. One mismatch sample at fs_hot then stopped with 'timestep too
small' on W, which had no capacitance but the gates of one cell. The estimated 10 fF of wire on W
and F, which the real row carries, removed it.

## Q latch loaded the amplifier by its state

The first Q latch was a NAND set-reset latch fed straight from the amplifier outputs. Its input load
depended on the bit it held and moved the amplifier offset by about 14 mV between the two states.
The outputs now drive equal inverters into a NOR latch, and a dummy buffer balances the latch
nodes.

## Write timer spread over corners

A write delay built from read-stack discharges, as for the read pulse, spread by 2.5 to 3 times
from ff_hot to ss_cold, which put the end of a write near 4.5 ns after the edge at ss_cold, too
close to the falling clock. The write timer is a chain of long-channel inverters started by the
clock edge, which spreads by about 1.4 times and gives a pulse of at least 1 ns at ff_hot.

## Merged dummy diffusions

The 16 dummy cells on each RBL and on the replica bitline were 544 devices in the macro that do
nothing but load a line, and they were a large share of the time of every whole-macro run. They
are one wide device pair with the drain areas and perimeters of 16 cells given explicitly. Drawn
as one device of 16 fingers the charge was 15 % low, because the finger geometry changes the
junction estimate. One wide device with explicit areas matches the charge of 16 separate devices
within 1 %. Its leakage is 1.5 times theirs, about 0.2 uA at ff_hot against a reference current
near 30 uA.

## Trapezoidal integration stopped in the macro

The checkerboard stopped at 37 ns with 'timestep too small' at the clock inverter of an input
latch, at the default tolerances and with the trapezoidal method. A tighter relative tolerance
(1e-4) passed but took 40 % longer. Gear integration passed and was the fastest of the options
tried, so every bench runs with `method=gear`.

## Checkerboard over the run time limit

At a relative tolerance of 1e-4 and with the dummy diffusions as separate devices, the 645 ns
checkerboard did not finish in 30 minutes of CPU. With gear, the default tolerance and merged
dummies it runs at about 1.7 s of CPU for each simulated nanosecond, and the bench is given 45
minutes.

## Matrix solver

ngspice 45 solves with SPARSE 1.3 unless told otherwise. The energy bench on the whole macro took
88.7 s of CPU with it and 71.5 s with KLU, and the two gave the same read energy to five digits.
Every bench runs with `klu`. A longer step limit (500 ps in place of 200 ps) saved only 5 % on
the same bench, so the step limits stay.

## Read energy over the limit

The first sense amplifier drew 4.11 pJ for the macro's read of an all-1 word at tt against the
2.5 pJ limit. A breakdown by supply put 2.2 pJ in the 16 amplifiers (139 fJ each), 0.5 pJ in the
SAE driver, 0.57 pJ in the Q latches and their loads and the rest in the decoder, control and
precharge. The amplifier had 3 um2 input devices, 3 um2 latch NMOS and a two-phase tail, and every
internal node was reset to VDD and discharged in every read. About twenty sizings were compared
on one amplifier for energy, SAE load, offset sigma over 30 samples at tt and ff_hot and decision
time at ss_cold. The amplifier that was kept has a 2 um2 pair, 0.3 um2 latch NMOS, minimum latch
PMOS, one weak tail and no reset on the pair drains. It takes 32 fJ in a read at tt and puts
1.9 fF on SAE, and its offset sigma is 5.9 mV at tt and 7.4 mV at ff_hot over 30 samples. The SAE
driver was cut from 24/12 um to 6/3 um to suit. The macro's read energy at tt fell to 2.00 pJ.

Resetting the pair drains to VDD raised the offset sigma by a third, because the drains then no
longer settle one latch threshold below the outputs, which cancels most of the latch NMOS
threshold mismatch.

## Amplifier offset from unequal line loads

The smaller amplifier showed -5 to -9 mV of offset at every corner with no mismatch. Its kickback
is common to BL and RBL, but BL also carries the drains of the write driver, so the two lines
stepped by different amounts. Off devices on RBL inside the amplifier copy the write driver's
drains, less the reference cell's own, and bring the nominal offset below 0.2 mV at every corner.
They must follow any change of the write driver.

## Bitline swing after the amplifier shrank

The old input pair carried a large part of the bitline capacitance. With the smaller pair, BL at
SAE fell to 0.77 V at tt and 0.64 V at fs_hot in a read-0, below the VDD - 0.4 V of the timing
budget. RWL was also slower than W, because it carries 32 reference cells, so RBL fell too little
and read-1 kept the smaller differential. Four more replica reference cells (20) barely shortened
the pulse and made RWL slower still. A stronger RWL driver (4.5/2.25 um, from 3/1.5 um) starts the
reference cells and the replica together with W, and both shortens the pulse and balances read-0
against read-1. A 6/3 um driver kept BL within 0.4 V at every corner but left 132 mV for a read-0
at ss_cold, under the 140 mV budget. The 4.5/2.25 um driver keeps at least 156 mV at every corner
in the sense bench and exceeds the swing budget by 3 mV at fs_hot and 26 mV at ff_hot, where BL
still sits at 0.89 V. In the whole macro the slowest row keeps 139.6 mV at sf_cold, 0.4 mV under
the budget, and BL falls 8 mV and 28 mV under the floor at fs_hot and ff_hot. That part of the
budget stays open. Closing it needs a reference ratio that moves less over corners than 0.46 to
0.53, because the pulse cannot both lengthen for read-0 at the cold corners and shorten for the
swing at the hot ones.

## Kickback of the smaller amplifier

Once SAE rises, the channel charge of the input pair pulls BL and RBL down by about 0.55 V at tt,
because the pair's gate capacitance is a large part of each line's. The decision is made by then,
and the precharge restores both lines while CLK is low, within the 2.00 pJ read energy. The
selected W is still high for about 0.25 ns after SAE, so a cell holding QB = 1 sees its bitline
pulled down as in a weak write-0. Over 30 mismatch samples at fs_hot its QB dipped by at most
20 mV. The sense bench now also checks that both cells still hold their bits after the reads, so
the write_at_speed row counts a disturbed cell as an error.

## Whole read pulse on the bitline once SAE waits for the row

With SAE held until RWL has fallen (DR14), the bitline keeps falling for the whole W pulse instead
of being sampled part way through it. At tt a read-0 bitline fell to 0.37 V at SAE (0.83 V of
swing) and BL minus RBL rose to 404 mV, because the pulse was 0.53 ns of which the replica's trip
was only 0.1 ns and the gate path back to W the rest. Three changes were tried in turn, each run
with the sense bench at five corners without mismatch (`signoff sim ... sense --samples 0`):

| Try | Change | Least BL - RBL | Lowest BL at SAE against VDD - 0.4 V |
|---|---|---|---|
| 1 | The replica drives the row-enable gate directly, two stages sooner | 304 mV (sf_cold) | 0.27 V at fs_hot (0.68 V) |
| 2 | A MOS capacitor of 3.0/1.0 um on BL, on RBL and on the replica | 146 mV (sf_cold) | 0.918 V at ff_hot (0.92 V) |
| 3 | The reference's series device at A1's geometry, pull-down 0.30 um wide | 148 mV (sf_cold) | every corner above the floor |

The third try moved the reference ratio from 0.456 to 0.534 over the corners to 0.484 to 0.510
(`make refcell`). On the extracted column the wire of BL is 23.1 fF rather than the 8 fF that was
estimated, so the line capacitor was cut to 1.6/1.0 um to keep the swing. The trip is still the
smaller part of the pulse, because the row path from the replica to W falling is four gates.
The read-margin budget stays pending with the figures of the verification record.

## First read after a write-0 read wrong

The access bench read all ones as zeros in its first read after a write-0 to the same columns.
The pair drains db and dr float while SAE is low. A write-0 drives BL to 0 V and the precharge
brings it back, and the pair's channel charge pumped db to 1.54 V while dr stayed at 0.91 V, so
the BL side started the next decision late. An equalizer between db and dr raised the offset sigma
at ff_hot from 7.9 to 10.9 mV, and a tail held at VDD raised it to 10.7 mV, because both undo the
settling of db and dr one latch threshold below the outputs. A weak bleed from each drain to VSS
during the precharge lets the latch NMOS settle the drains again from above, and keeps the sigma
at 7.7 mV. The bleed was first one PMOS of 0.15/4.0 um gated by PRE_b, whose gates and feed added
about 0.3 pJ to the read energy. It is now a minimum switch on PRE_b in series with a long device
whose gate is tied to VSS.

## Read energy on the extracted column

The read energy at tt was 2.00 pJ on the schematic and 2.88 pJ on the first extracted column,
against the 2.5 pJ limit. A split of the supply showed 1.75 pJ in the columns, 1.05 pJ in the
decoder and control and 0.08 pJ in the input latches. The real wire of PRE_b, SAE, W and RWL is
three to eight times the estimates, and PRE_b also carried the bleed gates. The changes were the
bleed switch above, an input pair of 3.2/0.5 um instead of 4.0/0.5 um (its channel charge is
pulled from both lines in every read), a replica of half a bitline with 8 reference cells, a
smaller SAE driver, and a write timer that stays still in reads. A tail returned to a diode above
VSS cut the energy by a further 0.3 pJ and lowered the offset, but left the latch outputs too high
to set Q at ss_cold, so it was not kept. The Q latch's output buffer and its dummy went from
1.0/0.5 um to 0.6/0.3 um. The read energy of the extracted macro at tt is now 2.43 pJ (CI run),
and the offset sigma at ff_hot 9.20 mV over 100 samples against the 10 mV limit.

## Write pulse short at the fast cold crossing

The crossing runs (`make crossings`) put the write pulse at 0.90 ns with the fast process at
1.32 V and -40 C, under the 1 ns budget, while every locked corner gave at least 1.2 ns. The
long-channel write timer is fastest there, and no locked corner combines the high supply with the
cold. The timer's channels went from 0.50 to 0.60 um, which gives 1.15 ns at that crossing and
2.37 ns at fs_hot, well inside the 5 ns high phase. The project row write_pulse_ff_cold holds the
crossing.

## CI time with the extracted column

The whole `.ci/run` took 206 CPU minutes before the column was drawn, over the 180 allowed, and the
extracted column raised the checkerboard from 12 to 16 CPU minutes a corner. The sense bench
now writes both values into two columns in one cycle and reads both in the next, instead of four
cycles of one column. With the whole decoder it took 10 CPU seconds a sample on the extracted
column, and with only the selected row driver drawn from the decoder (which was split into
predecode, row driver and replica rows for this) it takes 5.6 seconds. The whole-macro benches
step at most 1 ns, and the offset search stops at a 0.5 mV bracket. The CI run then took 176.8 CPU
minutes. One ss_cold sample of the sense bench stopped once with 'timestep too small' at 4.5 ns,
and a 100 ps step limit on that bench alone ran it through.

## Retention start lost on the extracted column

The first CI run with the extracted column left standby_retention unmeasured: ngspice stopped on
the retention bench's .ic lines, which named the cell nodes through the schematic hierarchy
(`xdut.xarray.xcol0.xcells.x0.qb`). The extracted column is flat, so its cell nodes are
`xcells_x0_qb` inside each column, and signoff maps the schematic path only where a bench places
the column itself, not inside the generated array. The stimulus generator now writes the flat
names, and the bench holds every bit (CI run).

## Model ran on its built-in parameters

The first model bench at tt printed an access time within 5% of the transistors while the model
had read none of the parameter file. Icarus cannot compare a string variable in a case statement,
reported it as a run-time error and exited with status 0, so every parameter kept its default. The
model now reads each name into a packed vector, stops on an unknown or unreadable line, and the
model bench fails on any error that vvp prints.

## Model differential too large

With each read current taken at a line held 0.1 V under VDD, the model put BL - RBL at SAE at
232 mV against 167 mV in the whole macro at tt, because the cell current falls as BL drops and A1
conducts for less than the 50% width of W. The cell deck now applies a W pulse of the row path's
50% width and edges to a cell and a reference cell on lines of the column's discharge capacitance,
and takes the mean current over that pulse. The model then gives 191 mV at tt and 175 mV at ss_cold
against 167 mV and 165 mV (model bench and `make model-record`), and its access time moved from
1.654 to 1.665 ns against 1.731 ns.

## Model bench stopped by its own error check

The first CI run with the model left model_access and reference_ratio unmeasured. The check added
for vvp's run-time errors searched the model's output for the word "error" in any case, and the
figure name model_read_errors matched it. The check now looks for vvp's "ERROR" and "FATAL" and
for "error:", which the figure names never contain.

## CI over its CPU budget with the model, the engine and the flow

The model bench, its planted fault, the engine's testbench and the flow added about 4 CPU minutes
to a CI run that took 174 to 177, and the first full run with them took 183.4 CPU minutes. The
model bench's whole-macro run now starts from cells set by .ic and reads twice instead of writing
first, which took about 25 s off each of its two runs. A sense sample took 6.3 s with eight samples
running at once and 5.5 s with four, so CI was run with signoff limited to four parallel runs, but
that run took 195.6 CPU minutes in all and 54 minutes on the wall, and eight parallel runs were
restored. The last run took 181.9 CPU minutes, still 1.9 over the budget, and the spread between
runs of the same work (174 to 183 minutes) is larger than what is left to cut without dropping
samples, corners or cycles from a row.

A profile of a sense sample (ngspice's rusage) put 3.2 of its 4.8 s in the devices' loads: about
4 Newton iterations for each time point, each one an evaluation of every PSP device. Gear
integration rejected 19 % of its time points in a 100 ns slice of the checkerboard at tt, the
trapezoidal rule 15 %, and gear took 19 % more iterations. The trapezoidal rule, which once stopped
at an input latch's clock inverter, now runs the whole checkerboard at all five corners (66.9 CPU
minutes in five parallel runs against gear's 79.2 in the last CI run, all bits right, the least differential within 5 mV of gear's) and the
sense bench's 200 samples at each of ss_cold, fs_hot and sf_cold with no run stopped (5.2 s a
sample at ss_cold against 6.0 s). It stopped with 'timestep too small' at the flip of the
write-margin ramp in 2 of 400 samples, though, so gear stays the project's method and the
checkerboard and sense decks set the trapezoidal rule for themselves. The CI run then took 161.4
CPU minutes.

Both methods run at ngspice's default tolerances, so both were held to a reference of the sense
bench at a 2 ps step limit and reltol 1e-5. At ss_cold the trapezoidal rule read the differential
of five samples 1.7 to 3.8 mV high and gear 2.2 to 4.2 mV high, and the write pulse of three of
them 0.5 to 1.3 % long against gear's 3.3 to 3.6 %. At ff_hot without mismatch it is the less accurate:
BL at SAE 16.5 mV under the reference (gear 4.5 mV), the differential 6.1 mV high (gear 2.8 mV) and
the read pulse 18 ps long (gear 10 ps). The checkerboard under the trapezoidal rule likewise puts
the lowest BL at SAE at ff_hot 11 mV under gear's. The trapezoidal reading errs low on the BL level,
the safe side of the timing budget, and by about 3 % of the differential, inside every row's margin;
the verification record gives the figures.

## Row decoder drawing, first cut

The decoder is drawn by `layout/decoder.py` with its gates running along the row, so a device's width lies along x and only its fingers stack up the 2.17 um pitch. Every device of a row slice then keeps its schematic width in one finger, and no series stack is folded. The NAND3's nmos stack has no contacts between its gates and runs at 0.31 um, while its parallel pmos needs 0.51 um, so two of its gates step in poly on either side of the nmos. Every slice takes the heights of its rails and of the W, F and RWL labels from the column's GDS and anchors on its VDD rail. W and F reach any height through a Metal2 strip over the row.

The first kit DRC run of the decoder alone failed on minimum areas (ptap Activ and pSD, via landings on Metal1 to Metal3), on overlapping contacts under the VDD rail shared by the read replica and row 0, and on Metal1 notches at the wr drop and the F NAND2's pad. Larger landings, one contact at a fixed place under the shared rail and wider pad straps fixed all of them, and the decoder alone now passes the kit's deck.

With the decoder abutted to one column, the deck finds one M1.a error at the column's boundary rail. The read replica is anchored on the reference row's VDD rail, so its own VSS rail lies 0.42 um below the column's boundary rail while the reference row is 1.75 um tall, and the two rails overlap in a 0.03 um step at the edge. The step goes away once the reference row is drawn at the row pitch.

The predecode, the F replica and its loads are not drawn yet, so LVS of the decoder fails on the missing a0 to a3 and frep ports. The wire estimates of the predecode lines are removed from `cells/predecode.sp`. The replica's two wire loads (36 fF on the W replica, 46 fF on F) are drawn as nmos gate area at about 11.5 fF/um2, which is the charge per volt of a 4 by 1 um sg13_lv_nmos gate swung from 0 to 1.2 V at tt.

The decoder bench (`benches/decoder.sp`) reads and writes every address with the row-line loads of 16 columns. On the schematic it finds no wrong line at any of the five corners. Row enable to W at 50 % is 0.13 ns (ff_hot) to 0.25 ns (ss_cold), and the read W pulse is 1.51 to 1.54 ns wide for a 1.5 ns row enable. A run costs 21 to 25 s of CPU a corner.

## Row decoder drawn in full

The F replica, its gate loads and the predecode are drawn below the read replica, so the decoder now matches `cells/decoder.sp` in LVS (275 devices and 42 ports) and passes the kit's DRC alone. It measures 29.94 x 57.58 um (1723.9 um2). The F replica is a row slice mirrored about the read replica's VSS rail, so its wells line up with the slices above. Its loads take two rows that share a VSS rail. The upper one shares the replica's VDD rail, so its pmos load sits in the W driver's nwell column and its nmos loads are short. The two loads of 1 um channel length sit in the lower row, which has no rail of its own. Their lower diffusion is contacted under the shared rail, so a 1 um gate fits the pitch with its schematic length. The predecode is six rows below, mirrored in pairs. Each row holds an address channel (the bit and its complement on Metal2) and two gate slots for each group, and every row uses the same slots, so the wells run as columns. The bus, the channels and the pins of A, row_en and wr reach the bottom edge on Metal2.

Every height is still taken from the column's GDS. A throw-away copy of the column with everything above the reference row moved up by 0.42 um, as the reference row at the full row pitch will place it, gives a decoder that passes LVS and, abutted to two such columns, the kit's DRC with no error. With the W, F and RWL labels of that copy moved by 0.3 um either way inside their rows, the decoder still passes DRC. Against the column as it is today the one M1.a error at the boundary rail remains.

The first DRC runs failed on M1.b between the strap of one W replica load and the pad of the next (moved apart by 0.2 um), on Metal2 off the 5 nm grid where a jog was centred between two landings (the jog now starts at its lower landing), and on pSD.b between the pmos load's implant and the W driver's across the shared rail (the load's implant now runs on to meet it).

## Decoder bench loads from the extracted column

`benches/row_loads.py` reads `build/extracted/column.spice` and writes the loads of 16 columns to `build/decoder/row_loads.sp`: the gates on each row line as one device for each size, the wire to every other net as a capacitor to VSS, and the wire between row lines as coupling capacitors. `make row-loads` extracts the column and runs it, and the deck fails when the file is missing. The control block's own load on RWL (8 reference cells and one inverter) stays in the deck.

| Load of 16 columns | Gates | Wire to VSS | Coupling |
|---|---|---|---|
| W | a1, 2.4/0.25 um | 11.1 fF | 21.5 fF to its F, 3.3 fF to the W across its VSS rail |
| F | a3, 11.2/0.13 um, and a2, 3.2/0.13 um | 21.9 fF | 21.5 fF to its W, 3.0 fF to the F across its VDD rail |
| RWL | reference cells, 4.8/0.25 um | 19.0 fF | 2.8 fF to F0 |

## F still low after a write

With the W to F coupling in the bench, the extracted decoder reads 15 wrong lines at ss_cold, one in every read that follows a write, so the decoder_lines row is not met. F of the row just written rises from 5.7 to 6.4 ns of its 3 ns cycle and is as low as 0.34 V in the next one, since the W-gated pmos of the F gate (1.6 um) recharges the whole F line, half of whose capacitance is coupled to W, once W has fallen. No size of the F gate was found that meets both this row and the whole macro, so the F gate keeps its 1.6 um and the row stays failed at ss_cold. The sizes tried are below. The checkerboard and access benches run the whole macro with the schematic decoder.

| F gate | Decoder bench at ss_cold | Whole macro |
|---|---|---|
| all four devices 3.2 um | met, F of the read row 63.7 mV above VDD | RWL and SAE in the first write of the access bench at ss_cold, because wr (driven from the control block) settles too late under twice the load |
| all 3.2 um, wr buffered inside the decoder | met | access met, least BL minus RBL at SAE at ss_cold 146.1 mV against 162.9 mV, because wr_b now settles before RWL rises in reads after a write |
| W-gated pmos 3.2 um | met, lowest F that must stay high 0.683 V | checkerboard stops at ss_cold on 'timestep too small' at 617 ns (node xdut.xlen.clkb) |
| W-gated pmos 2.8 um | met, lowest F that must stay high 0.615 V | checkerboard met at tt, ss_cold, ff_hot and sf_cold, 56 bit errors at fs_hot (the written 1s of rows 0, 1, 3, 5, 7, 9 and 11) |
| W-gated pmos 2.4 um | 15 wrong lines | checkerboard met at ss_cold and fs_hot, other corners not run |
| 1.6 um (kept) | 15 wrong lines | as in the verification record, checkerboard met at ss_cold and fs_hot in this check |

The next access in the macro starts at least 5 ns after the row closes, against 0.7 ns in the decoder bench, and the checkerboard reads every word back at every corner with the 1.6 um gate. The 56 errors at 2.8 um, with none at 2.4 um or 1.6 um, were not explained in the time available.

## F beyond the rails from the decoder side

The decoder bench prints how far F of the read row rises above VDD when its W rises, how far F of the written row falls below VSS when its W falls, and the largest excursion of any F line beyond either rail. The figures below are from `signoff run signoff/decoder.toml` on the extracted decoder with the 1.6 um F gate and the coupling of the column as drawn today (W and F 0.28 um apart on Metal3).

| Corner | F above VDD in a read (mV) | F below VSS in a write (mV) | Any F beyond a rail (mV) |
|---|---|---|---|
| tt | 124.1 | 147.1 | 148.5 |
| ss_cold | 107.7 | 175.1 | 175.1 |
| ff_hot | 131.4 | 126.3 | 131.4 |
| sf_cold | 107.5 | 147.6 | 166.5 |
| fs_hot | 109.2 | 139.2 | 139.2 |

In a read F is held only by the wr-gated pmos. The whole F gate at 3.2 um held F of the read row to 63.7 mV above VDD at ss_cold and 76.6 mV at ff_hot, but for the reasons above that gate is not used, so the excursion is left to the column's spacing or shielding of W from F.

The decoder bench takes 25 to 29 s of CPU a corner. DRC takes 13.3 s, LVS 1.1 s and extraction 1.0 s.
