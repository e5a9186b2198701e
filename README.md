# retbit

retbit is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv MOS for a
1.2 V supply (1.08 to 1.32 V, -40 to 105 C). Each bit is a single-ended 7T cell on one bitline,
read by a current-latch sense amplifier against a reference bitline that a half-strength copy of
the cell's read stack discharges. The macro is written as hand-written ngspice subcircuits, one
block a file under `cells/`, and is judged by its own benches under `benches/`. The column (4.8 um
wide, abutted 16 times into the array) and the row decoder are drawn by the klayout.db scripts under
`layout/`. The whole-macro benches simulate the extracted columns. The drawn decoder is signed off
alone, and its schematic stays in the whole-macro benches until its predecode bus is redrawn (see
the pending list). The control block, the replica bitline and the input latches are still
schematics. A real-number SystemVerilog model
(`model/retbit_model.sv`) takes its parameters from block simulations, and a March C- self-test
engine (`rtl/march.sv`) runs over it and goes through the kit's OpenROAD flow (`flow/run.sh`).

```
            A[3:0] EN WEN D[15:0]        CLK
                 |                        |
          +------v------+          +------v-------+
          | input latch |<---------|   control    |--- PRE_b, WDEN, WLOFF, SAE
          +------+------+          +------+-------+
                 |                        |
  +--------------v----------+   +---------v-------------------------------+
  | row decoder (drawn)     |   | column x16 (drawn)                       |
  | NAND predecode + row    |-->|  16 bitcells on BL, reference cell on RBL |
  | NAND, W and F drivers,  |   |  precharge, write driver,                |
  | RWL driver              |   |  current-latch SA (BL vs RBL), Q latch   |
  +-------------------------+   +------------------+-----------------------+
                                                   |
                                                Q[15:0]
```

## Results

Every figure below comes from the CI run, `signoff run` on `signoff/retbit.toml`,
`signoff/column.toml` and `signoff/decoder.toml` through `.ci/run` on a clean clone. "Extracted
column" means the 16 columns extracted from their drawing (`layout/column.py`, checked by DRC, LVS
and extraction in `signoff/column.toml`) with the decoder, the control block and the input latches
as schematics. "Extracted decoder" means the drawn decoder simulated alone by its own bench. The
model rows come from the real-number model against the extracted column, and the engine rows from
Icarus and the routed block.

| Row | Figure | Limit | Result | Corner | Source | Run |
|---|---|---|---|---|---|---|
| checkerboard_tt, checkerboard | checkerboard.bit_errors | 0 | 0 | all five | extracted column | CI run, `signoff/retbit.toml` |
| t_access | access.t_access_ns | at most 5 ns | 2.922 ns | ss_cold | extracted column | CI run, `signoff/retbit.toml` |
| t_access_stretch (stretch) | access.t_access_ns | at most 3 ns | 2.922 ns | ss_cold | extracted column | CI run, `signoff/retbit.toml` |
| snm_read | snm.snm_mv, mean - 3 sigma of 200 | at least 90 mV | 219.7 mV | fs_hot | schematic | CI run, `signoff/retbit.toml` |
| write_margin | wm.wm_mv, mean - 3 sigma of 200 | at least 80 mV | 210.8 mV | sf_cold | schematic | CI run, `signoff/retbit.toml` |
| write_margin_ss_cold | wm.wm_mv, mean - 3 sigma of 200 | at least 80 mV | 196.8 mV | ss_cold | schematic | CI run, `signoff/retbit.toml` |
| sa_offset | offset.offset_mv, sigma of 100 | at most 10 mV | 7.82 mV | tt | schematic | CI run, `signoff/retbit.toml` |
| sa_offset_worst | offset.offset_mv, sigma of 100 | at most 10 mV | 8.69 mV | ff_hot | schematic | CI run, `signoff/retbit.toml` |
| leakage | leakage.leak_na_per_bit | at most 15 nA | 8.99 nA | ff_hot | schematic | CI run, `signoff/retbit.toml` |
| read_energy | energy.e_read_pj | at most 2.5 pJ | 2.357 pJ | tt | extracted column | CI run, `signoff/retbit.toml` |
| standby_retention (stretch) | retention.bit_errors | 0 | 0 | ss_cold, 0 C | extracted column | CI run, `signoff/retbit.toml` |
| read_differential | sense.differential_mv, mean - 3 sigma of 200 | at least 60 mV | 106.4 mV | ss_cold | extracted column | CI run, `signoff/retbit.toml` |
| write_at_speed | sense.write_errors, 200 samples | 0 | 0 | fs_hot | extracted column | CI run, `signoff/retbit.toml` |
| write_pulse | sense.t_wpulse_ns | at least 1 ns | 1.60 ns | ff_hot | extracted column | CI run, `signoff/retbit.toml` |
| write_pulse_ff_cold | sense.t_wpulse_ns | at least 1 ns | 1.16 ns | ff_hot at -40 C | extracted column | CI run, `signoff/retbit.toml` |
| read_pulse | sense.t_rpulse_ns | at least 0.25 ns | 0.463 ns | ff_hot | extracted column | CI run, `signoff/retbit.toml` |
| sae_after_w | access.sae_after_w_ps | at least 0 ps | 152.3 ps | ff_hot | extracted column | CI run, `signoff/retbit.toml` |
| addressing | addressing.bit_errors | 0 | 0 | tt | extracted column | CI run, `signoff/retbit.toml` |
| q_hold | access.q_moved | 0 | 0 | all five | extracted column | CI run, `signoff/retbit.toml` |
| f_excursion | access.f_excursion_mv | at most 120 mV | 49.3 mV | ff_hot | extracted column | CI run, `signoff/retbit.toml` |
| model_access | model.access_error_pct | at most 15 % | 4.78 % | tt | model against extracted column | CI run, `signoff/retbit.toml` |
| reference_ratio | model.ref_ratio | 0.45 to 0.55 | 0.502 | tt | schematic, model bench | CI run, `signoff/retbit.toml` |
| bist_failures | bist.failures | 0 | 0 | none (logic) | Icarus, engine over the model | CI run, `signoff/retbit.toml` |
| bist_reset | bist.unknown_outputs | 0 | 0 | none (logic) | Icarus | CI run, `signoff/retbit.toml` |
| flow_violations | flow.route_violations | 0 | 0 | slow and fast libraries | routed block | CI run, `signoff/retbit.toml` |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 1.435 ns | slow | routed block | CI run, `signoff/retbit.toml` |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.179 ns | fast | routed block | CI run, `signoff/retbit.toml` |
| column_write_read | column.column_errors | 0 | 0 | all five | extracted column | CI run, `signoff/column.toml` |
| line_match | column.bl_rbl_cap_ratio | 0.98 to 1.02 | 0.9975 to 1.0063 | 1.0063 at tt and sf_cold | extracted column | CI run, `signoff/column.toml` |
| decoder_lines | decoder.wrong_lines | 0 | 0 | all five | extracted decoder | CI run, `signoff/decoder.toml` |

