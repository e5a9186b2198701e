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

## Checkerboard target stopped on a fresh clone

On a fresh clone `make checkerboard` stopped after a second, because signoff found no
`build/layout/column.gds`: the target built the netlists and stimuli but not the layout. Every
simulating target now depends on the netlists, the stimuli and the layout, and a test dry-runs each
target on a copy of the tracked files and fails when the layout comes after the first bench or not
at all. On a fresh clone with an empty HOME the target then took 742.5 CPU seconds (12.4 minutes)
and read every bit right.

## Model and testbench under Debian's Icarus Verilog

Debian ships Icarus Verilog 12, which stops at a `return` inside a task of the model and at an
array literal assigned in the engine's testbench ("not yet supported"). Both were written out in
plain statements, and the model tests and the engine's bench now give the same results under
versions 12 and 13.

## Debian's Netgen gives signoff no verdict

Debian's netgen-lvs (1.5.133, command `netgen-lvs`) was tried in place of `netgen` on the column's
LVS. It matched the circuits ("Circuits match uniquely") but prints no final result line, so
signoff stopped with "netgen gave no verdict". CI therefore does not install it and names Netgen as
missing. Debian's Yosys 0.52 was tried first on PATH for the engine's flow and gave the same
figures, but the flow scripts run their own Yosys from the flow's install, so this shows only that
the Yosys on PATH does not reach the flow.

## F beyond the rails

The access bench now measures the highest and lowest level of every F line over the run. The
largest excursion beyond the rails is 174.1 mV at tt, 191.1 mV at ss_cold, 146.0 mV at ff_hot,
185.3 mV at sf_cold and 142.0 mV at fs_hot, against the f_excursion row's 120 mV. F rises above
VDD (1.466 V at ff_hot) and falls below VSS (-0.175 V at ss_cold). The design review traces this
to the W line of the same row, which runs 0.28 um from F on Metal3 in the drawn column, and the row
stands in the pending list until W and F are spaced.

## Column outline and tiling

Two copies of the first drawn column spaced by its box gave 78 DRC errors (DR24), because its Metal1
rails reached 5 nm past each edge for the Via1 enclosure at the shared edge lines. The rails now end
at the edges, and each edge via sits 0.105 um in from the edge on a Metal2 pad 0.21 um wide that
stays inside the outline and 0.23 um from the bitline stub. The vias still alternate between the
left and right line from rail to rail. A prBoundary outline at the 7.2 um pitch holds every shape,
and `layout/array.py` places 16 copies by translation as the cell `array`. DRC and LVS of the array
(3136 devices, 70 ports) pass in `signoff/column.toml`. Run alone on the array, the kit's DRC took
19.1 CPU seconds (its three passes 5.7, 10.4 and 3.0 s) and LVS 6.8 CPU seconds (Magic's extraction
3.2 s, netgen 3.6 s, which took 6.7 s in an earlier run of the same kind).

## VSS straps on Metal4

VSS now reaches a Metal4 strap 0.6 um wide over the column's height, as VDD does, with a stack of
Via1 to Via3 on every VSS rail. The first Metal3 landing pads of 0.2 by 0.29 um failed M3.d (least
area 0.144 um2). The pads in the rows are 0.5 um wide, and the one beside the amplifier's switch
nodes stands upright. In the rows the stack takes the middle VSS line up to a Metal3 bar that reaches
the strap, and two periphery rails whose own Via1 sits at the column edge reach it the same way.

## Reference row at the row pitch

Drawn at the row pitch of 2.17 um (it was 1.75 um), the reference row failed LVS: the Metal1 that
ties the reference pull-down's gates to VDD still ended at the old height of the rail. It now runs to
the rail. RWL is taken up on Metal2 to a Metal3 line 1.6 um above the boundary, clear of the jumper
that carries RBL across the row.

## W and F of a row

W and F ran 0.28 um apart on Metal3, with 1.344 fF of coupling a column against 2.90 fF of wire on
F (extracted column). W is now taken down from its gate pad and F up from its own, with a VSS
shield on Metal3 midway, tied to the middle VSS line and the strap. The coupling is 0.209 fF against
3.00 fF of wire on F, and W carries 2.27 fF of wire (2.25 fF before). The column bench now prints
f_step_mv, the largest move of F while W of the same row pulses, with F fed through 200 ohm: 0.81 mV
at tt, 0.89 mV at ff_hot and 0.72 mV at ss_cold, against 3.69, 4.07 and 3.32 mV on the column before.
Scaled by the same ratio, the excursions of 0.14 to 0.19 V that the whole macro showed would be 31 to
42 mV, which the whole-macro benches were not run to confirm.

