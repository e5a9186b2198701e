# retbit datasheet

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read against a reference bitline that a half-strength copy of the read stack discharges. A read
loads only the cell's QB node through one NMOS, so the pull-down stack is sized for read stability
alone. A write drops F, which opens the cell's left inverter and turns on a PMOS access device
beside the NMOS one, so both values are written rail to rail through the one bitline.

The column and the row decoder are drawn under the kit's logic rules, and the column is abutted 16
times into the array. Figures of the whole-macro benches (checkerboard, access, addressing, energy,
retention and the model bench's macro run) come from the extracted columns (capacitance only), with
the decoder, the control block, the replica bitline, the input latches and the output loads as
schematics. The drawn decoder is checked and simulated alone, and is not yet in the whole-macro
benches (see Layout). The sense bench holds two extracted columns with the decoder's blocks and the
control as schematics. Figures of one cell or one amplifier come from the schematic. Everything is
simulated in ngspice through `signoff sim` or `signoff run`, and signoff reports the whole-macro
rows as met on the schematic, because the control block is not drawn. Each table names its source
and run.

The macro holds no feedback amplifier and no self-biased block. The sense amplifier is a clocked
latch, the reference is a copy of the cell's read stack, and nothing is biased, so no stability or
start-up figure applies.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts an access. High phase: access. Low phase: precharge, input latches open. |
| EN | input | Access enable, sampled at the rising edge. With EN low the cycle only precharges. |
| WEN | input | 1 writes D to word A, 0 reads word A. Sampled at the rising edge. |
| A[3:0] | input | Word address, sampled at the rising edge. |
| D[15:0] | input | Write data, sampled at the rising edge. |
| Q[15:0] | output | Read data. Holds the last word read until the next read. Writes and idle cycles leave it unchanged. |
| VDD | supply | 1.2 V for array and periphery. |
| VSS | ground | |

## Timing

| Parameter | Value | Condition |
|---|---|---|
| Clock period | 10 ns | 100 MHz, high phase 5 ns |
| Setup of A, EN, WEN, D to the rising CLK | 0.5 ns | every corner |
| Hold of A, EN, WEN, D after the rising CLK | 0.3 ns | every corner |
| Input edges | 100 ps | through 500 ohm |
| Q load | one sg13g2_inv_1 input and 10 fF | |

Read access time, from CLK at 50% to the last Q bit at 50%, for a read of 0s after 1s and of 1s
after 0s at row 15, whole macro with the extracted column (access bench, CI run):

| tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|
| 1.871 ns | 2.922 ns | 1.459 ns | 2.283 ns | 2.417 ns | 5 ns (stretch 3 ns) |

The input latches are transparent while CLK is low, so the predecode settles during the low phase
and the row enable, set by the rising edge, never meets a changing predecode when the setup is
met. The whole-macro benches drive every input valid only from the setup time before each rising
edge to the hold time after it, and drive the complement outside that window, so both values are
exercised at every corner.

## Operation

A rising edge with EN high sets the row enable and turns the precharge off. In a read, the
decoder raises the selected W and the reference wordline RWL. The cell discharges BL and the
reference cell of each column discharges RBL at about half the rate. RWL also drives reference
cells on a replica bitline in the control block, whose trip clears the row enable and ends the
read pulse (WLOFF). SAE rises once RWL has fallen, so no cell is on its bitline when the amplifier
fires. Each column's current-latch amplifier compares BL with RBL and sets its Q latch. SAE falls
and the precharge turns on when CLK falls.

In a write, WDEN rises with the edge. Each column's NMOS driver pulls BL low for a 0, and for a 1
a PMOS of the precharge, gated by D and WDEN, holds BL at VDD. The decoder
raises W and drops F on the selected row for a pulse set by a long-channel inverter chain. When the
row enable is cleared, W falls and F rises, and a replica of the F line releases WDEN and lets the
precharge turn on only once F is back high, because with F low a cell follows its bitline.

SAE is raised on reads only, and only SAE loads Q.

## Cell

| Device | Type | W/L (um) | Connection |
|---|---|---|---|
| M1 | PMOS | 0.15/0.30 | VDD to QB, gate Q |
| M3 | NMOS | 0.70/0.13 | QB to n1, gate Q |
| A3 | NMOS | 0.70/0.13 | n1 to VSS, gate F |
| M2 | PMOS | 0.30/0.13 | VDD to Q, gate QB |
| M4 | NMOS | 0.20/0.13 | Q to VSS, gate QB |
| A1 | NMOS | 0.15/0.25 | BL to QB, gate W |
| A2 | PMOS | 0.20/0.13 | BL to QB, gate F |

The control states are those of the published cell (Bisht and Mittal, "Process Corner Analysis of
a Single-Ended 7T SRAM Cell at 32 nm Technology Node", Section II, Table II): hold F=1 W=0 BL=1,
read F=1 W=1 BL=1, write-0 F=0 W=1 BL=0, write-1 F=0 W=1 BL=1. A word is a whole row, so F=0
never half-selects a cell.

## Reference and sense amplifier

Each column's RBL carries a reference cell, a copy of the cell's read stack (A1, M3, A3) with a
second device of A1's geometry (0.15/0.25 um) in series and M3 and A3 at 0.27 um. Its current is
0.471 to 0.497 of the cell's over the five corners, and 0.467 to 0.541 over the sixteen crossings
of supply and temperature (the refratio bench, run once at each). RBL also carries one dummy in every
row, the cell's A1 and A2 with their gates off and their far sides open, so it matches BL in
capacitance without their leakage, and a VSS line on Metal2 runs between the two lines and at both
column edges. A MOS capacitor of 1.3/1.0 um on each line sets the swing that the read pulse
leaves. The control block holds a replica of half a
bitline (8 cell diffusions, half the wire and half the line capacitor) with 8 reference cells on
RWL, which falls at the rate of a bitline with 16, so the pulse follows the cell current over
corners. The replica drives the row-enable gate directly.

The sense amplifier is a current latch with an NMOS pair (3.2/0.5 um) on BL and RBL above a tail
(0.3/0.5 um) switched by SAE, and a cross-coupled latch (NMOS 1/0.3 um, PMOS 0.3/0.13 um) whose
outputs are reset to VDD while SAE is low. The pair drains have no reset. The latch NMOS pull them
up towards one threshold below the outputs, so each drain holds its own NMOS threshold and part of
the latch NMOS mismatch cancels. A weak bleed from each drain to VSS during the precharge (a minimum
switch on PRE_b in series with a 0.15/4.0 um device) holds them below that level, so that a write-0,
which pumps db above it, does not carry over into the next read. At tt the drains sit at 0.82 V
during the precharge and recover to 0.87 V by SAE, against 1.03 V without the bleed (nominal
devices, offset bench). The tail is weak so that the pair amplifies the input for long enough
before the drains reach the latch threshold. Off devices on RBL in the precharge and the
write driver copy the BL devices, so the kickback of the pair moves both lines alike. The Q latch
is a NOR set-reset latch behind equal input inverters, so its load on the amplifier does not
depend on the bit it holds.

## Layout

The column, the array of 16 columns and the row decoder are drawn by the klayout.db scripts under
`layout/` and written to `build/layout/` by `make layout`. The control block, the replica bitline and
the input latches of A, EN and WEN are not drawn yet. They are schematics with estimated wire loads.

![Drawn column](img/column.png)

The column from `build/layout/column.gds`, rendered by `layout/plot.py` (`make plots`). The bitcell
array is above, with the reference row at its foot, and below it the line capacitors, the precharge
and write logic, the amplifier and the Q latch. Each row holds one cell on BL and a strip of 0.92 um
on RBL that carries the diffusion of the cell's A1 and A2 with their gates off. The amplifier's
input pair is drawn in AA BB BB AA order with two dummy fingers at each end, and the wells of the
bleed devices lie symmetric about the pair, 3.0 um above its first active finger.

| Item | Size | Area |
|---|---|---|
| Row (cell, RBL strip, rails) | 4.8 x 2.17 um | 10.4 um2 a bit |
| Column | 4.8 x 82.75 um | 397.2 um2, 24.8 um2 a bit |
| Array of 16 columns | 76.8 x 82.75 um | 6355 um2 |
| Row decoder with predecode and replica rows | 29.94 x 57.58 um | 1724 um2 |

The column has an outline (prBoundary) at its 4.8 um pitch that holds every shape, and the array
places 16 copies by translation only, each one pitch right of the last, so the edge VSS lines on
Metal2 and the rails are shared. W and F of each row, RWL, PRE_b, WDEN and SAE run across the column
on Metal3 and connect on abutment. A VSS line on Metal3 runs between W and F of each row, which cut
their coupling from 1.34 fF to 0.21 fF a column. BL, RBL and the VSS lines run vertically on Metal2,
so each bitline faces only VSS or its own column's other line. VDD and VSS each have one Metal4 strap
over the full height, with a via stack to every rail. The extracted BL carries 27.8 fF of wiring in
the array, of which 0.54 fF couples to the left neighbour's RBL and 0.12 fF to other lines of the
neighbouring columns (`signoff extract signoff/column.toml array`).

![Row decoder beside the array's lower left corner](img/decoder.png)

The row decoder from `build/layout/decoder.gds`, beside the lower left corner of the array. It has
one row slice per row at the 2.17 um pitch, mirrored in pairs with its rails on the array's, the
RWL slice beside the reference row, the F replica and its gate loads below it, and the predecode
below them. W, F and RWL leave on Metal3 at its right edge. The script reads the height of every
row line and rail from the column's GDS. Address, row enable and wr enter on Metal2 at the bottom
edge.

With the extracted decoder in the whole macro the read energy at tt is 2.71 pJ against 2.36 pJ with
its schematic, over the 2.5 pJ limit, because its predecode lines run the decoder's full height on a
dense Metal2 bus (about 39 fF each), and the access time at ss_cold is 3.08 ns against 2.92 ns. Until the bus is
redrawn the whole-macro benches keep the decoder's schematic, and the pending list says so.

The macro is not assembled yet. The array and the decoder take 8079 um2 before the control corner,
against 18,151 um2 of cells for a register file of the kit's latches.

## Electrical characteristics

Figures from the CI run (`signoff run signoff/retbit.toml` through `.ci/run`), without mismatch
unless a statistic is named. The source column says whether a figure comes from the extracted
column (the 16 columns extracted, with the decoder, control and input latches as schematics), the
schematic or the model. ngspice runs at its default tolerances. Against a reference at a 2 ps step
the sense bench read BL - RBL about 2 to 3 % high and the write pulse up to 4 % long, and at ff_hot
BL at SAE up to 17 mV low (verification record, "Integration accuracy", run on the 7.2 um column).

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| Read access time, CLK to last Q (ns) | 1.871 | 2.922 | 1.459 | 2.283 | 2.417 | 5 | extracted column, access bench |
| Least BL - RBL at SAE, access and checkerboard (mV) | 176.7 | 164.4 | 198.2 | 160.5 | 190.6 | | extracted column |
| Lowest BL at SAE, access and checkerboard (V) | 0.816 | 0.725 | 0.919 | 0.746 | 0.690 | | extracted column |
| SAE after the selected W falls (ps) | 209 | 324 | 152 | 242 | 287 | at least 0 | extracted column, access bench |
| PRE_b rising to SAE rising (ns) | 0.86 | 1.36 | 0.65 | 1.08 | 1.14 | | extracted column, access bench |
| Largest F excursion beyond the rails (mV) | 48.7 | 41.1 | 49.3 | 43.6 | 43.1 | at most 120 | extracted column, access bench |
| Read pulse, selected W (ns) | 0.60 | 0.94 | 0.46 | 0.77 | 0.77 | at least 0.25 | extracted column, sense bench |
| Write pulse, selected F low (ns) | 1.68 | 2.00 | 1.60 | 1.70 | 2.29 | at least 1 | extracted column, sense bench |
| BL to RBL capacitance ratio | 1.006 | 1.006 | 0.998 | 1.006 | 1.004 | 0.98 to 1.02 | extracted column, column bench |
| Read SNM, nominal (mV) | 327.2 | 299.9 | 336.3 | 303.0 | 259.7 | | schematic, `make margins` |
| Write margin, nominal (mV) | 448.1 | 260.6 | 531.9 | 274.6 | 425.7 | | schematic, `make margins` |
| Amplifier offset sigma, 30 samples (mV) | 9.47 | 8.13 | 10.4 | 8.16 | 9.78 | | schematic, `make offset-corners` |

| Parameter | Value | Condition | Limit | Source |
|---|---|---|---|---|
| Read energy, worse of an all-0 and an all-1 word | 2.357 pJ | tt | 2.5 pJ | extracted column |
| Array leakage per bit, larger of all-0 and all-1 | 8.99 nA | ff_hot, BL at VDD | 15 nA | schematic |
| Read SNM, mean - 3 sigma of 200 samples | 219.7 mV | fs_hot | 90 mV | schematic |
| Write margin, mean - 3 sigma of 200 samples | 196.8 mV | ss_cold | 80 mV | schematic |
| Amplifier offset sigma, 100 samples | 7.82 mV, 8.69 mV | tt, ff_hot | 10 mV | schematic |
| BL - RBL at SAE, mean - 3 sigma of 200 samples | 106.4 mV | ss_cold | 60 mV | extracted column, sense bench |
| Write pulse | 1.16 ns | ff, 1.32 V, -40 C | 1 ns | extracted column, sense bench |
| Standby retention | every bit held | 0.8 V, ss_cold, 0 C | | extracted column |
| Read access time, model against transistors | 4.8% | tt | 15% | model and extracted column, model bench |

The array leakage fell from 13.8 to 9.0 nA a bit when the RBL dummies lost their far-side
diffusions, which had leaked onto RBL. The leakage row simulates the bit column's schematic, whose
dummy devices follow the drawing.

The offset bench raises the amplifier's PRE_b before SAE by the macro's own time at each corner
(0.65 ns at ff_hot to 1.36 ns at ss_cold), so the bleed acts as in a read. Its 30-sample sigmas come
from the first 30 of the rows' 100 seeds, which spread wider than the whole set, and a sigma from 30
samples has a standard error of about 13%. The rows are judged over 100 samples.

### Standby retention

In standby the clock is stopped, every row is closed and VDD falls to 0.8 V. The stretch row
standby_retention writes the checkerboard, holds it for 80 ns at 0.8 V at ss_cold and 0 C and reads
it back on the whole macro. Because that run is short and starts from a written state, retention is
also shown by the hold SNM of one cell (W = 0, F = BL = VDD = 0.8 V), from the schematic with
`make hold-snm` (`signoff sim signoff/retbit.toml hold_snm`):

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot | ss, 0 C |
|---|---|---|---|---|---|---|
| Hold SNM at 0.8 V, nominal (mV) | 323.6 | 353.8 | 260.1 | 332.9 | 275.2 | 345.4 |

With 200 mismatch samples the hold SNM at 0.8 V is 259.8 mV mean, 8.2 mV sigma and 235.2 mV at mean
minus 3 sigma at ff_hot, the least corner, and 275.1, 8.2 and 250.5 mV at fs_hot.

## Real-number model

`model/retbit_model.sv` is a SystemVerilog module with the macro's ports (in lower case) and a
storage of 16 words. Its read path follows the circuit's equations in real numbers. W rises
`t_decode_ns` after the edge. BL falls at `i_cell_ua / c_bl_ff` for a stored 0 and RBL at
`i_ref_ua / c_bl_ff` until W and RWL have fallen, which is `t_trip_ns + t_wl_off_ns` later. SAE
rises `t_sae_ns` after that, and Q follows after `t_resolve_ns + t_q_ns`. The amplifier takes the
sign of BL - RBL - `offset_mv`. A read whose differential the offset overturns gives X on that bit
of Q, never a guess, and so does a read whose SAE would come after CLK has fallen. A write stores
its word `t_write_ns` after the edge. An input that changes within the setup (0.5 ns) or hold
(0.3 ns) window of a rising edge makes that access unknown, which writes X into the addressed word
(every word when the address is unknown) and into Q. Only EN = 1 starts an access, and an unknown
EN makes the addressed word (every word when A is unknown) and Q unknown, whatever WEN holds. The
model bench times a read at the change of Q to the word that the read must return, and fails when
the model reads any bit wrong.

The model bench (`python3 -m retbit.modelbench`, a command bench) takes every parameter from a
block simulation at the corner, through the corner's models and the signoff netlist, and then
simulates the whole macro with the extracted column in the same run.

| Parameter | Block simulation | tt | ss_cold |
|---|---|---|---|
| `t_decode_ns` | input latches, predecode, row 15's driver, replica rows and control with the gate and extracted wire loads of 16 columns: CLK to W at 50% | 0.351 | 0.550 |
| `t_trip_ns` | same: W rising to the row enable falling (the replica's trip) | 0.409 | 0.632 |
| `t_wl_off_ns` | same: the trip to the later of W and RWL falling | 0.192 | 0.307 |
| `t_sae_ns` | same: W and RWL fallen to SAE rising | 0.203 | 0.317 |
| `t_write_ns` | same, write cycle: CLK to F back high | 2.25 | 2.86 |
| `c_bl_ff` | extracted column, 10 uA discharge of BL | 56.6 | 56.0 |
| `i_cell_ua`, `i_ref_ua` | one cell and one reference cell on lines of `c_bl_ff`, a W pulse of the row path's width and edges, mean current | 37.8, 19.0 | 21.6, 10.6 |
| `offset_mv` | the offset bench's bisection, without mismatch, with the corner's PRE_b lead | 0.16 | 0.00 |
| `t_resolve_ns`, `t_q_ns` | amplifier and Q latch with their line and Q loads, at the model's line levels: SAE to the latch output split by VDD/2, then to Q | 0.403, 0.208 | 0.508, 0.382 |

The tt column is from the CI run and the ss_cold column from `make model-record`, both on the
present design. At ss_cold the nominal amplifier is still balanced 1.4 ns after SAE at zero input,
so the offset search ends there and gives no offset. Without a parameter file the model uses the
tt set written in its source, which the engine's testbench runs on.

| Figure | Model | Extracted column | Corner |
|---|---|---|---|
| Read access time (ns) | 1.766 | 1.855 | tt, CI run |
| Read access time (ns) | 2.696 | 2.880 | ss_cold, `make model-record` |
| Least BL - RBL at SAE (mV) | 200 | 179 | tt, CI run |
| Least BL - RBL at SAE (mV) | 178 | 167 | ss_cold, `make model-record` |

The model reads 5 to 6% fast. Its differential is 7 to 12% larger than the transistors'. Its
currents come from one cell on a lumped line and stay constant over the pulse, and the difference
has not been traced further. `make model-record` runs the model over 100,000 reads at tt and at
ss_cold, with the offset, cell current and reference current drawn for every read from normal
distributions whose sigmas come from 100-sample mismatch runs (7.82 mV, 4.5% and 3.5% at tt,
6.79 mV, 6.1% and 5.0% at ss_cold). No read failed at either corner. The record was run on the
present design.

![Model against transistors at tt](img/model.png)

A read of row 15 after a read of the complement, from the model bench at tt (`make plots`, which
runs `signoff sim signoff/retbit.toml model --corner tt`). The upper plot holds BL and RBL of a
column that reads 0, the lower plot Q of a column that reads 1 and of one that reads 0, from the
extracted column (solid) and from the model's equations with the parameters of the same run
(dashed). After SAE the amplifier's kickback moves the real lines, which the model leaves out.

## March C- engine

`rtl/march.sv` sits between a requester and the macro and runs March C- over the 16 words:
up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0). It runs the sequence once with
each of five data backgrounds (0000, 5555, 3333, 0F0F and 00FF hex), where 0 stands for the
background and 1 for its complement, so coupling between the bits of one word is found as well as
coupling between words. A run takes 801 cycles (8.01 us at 100 MHz).

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | macro clock, asynchronous reset (active low) |
| start | input | starts a run from idle |
| busy, done, pass | output | run in progress, run finished, verdict (valid with done) |
| fail_addr[3:0], fail_bits[15:0] | output | address of the first failing read and the bits that differed |
| mem_en, mem_wen, mem_a[3:0], mem_d[15:0] | output | EN, WEN, A and D of the macro |
| mem_q[15:0] | input | Q of the macro |

One macro operation is issued per cycle. EN, WEN, A and D leave flip-flops clocked on the falling
edge, half a period away from the rising edge at which the macro's input latches close. Q of a
read is compared at the rising edge one cycle after the edge that started the read, so the macro
has the full period to deliver it. A bit of Q that is unknown counts as a mismatch.

The engine was taken through the kit's OpenROAD flow by `flow/run.sh` (`make flow`) with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, a 5% derate and a 10 ns clock. The outputs to
the macro carry 0.5 ns as their maximum and -0.3 ns as their minimum output delay (the macro's
setup and hold), and mem_q arrives at most 5 ns and at least 1 ns after the rising edge.

| Figure | Value | Source |
|---|---|---|
| Cells, without fillers | 382 | routed block, CI run |
| Cell area | 6857 um2 | routed block, CI run |
| Core | 110.4 x 109.6 um | routed block, CI run |
| Routing violations | 0 | routed block, CI run |
| Worst setup slack, slow and fast | 1.435 ns (slow) | routed block with its parasitics, CI run |
| Worst hold slack, slow and fast | 0.179 ns (fast) | routed block with its parasitics, CI run |

The core is larger than the cells need, because the kit's power ring wants a core of about
100 um. The setup figure is the recovery of rst_n at the falling-edge flops, which has half a
period. Its testbench (`benches/bist.sh`) runs the engine over the real-number model on a clean
memory and on copies of the model's storage in which the testbench plants faults. Every run gave
the right verdict and the right first failing address and bits in the CI run.

| Case | Planted fault | Expected |
|---|---|---|
| clean | none | pass |
| stuck_at_0 | word 9, bit 4 held at 0 | fail at 9, bits 0010 |
| stuck_at_1 | word 2, bit 15 held at 1 | fail at 2, bits 8000 |
| stuck_at_x | word 5, bit 3 reads unknown | fail at 5, bits 0008 |
| transition_up | word 14, bit 7 cannot rise | fail at 14, bits 0080 |
| coupling_words | bit 9 of word 6 rising forces bit 9 of word 7 to 0 | fail at 7, bits 0200 |
| coupling_bits | bit 1 of word 10 rising forces bit 0 to 1 | fail at 10, bits 0001 |
| final_read | bit 15 of word 4 falling forces bit 15 of word 11 to 1, seen only by the final up(r0) | fail at 11, bits 8000 |
| down_read_word_0 | bit 15 of word 1 falling forces bit 15 of word 0 to 0, seen only by down(r1,w0) | fail at 0, bits 8000 |
| several_addresses | bits held at 1 in words 12, 3 and 7 | fail at 3, bits 0200 |

The testbench also compares EN, WEN, A and D (D in writes) at every rising edge with a March C-
list of 800 operations that it builds itself, requires 801 cycles a run, and counts every change of
the macro's inputs inside the setup and hold window of a rising edge as a failure, and the model
turns such an access into X. The reset test holds rst_n low
with Q unknown and found no output bit X or Z.

## Curves

![Read butterfly at tt and fs_hot](img/butterfly.png)

The read butterfly of one cell with F = W = BL = VDD, without mismatch, from the schematic at tt
and fs_hot (`make plots`, which runs `signoff sim signoff/retbit.toml snm --samples 0` at both
corners). The largest square gives 327 mV at tt and 260 mV at fs_hot.

![Read cycle at tt](img/read_cycle.png)

A read of an all-0 word at row 15 after a read of all 1s, column 0, from the whole macro with the
extracted column at tt (`make plots`, which runs `signoff sim signoff/retbit.toml read_waves
--corner tt`). The replica trips and W and RWL fall, SAE follows once RWL is low, and Q0 falls about
1.8 ns after CLK. After the decision the amplifier's kickback pulls both lines down. The precharge
restores them once CLK falls.