Every row is met, and every configuration ends in SIGNOFF PASS. The CI run took 40.5 minutes on
the wall and 241.5 CPU minutes, over the 180-minute budget, on a machine on which the same work ran
about a third slower than in the previous record (see the verification record and the pending list). The
column is 4.8 by 82.75 um, so the array takes 10.4 um2 a bit, and the decoder is 29.94 by
57.58 um. Three items stand in the pending list. The timing budget at SAE (at least 140 mV, both
lines above VDD - 0.4 V) is not met everywhere: BL minus RBL is at least 160 mV in every run without
mismatch, but BL at SAE lies on its floor at ff_hot in the access bench and 1 mV under it in the
checkerboard. The drawn decoder is not yet simulated in the whole-macro benches, because its
predecode bus raises the read energy to 2.71 pJ. The datasheet gives the main figures at every corner, the
layout, the model and the March C- engine, and the verification record gives every run, the CPU
time of each bench, the crossing runs and what was not run. The macro holds no feedback amplifier
and no self-biased block, so no stability or start-up figure applies.

## Running

`signoff` is a required tool. It must be installed and on PATH, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), Magic and Netgen for signoff's LVS and
extraction, Icarus Verilog for the model and the engine's testbench, and Yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default) for the engine's flow. Python 3 needs numpy, scipy, matplotlib, pytest and the klayout module. Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF
OPEN means that every failing check stands in `signoff/pending`, which lists what is not met yet.

On a fresh machine, the main job writes and reads the checkerboard on the whole macro at typical,
with the columns extracted from their drawing. It first writes the netlists, the
stimuli (`build/stimuli/`), the layouts (`build/layout/`) and the decoder bench's row loads, which
take under a minute, and then runs one ngspice simulation of 15 to 24 CPU minutes on one core, by
the machine:

    make checkerboard

The tests (the Python tests, the drawn blocks and the project's own LU.b and wide-metal spacing
measure on the column and the array, `signoff run` on each configuration in `signoff/`, then the
pending list) run with:

    make test

`.ci/run` installs from Debian's packages the tools that they hold and the machine lacks (make,
Icarus Verilog, ngspice and Yosys), installs the Python packages, and stops with a message where
ngspice is older than 45 or where a tool that no Debian package serves is missing (Magic, Netgen,
OpenROAD, signoff, the kit and the flow scripts). Then it calls `make test`. `make layout`
writes every drawn block to `build/layout/` (`column.gds`, `array.gds`, `decoder.gds`), and every
target that simulates builds the layouts, the netlists and the stimuli before its first bench.
`make decoder` runs the decoder's own bench at typical. Longer sweeps that CI does not run are
`make margins` (snm and wm at five corners without mismatch), `make offset-corners`,
`make sense-corners`, `make refcell`, `make crossings` (each block at the sixteen crossings of
supply and temperature that the corners leave out), `make cell-leakage`, `make offcurrent`,
`make energy-split` (read energy by block), `make hold-snm` (the hold SNM in 0.8 V standby) and
`make model-record` (the model over 100,000 reads with mismatch drawn at tt and ss_cold). Their
results are recorded in the verification record. `make bist` and `make flow` run the engine's
testbench and flow alone. `make plots` redraws the datasheet's curves and layout pictures.

## Documents

| Document | Contents |
|---|---|
| Datasheet (`doc/datasheet.md`) | ports, timing, operation, devices, figures, the model and the March C- engine |
| Verification record (`doc/verification.md`) | benches, runs, CPU time and sweep results |
| Design review (`doc/design_review.rst`) | faults found in the plan, their fixes and the runs that cover them |
| Design notes (`doc/design_notes.md`) | failures met during design, with cause and fix |
