# retbit verification record

Every figure here comes from the schematic (kit junction estimates and estimated wire loads),
simulated by ngspice 45 through `signoff sim` or `signoff run` with `signoff/retbit.toml`. No layout
exists yet, so nothing is extracted. The run that made a figure is named beside it.

## Stimulus and loads

The whole-macro benches are driven from `benches/stimuli/`, written by `python3 -m retbit.stimulus`.
Every input comes from a source with 100 ps edges through 500 ohm. An input holds its value from
0.5 ns before to 0.3 ns after its rising clock edge (the stated setup and hold) and the complement
outside that window. Each Q drives one sg13g2_inv_1 input and 10 fF. Supplies and levels use the
corner's `vdd` and `vstandby`.

## Benches and rows

BENCHES

## Sweeps outside CI

These runs are make targets. Each was run once with `signoff sim ... --samples 0` (nominal devices)
at the corners shown, and its result is recorded here as it came out.

### Cell margins, `make margins`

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

Each corner was run with 30 mismatch samples (`signoff sim ... offset --samples 30`).

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Offset sigma (mV) | 5.88 | 4.81 | 7.42 | 4.93 | 6.61 |
| Least and greatest sample (mV) | -14.0, 11.2 | -10.1, 8.4 | -19.9, 15.2 | -11.0, 9.0 | -15.6, 12.4 |

The sigma is largest at ff_hot, where the pair's overdrive is largest, so the project row
sa_offset_worst takes 100 samples there beside the locked row at tt.

### Read margin of one column over corners

The sense bench was run without mismatch at the five corners (`signoff sim ... sense --samples 0`).
The differential is BL minus RBL at SAE in the direction of the bit, and BL is its level at SAE
in the read-0.

| Corner | Read-0 (mV) | Read-1 (mV) | BL at SAE (V) | VDD - 0.4 V | Read pulse (ns) | Write pulse (ns) |
|---|---|---|---|---|---|---|
| tt | 208.1 | 186.1 | 0.808 | 0.80 | 0.521 | 1.312 |
| ss_cold | 159.9 | 183.4 | 0.745 | 0.68 | 0.812 | 1.648 |
| ff_hot | 246.7 | 165.4 | 0.894 | 0.92 | 0.386 | 1.187 |
| sf_cold | 156.3 | 173.0 | 0.761 | 0.68 | 0.636 | 1.372 |
| fs_hot | 223.0 | 165.0 | 0.677 | 0.68 | 0.675 | 1.783 |

Every differential is above the 140 mV budget. In a read-0, BL stays above VDD - 0.4 V except at
ff_hot, where it is 26 mV below at 0.89 V, and at fs_hot, where it is 3 mV below. That part of the
timing budget is not met at those two corners. The design notes give the trade that was made.

### Reference current, `make refcell`

| Corner | Cell read current (uA) | Reference current (uA) | Ratio |
|---|---|---|---|
| tt | 45.24 | 22.41 | 0.495 |
| ss_cold | 26.56 | 14.18 | 0.534 |
| ff_hot | 60.40 | 27.53 | 0.456 |
| sf_cold | 31.13 | 16.50 | 0.530 |
| fs_hot | 35.39 | 16.25 | 0.459 |

The ratio is set to one half at tt. It rises to 0.53 at the cold corners, where a read-0 keeps the
least differential, which the read_differential row covers at fs_hot and the checkerboard at every
corner.

### Off-current against channel length, `make offcurrent`, ff_hot

| L (nm) | 130 | 150 | 180 | 200 | 250 | 300 | 400 | 600 | 1000 |
|---|---|---|---|---|---|---|---|---|---|
| NMOS 0.15 um wide (nA) | 1.11 | 1.51 | 2.48 | 3.24 | 5.17 | 6.87 | 9.24 | 11.06 | 10.77 |
| PMOS 0.15 um wide (nA) | 1.45 | 1.23 | 0.97 | 0.84 | 0.61 | 0.47 | 0.32 | 0.20 | 0.12 |

NMOS off-current rises with length up to 0.6 um, so every NMOS of the cell is drawn near minimum
length (A1 at 0.25 um, for its read current). PMOS off-current falls with length, so M1 is drawn at
0.30 um.

### One cell's hold leakage, `make cell-leakage`, ff_hot

A single cell leaks 8.86 nA holding QB = 0 and 5.73 nA holding QB = 1, with BL held at VDD.

## Planted faults

One circuit fault is planted. `tests/faults/long_pulldown.patch` draws the cell's left pull-down
stack (M3, A3) at 0.5 um, widened to keep the read ratio, as a designer might to cut leakage. In
sg13_lv the NMOS threshold falls with length, so the array's hold leakage rises. signoff applies
the patch to a copy and runs the leakage row alone at ff_hot, and the row must fail. In the CI run
the patched array leaked FAULTLEAK nA a bit against the 15 nA limit, so the fault was caught.

The fault that moves a model figure, the layout fault and the logic fault come with the model,
the drawn column and the March C- engine. They stand in the pending list.

## Not run

- No layout exists, so nothing is extracted. The rows that name an extracted column (t_access,
  read_energy) are judged on the schematic with wire-load estimates, and the pending list holds
  the column layout.
- The real-number model, the March C- engine and its flow are not built, so the rows model_access,
  bist_failures, bist_reset, flow_violations, flow_setup_slack and flow_hold_slack are not run.
  They stand in the pending list.
- The whole-macro benches (checkerboard, access, addressing, energy, retention) run without
  mismatch. Mismatch is drawn on one cell (snm, wm), one amplifier (offset) and one column with
  its row path and control (sense).
- Leakage is run at ff_hot only, read energy at tt only and retention at ss_cold and 0 C only, as
  their rows state. The addressing row runs at tt only.
- The VDD - 0.4 V floor on BL at SAE is a budget, not a row. It is printed by the access bench at
  every corner and is not met at ff_hot and fs_hot (see the read-margin table above).
