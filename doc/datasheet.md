# retbit datasheet

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read against a reference bitline that a half-strength copy of the read stack discharges. A read
loads only the cell's QB node through one NMOS, so the pull-down stack is sized for read stability
alone. A write drops F, which opens the cell's left inverter and turns on a PMOS access device
beside the NMOS one, so both values are written rail to rail through the one bitline.

One column is drawn under the kit's logic rules and abutted 16 times. Figures of benches that hold
a column come from the column extracted from that drawing (capacitance only) with the decoder and
control as schematics, and figures of one cell or one amplifier come from the schematic, all
simulated in ngspice through `signoff sim` or `signoff run`. Each table names its source and run.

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
second device of A1's geometry (0.15/0.25 um) in series and M3 and A3 at 0.30 um. Its current is
0.484 to 0.510 of the cell's over the five corners. RBL also carries one dummy slice in every row,
the cell's A1 and A2 with their gates off, so it matches BL in capacitance, and a VSS line on
Metal2 runs between the two lines and at both column edges. A MOS capacitor of 1.6/1.0 um on each
line sets the swing that the read pulse leaves. The control block holds a replica of half a
bitline (8 cell diffusions, half the wire and half the line capacitor) with 8 reference cells on
RWL, which falls at the rate of a bitline with 16, so the pulse follows the cell current over
corners. The replica drives the row-enable gate directly.

The sense amplifier is a current latch with an NMOS pair (3.2/0.5 um) on BL and RBL above a tail
(0.4/0.3 um) switched by SAE, and a cross-coupled latch (NMOS 1/0.3 um, PMOS 0.3/0.13 um) whose
outputs are reset to VDD while SAE is low. The pair drains have no reset, so they settle one latch
threshold below the outputs, which cancels most of the latch NMOS mismatch. A weak bleed from each
drain to VSS during the precharge (a minimum switch on PRE_b in series with a 0.15/4.0 um device)
lets them settle again after a write has pumped them. Off devices on RBL in the precharge and the
write driver copy the BL devices, so the kickback of the pair moves both lines alike. The Q latch
is a NOR set-reset latch behind equal input inverters, so its load on the amplifier does not
depend on the bit it holds.

## Layout

![Drawn column](img/column.png)

The drawn column from `build/layout/column.gds` (`make layout`), rendered by `layout/plot.py`
(`make plots`). The bitcell array is above, the reference row at its foot, and below it the line
capacitors, precharge and write driver, the amplifier with its pair in common centroid about the
column axis, and the Q latch.

| Item | Size | Area |
|---|---|---|
| Bitcell | 2.91 x 2.17 um | 6.3 um2 |
| Row (bitcell, dummy slice, rails) | 7.2 x 2.17 um | 15.6 um2 |
| Array of 16 rows and the reference row | 7.2 x 36.9 um | 266 um2 |
| Periphery | 7.2 x 29.2 um | 210 um2 |
| Column | 7.2 x 66.1 um | 476 um2 |

W and F of each row, RWL, PRE_b, WDEN and SAE run across the column on Metal3 and connect on
abutment. BL, RBL and the VSS lines run vertically on Metal2, and VDD on two Metal4 straps. The
extracted BL and RBL each carry 23 fF of wiring, and a simulated discharge puts BL at 0.997 of RBL
(column bench, tt, CI run).

## Electrical characteristics

Figures from the CI run (`signoff run signoff/retbit.toml` through `.ci/run`), without mismatch
unless a statistic is named. Access, differential and pulses come from the extracted column with
the decoder and control as schematics. SNM, write margin and offset come from the schematic.

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read access time, CLK to last Q (ns) | 1.74 | 2.76 | 1.34 | 2.18 | 2.27 | 5 |
| Least BL - RBL at SAE, access and checkerboard (mV) | 165.0 | 162.9 | 187.5 | 149.7 | 179.0 | |
| Lowest BL at SAE, access and checkerboard (V) | 0.825 | 0.710 | 0.924 | 0.755 | 0.698 | |
| SAE after the selected W falls (ps) | 204 | 315 | 148 | 234 | 281 | at least 0 |
| Read pulse, selected W (ns) | 0.60 | 0.93 | 0.46 | 0.75 | 0.76 | at least 0.25 |
| Write pulse, selected F low (ns) | 1.71 | 2.04 | 1.63 | 1.74 | 2.34 | at least 1 |
| Read SNM, nominal (mV) | 327.2 | 299.9 | 336.3 | 303.0 | 259.7 | |
| Write margin, nominal (mV) | 448.1 | 260.6 | 531.9 | 274.6 | 425.7 | |
| Amplifier offset sigma, 30 samples (mV) | 6.70 | 5.55 | 8.33 | 5.69 | 7.29 | |

| Parameter | Value | Condition | Limit |
|---|---|---|---|
| Read energy, worse of an all-0 and an all-1 word | 2.43 pJ | tt, extracted column | 2.5 pJ |
| Array leakage per bit, larger of all-0 and all-1 | 13.82 nA | ff_hot, BL at VDD, schematic | 15 nA |
| Read SNM, mean - 3 sigma of 200 samples | 219.7 mV | fs_hot, schematic | 90 mV |
| Write margin, mean - 3 sigma of 200 samples | 196.8 mV | ss_cold, schematic | 80 mV |
| Amplifier offset sigma, 100 samples | 7.55 mV, 9.20 mV | tt, ff_hot, schematic | 10 mV |
| BL - RBL at SAE, mean - 3 sigma of 200 samples | 89.1 mV | ss_cold, extracted column | 60 mV |
| Write pulse | 1.15 ns | ff, 1.32 V, -40 C, extracted column | 1 ns |
| Standby retention | every bit held | 0.8 V, ss_cold, 0 C, extracted column | |

The nominal SNM and write margin come from `make margins` and the offset sigma at five corners from
`make offset-corners`, both recorded in the verification record. The read and write pulses come
from the sense bench.

## Curves

![Read butterfly at tt and fs_hot](img/butterfly.png)

The read butterfly of one cell with F = W = BL = VDD, without mismatch, from the schematic at tt
and fs_hot (`make plots`, which runs `signoff sim signoff/retbit.toml snm --samples 0` at both
corners). The largest square gives 327 mV at tt and 260 mV at fs_hot.

![Read cycle at tt](img/read_cycle.png)

A read of an all-0 word at row 15 after a read of all 1s, column 0, from the whole macro with the
extracted column at tt (`make plots`, which runs `signoff sim signoff/retbit.toml read_waves
--corner tt`). The replica trips and W and RWL fall, SAE follows once RWL is low, and Q0 falls about
1.7 ns after CLK. After the decision the amplifier's kickback pulls both lines down. The precharge
restores them once CLK falls.