The first shield lay 0.22 um from W and raised W's wire to 2.99 fF. With it, the access bench's least
BL minus RBL at SAE fell from 165.0 to 141.8 mV at tt and from 162.9 to 140.0 mV at ss_cold. The
shield is now 0.36 um from both lines, which gave 158.2 mV at tt. The lines themselves had grown
6.9 % heavier in these steps (56.09 to 59.95 fF by the column bench's discharge at tt, and BL's
extracted wire from 22.9 to 26.7 fF), so the line loads were trimmed from 1.6 to 1.3 um wide
(56.17 fF). The bench then gave 167.9 mV at tt, before the ties moved into the strip.

## Amplifier pair and its wells

The pair keeps the order A A B B B B A A, which is ABBA by finger pairs, because adjacent fingers
share a drain and a finer order would leave the drain diffusions unequal. Two dummy fingers now lie
at each end. With all four shorted to the tail, as the single dummies were, the whole-macro read
energy at tt rose from 2.430 to 2.510 pJ, over the 2.5 pJ limit, and the access time from 1.742 to
1.774 ns, because their gates loaded the tail. Their gates and outer diffusions are now on VSS. LVS
drops the outer pair, and the inner two, whose drains are the tail's, are off devices in the
schematic. The read energy is then 2.388 pJ and the access time 1.743 ns.

The bleed devices' wells flanked the upper fingers and stopped short of the lower ones (DR26).
They now run past the lower fingers to 2.1 um beyond the last active finger, symmetric about the
pair's middle, so every finger of both devices lies 1.35 um beside them. The switch well above is
2.6 um from the first active finger, and the latch well below 5.5 um from the last. The periphery
is 1.9 um taller, and the column is 7.2 by 68.4 um.

## Narrower column

The dummy slice on RBL copied the cell's Metal1 and Metal2 and took 3.6 um of the column's 7.2
(DR31). It is now a strip beside the cell: the cell's A1 and A2 drawn with the same BL side
diffusion, gates tied off and far sides left open, so the strip carries their junctions and gate
overlaps on RBL without their leakage. The reference cell reaches RBL on a Metal3 jumper. At the
7.2 um pitch RBL and the middle VSS line jogged in the reference row to the periphery's tracks; at
4.8 um all three lines keep their array tracks through the reference row and jog in the periphery.

| Attempt | Column pitch | Change | Result |
|---|---|---|---|
| 1 | 7.2 um | strip from 3.51 to 4.43 um with the ties at its left end under the rails | DRC fails Act.d (tie of 0.09 um2), pSD.a and pSD.l, line_match 1.125 to 1.138 |
| 1b | 7.2 um | ties moved right of the strip (4.85 um), dummies in the cell's own bands | DRC passes, line_match 1.089 to 1.101 |
| 1c | 7.2 um | VSS lines 0.21 um from RBL on both sides | line_match 0.914 to 0.922 |
| 1d | 7.2 um | the outer VSS line 0.6 um from RBL | line_match 0.996 to 1.004, passes |
| 2 | 7.2 um | ties back in the strip's left end, the dummies moved off the rails, so the array's devices and lines lie within 4.8 um | line_match 1.019 to 1.029 with the outer line 0.5 um from RBL, 0.997 to 1.006 at 0.36 um, passes |
| 3 | 4.8 um | array part alone, described below | DRC of 16 abutted copies passes, no column |
| 4 | 4.8 um | whole column: periphery redrawn into more rows (see Column at a 4.8 um pitch), outer VSS line run into the right edge line, every edge via on the left line, one VDD strap | `signoff/column.toml` passes, line_match 0.998 to 1.006 |

In attempt 1 the implant around each tie was too small (pSD.l asks 0.25 um2 for an opening) and the
tie itself under the least active area. Attempt 2 keeps the implant 0.3 um from the dummies' gates
and 0.18 um from their diffusions: the dummies stand 0.51 um above the VSS rail and 0.415 um below the
VDD rail, the well and implant reach further down beside the strip, and the implant opening around
each well tie is 0.63 by 0.42 um. Its first run failed pSD.a at the first and last VDD rail, where the
opening left a sliver of implant on the side without a row, and the grid check on a Via1 off the
5 nm grid. The opening now runs out of the implant there, and the via is snapped.

