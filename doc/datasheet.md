# retbit datasheet

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read against a reference bitline that a half-strength copy of the read stack discharges. A read
loads only the cell's QB node through one NMOS, so the pull-down stack is sized for read stability
alone. A write drops F, which opens the cell's left inverter and turns on a PMOS access device
beside the NMOS one, so both values are written rail to rail through the one bitline.

Every figure here comes from the schematic with the kit's junction-area estimates and estimated
wire loads, simulated in ngspice through `signoff sim` or `signoff run`. No layout exists yet, so
no figure is extracted.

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
cells on a replica bitline in the control block, whose trip ends the read pulse (WLOFF) and raises
SAE. Each column's current-latch amplifier compares BL with RBL and sets its Q latch. SAE falls and
the precharge turns on when CLK falls.

In a write, WDEN rises with the edge and each column's driver holds BL at its data bit. The decoder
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

Each column's RBL carries a reference cell, a copy of the cell's read stack with one more NMOS in
series (0.15/0.44 um), whose current is set to half the cell's at tt. RBL also carries the
diffusions of 16 cells, so it matches BL in capacitance, and a VSS shield runs between the two
lines. The control block holds a replica bitline with 16 cell diffusions and 16 reference cells on
RWL, whose trip ends the read pulse, so the pulse follows the cell current over corners.

The sense amplifier is a current latch with an NMOS pair (4/0.5 um) on BL and RBL above a tail
(0.4/0.3 um) switched by SAE, and a cross-coupled latch (NMOS 1/0.3 um, PMOS 0.3/0.13 um) whose
outputs are reset to VDD while SAE is low. The pair drains have no reset, so they settle one latch
threshold below the outputs, which cancels most of the latch NMOS mismatch. Off devices on RBL copy
the write driver's drains on BL, so the kickback of the pair moves both lines alike. The Q latch is
a NOR set-reset latch behind equal input inverters, so its load on the amplifier does not depend
on the bit it holds.

## Electrical characteristics

Schematic figures from the CI run (`signoff run signoff/retbit.toml` through `.ci/run`), without
mismatch unless a statistic is named.

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read access time, CLK to last Q (ns) | 1.03 | 1.56 | 0.81 | 1.28 | 1.33 | 5 |
| Least BL - RBL at SAE, access and checkerboard (mV) | 171.1 | 149.1 | 161.6 | 139.6 | 157.3 | |
| Read pulse, selected W (ns) | 0.52 | 0.81 | 0.39 | 0.64 | 0.68 | at least 0.25 |
| Write pulse, selected F low (ns) | 1.31 | 1.65 | 1.19 | 1.37 | 1.78 | at least 1 |
| Read SNM, nominal (mV) | 327.2 | 299.9 | 336.3 | 303.0 | 259.7 | |
| Write margin, nominal (mV) | 448.1 | 260.6 | 531.9 | 274.6 | 425.7 | |
| Amplifier offset sigma, 30 samples (mV) | 5.88 | 4.81 | 7.42 | 4.93 | 6.61 | |

| Parameter | Value | Condition | Limit |
|---|---|---|---|
| Read energy, worse of an all-0 and an all-1 word | 2.00 pJ | tt | 2.5 pJ |
| Array leakage per bit, larger of all-0 and all-1 | 8.65 nA | ff_hot, BL at VDD | 15 nA |
| Read SNM, mean - 3 sigma of 200 samples | 219.7 mV | fs_hot | 90 mV |
| Write margin, mean - 3 sigma of 200 samples | 196.8 mV | ss_cold | 80 mV |
| Amplifier offset sigma, 100 samples | 6.61 mV, 8.11 mV | tt, ff_hot | 10 mV |
| Standby retention | every bit held | 0.8 V, ss_cold, 0 C | |

The nominal SNM, write margin and offset lines come from the sweeps outside CI recorded in the
verification record (`make margins`, `make offset-corners`), the read and write pulses from the
sense bench.

## Curves

![Read butterfly at tt and fs_hot](img/butterfly.png)

The read butterfly of one cell with F = W = BL = VDD, without mismatch, from the schematic at tt
and fs_hot (`make plots`, which runs `signoff sim signoff/retbit.toml snm --samples 0` at both
corners). The largest square gives 327 mV at tt and 260 mV at fs_hot.

![Read cycle at tt](img/read_cycle.png)

A read of an all-0 word at row 15 after a read of all 1s, column 0, from the schematic of the whole
macro at tt (`make plots`, which runs `signoff sim signoff/retbit.toml read_waves --corner tt`).
RWL and the replica end the pulse, SAE follows, and Q0 falls about 1 ns after CLK. After the
decision the amplifier's kickback pulls both lines down. The precharge restores them once CLK
falls.
