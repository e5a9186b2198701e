# retbit

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read by a current-latch sense amplifier against a reference bitline that a half-strength copy of
the cell's read stack discharges. The macro is written as hand-written ngspice subcircuits, one
block a file under `cells/`, and is judged by its own benches under `benches/`.

```
            A[3:0] EN WEN D[15:0]        CLK
                 |                        |
          +------v------+          +------v-------+
          | input latch |<---------|   control    |--- PRE_b, WDEN, WLOFF, SAE
          +------+------+          +------+-------+
                 |                        |
  +--------------v----------+   +---------v-------------------------------+
  | row decoder             |   | column x16                               |
  | NAND predecode + row    |-->|  16 bitcells on BL, reference cell on RBL |
  | NAND, W and F drivers,  |   |  precharge, write driver,                |
  | RWL driver              |   |  current-latch SA (BL vs RBL), Q latch   |
  +-------------------------+   +------------------+-----------------------+
                                                   |
                                                Q[15:0]
```

## Results

Every figure below comes from the schematic (kit junction estimates and estimated wire loads) in
the CI run, `signoff run signoff/retbit.toml` through `.ci/run` on a clean clone. No layout exists
yet, so no figure is extracted, and the rows that name an extracted column are judged on the
schematic.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Checkerboard at 100 MHz, bit errors | 0 | 0 | all five | schematic, CI run |
| Read access time | at most 5 ns (stretch 3 ns) | 1.56 ns | ss_cold | schematic, CI run |
| Read SNM, mean - 3 sigma of 200 | at least 90 mV | 219.7 mV | fs_hot | schematic, CI run |
| Write margin, mean - 3 sigma of 200 | at least 80 mV | 196.8 mV | ss_cold | schematic, CI run |
| Amplifier offset sigma, 100 samples | at most 10 mV | 6.61 mV (8.11 mV at ff_hot) | tt | schematic, CI run |
| Array leakage per bit | at most 15 nA | 8.65 nA | ff_hot | schematic, CI run |
| Read energy | at most 2.5 pJ | 2.00 pJ | tt | schematic, CI run |
| Standby retention at 0.8 V, bit errors (stretch) | 0 | 0 | ss_cold, 0 C | schematic, CI run |
| BL - RBL at SAE, mean - 3 sigma of 200 | at least 60 mV | 98.0 mV | ss_cold | schematic, CI run |
| Writes at speed, errors over 200 samples | 0 | 0 | fs_hot | schematic, CI run |
| Distinct words at 16 addresses, bit errors | 0 | 0 | tt | schematic, CI run |
| Model against transistors, access time | at most 15 % | not built | tt | |
| March C- engine, bench and flow | | not built | | |

Every row of the table that is built is met. The timing budget at SAE (at least 140 mV, both
lines above VDD - 0.4 V) is missed by 0.4 mV at sf_cold and by up to 28 mV of swing at ff_hot, and
stands in the pending list. The datasheet gives the main figures at every corner, and the
verification record gives every row, the CPU time of each bench and what was not run.

## Running

`signoff` is a required tool. It must be installed and on PATH, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default). Python 3 needs numpy, scipy, matplotlib
and pytest. Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF
OPEN means that every failing check stands in `signoff/pending`, which lists what is not met yet.

On a fresh machine, the main job writes and reads the checkerboard on the whole macro at typical:

    make checkerboard

The tests (the Python tests, `signoff run` on each configuration in `signoff/`, then the pending
list) run with:

    make test

`.ci/run` installs the Python packages and calls `make test`. Longer sweeps that CI does not run
are `make margins` (snm and wm at five corners without mismatch), `make offset-corners`,
`make sense-corners`, `make refcell`, `make cell-leakage` and `make offcurrent`. Their results
are recorded in the verification record. `make plots` redraws the datasheet's curves.

## Documents

| Document | Contents |
|---|---|
| Datasheet (`doc/datasheet.md`) | ports, timing, operation, devices and figures |
| Verification record (`doc/verification.md`) | benches, runs, CPU time and sweep results |
| Design review (`doc/design_review.rst`) | faults found in the plan, their fixes and the runs that cover them |
| Design notes (`doc/design_notes.md`) | failures met during design, with cause and fix |