As a third attempt the array part alone was drawn at a 4.8 um pitch by the same script, with RBL and
the middle line kept on their array tracks (no periphery to jog to), the outer VSS line run into the
right edge line, every edge via on the left line, and one VDD strap. Sixteen copies abutted pass the
kit's DRC (all three passes) and the project's LU.b and wide-metal measure, at 10.4 um2 a bit. That
drawing is not part of the column.

After attempt 3 the column still stood at the 7.2 um pitch, 15.6 um2 a bit, because the periphery was
drawn for it: the line loads spanned 0.18 to 7.02 um, the write driver and precharge rows 0.3 to
6.9 um, the amplifier with its bleed devices 0.82 to 6.38 um and the Q latch 0.36 to 6.83 um. Outside
BL and RBL the periphery ran four Metal2 tracks on each side (D or Q, the pad, the supply stack and
the shield), where a 4.8 um column with the same pair leaves room for one, and the bleed devices'
wells reached 1.5 um beyond RBL, where 1.2 um would be left to the column edge. Attempt 4 redraws
the periphery.

## Column at a 4.8 um pitch

The column is 4.8 by 82.75 um (397.2 um2), against 7.2 by 68.4 um (492.5 um2) at the 7.2 um pitch,
and the array takes 10.4 um2 a bit. The array part is the one of attempt 3. The periphery is 45.4 um
tall, 14.35 um more than before, because what stood side by side now stands in rows of its own.

| Region, top to bottom | Contents |
|---|---|
| line load | two rows of 1.0 um gates, one BL finger left of the axis and one RBL finger right of it in each row, each gate running through both rows and fed from its line between them |
| write logic | enable inverter, NOR and NAND in one PMOS and one NMOS row, between a VDD and a VSS rail |
| driver | write pull-down and its RBL copy, then the write-1 hold device and its RBL copy, as before |
| precharge | precharge devices and equaliser, with the PRE_b bar below |
| bleed | each switch in series with its long device in one strip of diffusion under the PRE_b bar, both strips in one well on the axis |
| sense | the amplifier as before |
| output | Q latch, then the output buffer and its dummy in rows of their own |

In the periphery BL, the middle VSS line and RBL run on Metal2 at 1.2, 2.4 and 3.6 um, so the
amplifier keeps its earlier drawing about the axis at 2.4 um. The lines reach these tracks from the
array's (2.4, 3.15 and 3.66 um) by jogs just below the boundary; BL's jog is 1.2 um long and RBL's
0.06 um, which the extracted line_match covers. The four Metal2 tracks beside each line are gone.
D comes up from its pin on a Metal4 line at 0.55 um, 0.25 um beside the VDD strap, and drops to the
NOR and NAND over a Metal3 bar. The NOR and NAND outputs reach the driver's gates on short Metal3
lines, and WDEN runs on its Metal3 line through the write logic. Over the whole column there is one
VDD strap at 1.2 um and the VSS strap at 3.6 um.

Along their length BL and RBL face only VSS lines on Metal2. Via pads of the write logic stand
beside them, 0.26 to 0.4 um away and 0.38 to 0.76 um long (D, WDEN, the NOR and NAND outputs and two
VDD stacks), as the PRE_b drops and the switch pads did at 7.2 um.

The bleed devices' wells no longer flank the pair. The well of the switches and long devices is
symmetric about the pair's axis, and its lower edge lies 3.0 um above the first active finger. The
latch well below is 5.5 um from the last finger, as before. The long devices' gate and sources are
tied to the middle VSS line between the two strips.

The Q latch keeps its mirrored halves, moved 0.13 um towards the axis so that its PMOS lie 0.31 um
inside the well at the column's edge. The amplifier's out and outb gates jog by the same amount under
the VDD rail to reach them. qi reaches the dummy buffer on Metal3 and qb the output buffer on Metal2.
The wells and the PMOS implant of the write logic and the latch run to the column's edges and merge
with the neighbour's.

`signoff run signoff/column.toml -j 3` passes: DRC and LVS of the column and the array, the column
bench (no bit errors, line_match 0.998 at ff_hot to 1.006 at tt, ss_cold and sf_cold, f_step_mv
0.80 at tt, 0.89 at ff_hot and 0.72 at ss_cold) and the planted LVS fault. `make layout-rules`
finds no LU.b or wide-metal spacing violation on the column or the array.

