# retbit

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read by a current-latch sense amplifier against a reference bitline that a half-strength copy of
the cell's read stack discharges. The macro is written as hand-written ngspice subcircuits, one
block a file under `cells/`, and is judged by its own benches under `benches/`. One column is drawn
by the klayout.db scripts under `layout/` and abutted 16 times.

```
            A[3:0] EN WEN D[15:0]        CLK
                 |                        |
          +------v------+          +------v-------+
          | input latch |<---------|   control    |--- PRE_b, WDEN, WLOFF, SAE
          +------+------+          +------+-------+
                 |                        |
  +--------------v----------+   +---------v-------------------------------+
  | row decoder             |   | column x16 (drawn)                       |
  | NAND predecode + row    |-->|  16 bitcells on BL, reference cell on RBL |
  | NAND, W and F drivers,  |   |  precharge, write driver,                |
  | RWL driver              |   |  current-latch SA (BL vs RBL), Q latch   |
  +-------------------------+   +------------------+-----------------------+
                                                   |
                                                Q[15:0]
```

## Results

The figures below come from the CI run, `signoff run signoff/retbit.toml` through `.ci/run` on a
clean clone. Every bench that holds a column simulates the column extracted from its drawing
(`layout/column.py`, checked by `signoff/column.toml`: DRC, LVS and extraction), with the decoder
and control as schematics. The cell, amplifier-offset and leakage rows are schematic runs.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Checkerboard at 100 MHz, bit errors | 0 | 0 | all five | extracted column, CI run |
| Read access time | at most 5 ns (stretch 3 ns) | 2.76 ns | ss_cold | extracted column, CI run |
| Read SNM, mean - 3 sigma of 200 | at least 90 mV | 219.7 mV | fs_hot | schematic, CI run |
| Write margin, mean - 3 sigma of 200 | at least 80 mV | 196.8 mV | ss_cold | schematic, CI run |
| Amplifier offset sigma, 100 samples | at most 10 mV | 7.55 mV (9.20 mV at ff_hot) | tt | schematic, CI run |
| Array leakage per bit | at most 15 nA | 13.82 nA | ff_hot | schematic, CI run |
| Read energy | at most 2.5 pJ | 2.43 pJ | tt | extracted column, CI run |
| Standby retention at 0.8 V, bit errors (stretch) | 0 | 0 | ss_cold, 0 C | extracted column, CI run |
| BL - RBL at SAE, mean - 3 sigma of 200 | at least 60 mV | 89.1 mV | ss_cold | extracted column, CI run |
| Writes at speed, errors over 200 samples | 0 | 0 | fs_hot | extracted column, CI run |
| Write pulse | at least 1 ns | 1.15 ns | ff, 1.32 V, -40 C | extracted column, CI run |
| SAE after the row closes | at least 0 ps | 147.6 ps | ff_hot | extracted column, CI run |
| Distinct words at 16 addresses, bit errors | 0 | 0 | tt | extracted column, CI run |
| Column write and read, BL to RBL capacitance | 0 bits, 0.98 to 1.02 | 0, 0.997 | all five | extracted column, CI run |
| Model against transistors, access time | at most 15 % | not built | tt | |
| March C- engine, bench and flow | | not built | | |

Every row of the table that is built is met. The timing budget at SAE (at least 140 mV, both
lines above VDD - 0.4 V) is met in the whole macro at the five corners, but the two-column sense
bench puts BL 5 mV under the floor at ff_hot and the crossing of fs at 1.08 V and -40 C puts it
11 mV under, so it stands in the pending list. The drawn column is 7.2 by 66.1 um. The datasheet
gives the main figures at every corner, and the verification record gives every row, the CPU time
of each bench, the crossing runs and what was not run.

## Running

`signoff` is a required tool. It must be installed and on PATH, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), Magic and Netgen for signoff's LVS and
extraction. Python 3 needs numpy, scipy, matplotlib, pytest and the klayout module. Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF
OPEN means that every failing check stands in `signoff/pending`, which lists what is not met yet.

On a fresh machine, the main job writes and reads the checkerboard on the whole macro at typical:

    make checkerboard

The tests (the Python tests, the drawn column and the project's own LU.b and wide-metal spacing
measure on it, `signoff run` on each configuration in `signoff/`, then the pending list) run with:

    make test

`.ci/run` installs the Python packages, checks the tools and calls `make test`. `make layout`
writes the drawn column to `build/layout/column.gds`. Longer sweeps that CI does not run are
`make margins` (snm and wm at five corners without mismatch), `make offset-corners`,
`make sense-corners`, `make refcell`, `make crossings` (each block at the six crossings of supply
and temperature), `make cell-leakage` and `make offcurrent`. Their results
are recorded in the verification record. `make plots` redraws the datasheet's curves.

## Documents

| Document | Contents |
|---|---|
| Datasheet (`doc/datasheet.md`) | ports, timing, operation, devices and figures |
| Verification record (`doc/verification.md`) | benches, runs, CPU time and sweep results |
| Design review (`doc/design_review.rst`) | faults found in the plan, their fixes and the runs that cover them |
| Design notes (`doc/design_notes.md`) | failures met during design, with cause and fix |
