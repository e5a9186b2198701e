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

RESULTS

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
`make refcell`, `make cell-leakage` and `make offcurrent`. Their results are recorded in the
verification record.

## Documents

| Document | Contents |
|---|---|
| Datasheet (`doc/datasheet.md`) | ports, timing, operation, devices and figures |
| Verification record (`doc/verification.md`) | benches, runs, CPU time and sweep results |
| Design review (`doc/design_review.rst`) | faults found in the plan, their fixes and the runs that cover them |
| Design notes (`doc/design_notes.md`) | failures met during design, with cause and fix |