## Coupling to the neighbouring columns

In the extracted array of 7.2 um columns the middle column's BL couples 0.202 fF to the left
neighbour's RBL and 0.055 fF in all to the other lines of both neighbours, against 26.9 fF of wire on
BL. With the first tiled column, whose dummy copied the cell at the right edge, the same figure was
0.878 fF.

In the extracted array of 4.8 um columns (`signoff extract signoff/column.toml array`) the middle
column's BL couples 0.539 fF to the left neighbour's RBL and 0.122 fF in all to the other nets of both
neighbours, against 27.75 fF on BL, and its RBL couples 0.539 fF to the right neighbour's BL. The RBL
strip of one column now stands 0.82 um from the next column's cell, where it stood 3.2 um away at the
7.2 um pitch. The column bench extracts the column alone and does not see this coupling. Scaled by
the neighbour's RBL swing at SAE (0.21 V at tt, 0.19 V at ss_cold in the access bench), it would move
BL by about 4 mV, which no bench was run to confirm.

## Whole-macro figures on the tile-ready column

The benches below were run one at a time with `signoff sim signoff/retbit.toml BENCH --corner C` on
the extracted column as committed, and on the column as it stood before this work, with the
schematic periphery of the other blocks in both.

| Bench | Corner | Figure | Before | Now |
|---|---|---|---|---|
| access | tt | t_access_ns | 1.742 | 1.743 |
| access | tt | least BL minus RBL at SAE (mV) | 165.0 | 166.4 |
| access | tt | lowest BL at SAE (V) | 0.827 | 0.824 |
| access | tt | sae_after_w_ps | 204.2 | 204.2 |
| access | ss_cold | t_access_ns | 2.762 | 2.760 |
| access | ss_cold | least BL minus RBL at SAE (mV) | 162.9 | 164.7 |
| access | ss_cold | lowest BL at SAE (V) | 0.731 | 0.726 |
| access | ss_cold | sae_after_w_ps | 315.4 | 314.8 |
| energy | tt | e_read_pj | 2.430 | 2.388 |
| leakage | ff_hot | leak_na_per_bit | 13.82 | 8.99 |
| sense | ss_cold, 20 samples | read_differential, mean minus 3 sigma (mV) | 92.0 | 67.7 |
| sense | ss_cold, 100 samples | read_differential, mean minus 3 sigma (mV) | 89.6 | 90.4 |
| offset | ff_hot, 100 samples | sa_offset, sigma (mV) | 9.20 | 8.98 |

The leakage falls by 4.8 nA a bit because the strip's dummies have open far sides. The lowest BL at
SAE is 3 to 5 mV lower, 24 mV over VDD - 0.4 V at tt and 46 mV at ss_cold. The two 20-sample figures
of the sense bench draw different mismatch, because the netlists hold different devices, and their
means differ by 15.7 mV against a spread of 23 to 25 mV a sample. The 100-sample runs agree within
0.8 mV.

## Whole-macro figures on the 4.8 um column

The benches below were run one at a time with `signoff sim signoff/retbit.toml BENCH --corner C` on
the extracted 4.8 um column, with the schematic periphery of the other blocks as before. The leakage
and offset benches simulate the bit column and the amplifier from their schematics, so their figures
do not depend on the drawing and repeat those of the 7.2 um column.

| Bench | Corner | Figure | 7.2 um column | 4.8 um column | Limit |
|---|---|---|---|---|---|
| access | tt | t_access_ns | 1.743 | 1.759 | 3 (stretched) |
| access | tt | least BL minus RBL at SAE (mV) | 166.4 | 168.1 | |
| access | tt | lowest BL at SAE (V) | 0.824 | 0.823 | |
| access | tt | sae_after_w_ps | 204.2 | 206 | at least 0 |
| access | ss_cold | t_access_ns | 2.760 | 2.804 | 3 (stretched) |
| access | ss_cold | least BL minus RBL at SAE (mV) | 164.7 | 167.2 | |
| access | ss_cold | lowest BL at SAE (V) | 0.726 | 0.729 | |
| access | ss_cold | sae_after_w_ps | 314.8 | 314.6 | at least 0 |
| energy | tt | e_read_pj | 2.388 | 2.354 | 2.5 |
| leakage | ff_hot | leak_na_per_bit | 8.99 | 8.99 | 15 |
| sense | ss_cold, 100 samples | read_differential, mean minus 3 sigma (mV) | 90.4 | 85.7 | at least 60 |
| offset | ff_hot, 100 samples | sa_offset, sigma (mV) | 8.98 | 8.98 | 10 |

Every row is met. Two move towards their limits. The access time at ss_cold rose by 44 ps, which
leaves 196 ps under the 3 ns of the stretched access row instead of 240 ps, and the sense bench's
mean minus 3 sigma fell by 4.7 mV, which leaves 25.7 mV over its limit instead of 30.4 mV. The
lowest BL at SAE is 23 mV over VDD - 0.4 V at tt and 49 mV at ss_cold.

## Reference ratio at the cold, high-supply crossing

The reference cell's current was 0.555 of the cell's at ss, 1.32 V and -40 C, over the 0.45 to 0.55
that keeps read-0 and read-1 differentials alike. The series stack of the reference loses less to
velocity saturation than the cell's single A1 at a high supply, so the ratio rises with the supply.
M3 and A3 of the reference were narrowed from 0.30 to 0.27 um, which moves every ratio down by
about 0.013. Over the five corners and the sixteen crossings of supply and temperature the ratio
now lies within 0.467 (ff, 1.08 V, 105 C) and 0.541 (ss, 1.32 V, -40 C). The lower reference
current lengthens the read pulse slightly, which put BL at SAE 5 mV lower at ff_hot in the access
bench (0.919 to 0.914 V) and raised the least BL minus RBL there from 188.9 to 196.4 mV.

## First write lost at ff_hot under the trapezoidal rule

On the 4.8 um column the checkerboard at ff_hot read 8 wrong bits, all the 1s of the first word
written. The cells had been written, and returned to their old state as W fell and F rose at the end
of the write. The integrator had stepped 0.25 ns across that edge under the trapezoidal rule with
its 1 ns step limit, and the undamped rule rang the cell through its trip point. The same 20 ns
under gear, or under the trapezoidal rule with a 20 ps step limit, kept the written value. Damping
the rule slightly (xmu = 0.4) kept that first word, but the whole run then lost 32 bits in four
other writes of 1. The checkerboard runs under gear again, the project's method, which read every
bit right at ff_hot in 807 s of CPU against 740 s under the damped trapezoidal rule. The sense deck
keeps the trapezoidal rule, under which 100 samples at ss_cold wrote and read both values on the
4.8 um column.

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

## SAE in a write with the extracted decoder

With the drawn decoder in the whole macro, the access bench fired SAE in its first write at tt. The
decoder's inverter of wr (0.3/0.6 um), meant for the read replica's gate alone, drove a Metal2 bus
line the full height of the decoder, 31 fF with 14 fF of it to wr and 13 fF to low0. As wr rose
within the setup window, its edge pushed wr_b to 1.44 V, and wr_b fell too late to hold RWL low
when the row enable rose. In reads after a write, wr_b rose as late and held RWL back, which put the
access time at ss_cold at 3.41 ns. The wr_b line now stops at the read replica, the bus runs wr_b
between the VSS and VDD lines, its inverter's NMOS is 0.6 um, and the control block's wr driver is
twice as wide (4.0/2.0 um). With the row enable's 10 fF wire estimate taken out of the control
block, since the extracted decoder holds that wire, the access bench gave 1.821 ns at tt and
2.994 ns at ss_cold, against 1.764 and 2.804 ns with the schematic decoder, and the lowest BL at
SAE 0.697 V at ss_cold.

## Read energy with the extracted decoder

The read energy by block at tt (energy_split bench, all-1 word) rose from 2.350 to 2.690 pJ when the
drawn decoder replaced its schematic in the whole macro, over the 2.5 pJ of the read_energy row:

| Block | Schematic decoder (pJ) | Extracted decoder (pJ) |
|---|---|---|
| input latches | 0.075 | 0.141 |
| decoder | 0.242 | 0.475 |
| control | 0.455 | 0.491 |
| columns | 1.578 | 1.584 |
| total | 2.350 | 2.690 |

The decoder's bus carries the eight predecode lines over its full height at a 0.41 um pitch, each
about 39 fF with its neighbours' coupling, against the 8 fF that the schematic estimated, and the
address lines about 10 fF each, which the latches now drive. Every read of the energy bench changes
all four address bits, so four predecode lines and four address lines swing in each. The high lines
need to reach only their own four rows and every line could be spaced wider. Until that redraw is
made and the energy is back under its limit, the whole-macro benches keep the decoder's schematic,
and the drawn decoder is signed off alone in `signoff/decoder.toml`.

## Amplifier offset with the bleed acting

The offset bench held the amplifier's PRE_b at VDD, so the bleed never acted, and every decision
started from pair drains that the column never gives the amplifier. In the column PRE_b is low
through the precharge, and the bleed holds db and dr below the level where the latch NMOS alone
would settle them: at tt 0.82 V against 1.03 V, with the outputs at 1.20 V. PRE_b rises at the
clock edge, and SAE follows 0.86 ns later at tt and 0.65 ns later at ff_hot (access bench,
sae_after_pre_ps). In that time the drains recover only to 0.87 V at tt and 1.06 V at ff_hot,
against 1.03 V and 1.13 V without the bleed (nominal devices on the offset bench). Starting lower,
they reach the latch threshold sooner after SAE, so the pair amplifies the input for less time
before the latch decides, and the latch devices carry more of the offset. The offset bench now starts from the operating point with PRE_b low and raises it by
that time before SAE at each corner. With the amplifier as it stood, sa_offset_worst then gave
10.00 mV at ff_hot over 100 samples, over the 10 mV limit, and sa_offset 8.81 mV at tt.

The changes below were each run on that bench at ff_hot over the same 100 samples. The read energy
and the access time at ss_cold come from the energy and access benches with every block as a
schematic (`signoff sim ... --schematic`), which were run only where a change looked worth keeping.

| Change to the amplifier | Offset sigma at ff_hot (mV) | Read energy at tt (pJ) | Access at ss_cold (ns) |
|---|---|---|---|
| none | 10.00 | 2.000 | 2.417 |
| bleed device 0.15/8 um | 9.97 | | |
| bleed device 0.15/16 um | 9.82 | | |
| bleed device as two diodes of 0.15/2 um in series | 10.07 | | |
| latch NMOS 1.0/0.4 um | 10.90 | | |
| latch NMOS 1.5/0.2 um | 9.59 | | |
| latch NMOS 1.6/0.3 um | 9.10 | 2.076 | 2.469 |
| latch NMOS 2.0/0.3 um | 8.83 | 2.117 | 2.509 |
| bleed switches 0.6/0.13 um | 9.11 | 2.061 | 2.422 |
| bleed switches 1.0/0.13 um | 8.46 | 2.113 | 2.429 |
| tail 0.4/0.5 um | 9.21 | 2.017 | 2.480 |
| tail 0.4/0.8 um | 8.48 | 2.063 | 2.584 |
| tail 0.3/0.5 um (kept) | 8.69 | 2.004 | 2.521 |

A weaker bleed helped little, because the drains' level moves only with the logarithm of the bleed
current, and the stacked diodes put the bleed near threshold, where its own mismatch sets the drain
levels. Without any bleed the offset was 8.28 mV, but after a write-0 db then stood at 1.72 V
against 1.12 V on dr at SAE (ff_hot, nominal), which reads wrong beyond 100 mV, so the bleed stays.
Wider latch NMOS carry the bleed current at less overdrive and match better, and wider bleed switches
lift the drains by their channel charge as PRE_b turns them off, but both load the outputs or PRE_b
and cost 0.06 to 0.11 pJ of the read energy. The weaker tail gives the pair back its time to amplify
for 0.004 pJ, and slows the decision instead. On the extracted column the access time rises by
0.10 ns at tt and 0.18 ns at ss_cold.

The time from PRE_b to SAE is that of the macro with the decoder's schematic, which the whole-macro
benches simulate. With the drawn decoder it is longer (0.91 ns at tt, 1.57 ns at ss_cold), which
leaves the drains more time to recover.

A throw-away bench that cycles the amplifier as in use (a read, a 5 ns precharge with both lines at
VDD, then a read whose lines fall to their levels over the PRE_b lead) gave 9.29 mV before and
8.40 mV after the change at ff_hot over 100 samples, so the gain carries over from the offset bench.
The same bench with a write-0 on BL before the precharge showed the bleed's job unchanged at tt,
ff_hot, sf_cold and fs_hot, where db and dr meet again by SAE. At ss_cold the bleed does not finish
within the precharge: db stays 21 mV over dr at SAE, which shifts the first read after a write-0 by
10.35 mV before and 9.57 mV after the change (nominal devices). That read is part of every sample of
the sense bench, whose read_differential row holds at ss_cold. It was not pursued further.
