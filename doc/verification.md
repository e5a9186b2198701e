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

`signoff run signoff/retbit.toml` runs every row below at its corners, with fixed seeds. The
CPU minutes of a bench are the times of its single-threaded ngspice runs (`set num_threads=1`),
from the start of each run's deck to the end of its log, summed over the bench's runs in the CI
run of `.ci/run` on a clean clone. At most eight runs shared the eight cores, so each run's time
stands for its CPU time. The whole `.ci/run` took 169 CPU minutes (user and system time of all
its processes, from `/usr/bin/time`) and 26 minutes on the wall, under the 180 CPU minutes
allowed. The 600 mismatch samples of the sense bench take 45 % of it, and 11 CPU minutes are left
for any further row.

| Bench | Circuit | Rows | Runs | CPU min |
|---|---|---|---|---|
| checkerboard | whole macro | checkerboard_tt, checkerboard | 5 corners | 59.7 |
| sense | one column with decoder and control | read_differential, write_at_speed, write_pulse, read_pulse | fs_hot, sf_cold and ss_cold, 200 samples each, and nominal at five corners | 75.5 |
| access | whole macro | t_access, t_access_stretch, q_hold | 5 corners | 7.6 |
| offset | one amplifier with its line loads | sa_offset, sa_offset_worst | tt and ff_hot, 100 samples each | 6.7 |
| addressing | whole macro | addressing | tt | 5.9 |
| wm | one cell | write_margin, write_margin_ss_cold | sf_cold, fs_hot and ss_cold, 200 samples each | 5.9 |
| retention | whole macro | standby_retention | ss_cold at 0 C | 3.9 |
| snm | one cell | snm_read | sf_cold and fs_hot, 200 samples each | 3.3 |
| energy | whole macro | read_energy | tt | 1.1 |
| leakage | array | leakage | ff_hot | 0.25 |
| leakage, planted fault | array with the fault patch | leakage must fail | ff_hot | 0.25 |

The checkerboard takes 11.0 to 12.3 CPU minutes a corner, so its bench is given 25 minutes. Every
other run takes under 6 minutes and keeps the default limit of 30.

### Results of the CI run

| Row | Limit | Result | Where |
|---|---|---|---|
| checkerboard_tt | 0 bits | 0 | tt |
| checkerboard | 0 bits | 0 | every corner |
| t_access | 5 ns | 1.56 | ss_cold (tt 1.03, ff_hot 0.81) |
| t_access_stretch | 3 ns | 1.56 | ss_cold |
| snm_read | 90 mV | 219.7 | fs_hot, mean - 3 sigma of 200 |
| write_margin | 80 mV | 210.8 | sf_cold, mean - 3 sigma of 200 |
| write_margin_ss_cold | 80 mV | 196.8 | ss_cold, mean - 3 sigma of 200 |
| sa_offset | 10 mV | 6.61 | tt, sigma of 100 |
| sa_offset_worst | 10 mV | 8.11 | ff_hot, sigma of 100 |
| leakage | 15 nA | 8.65 | ff_hot |
| read_energy | 2.5 pJ | 2.00 | tt |
| standby_retention | 0 bits | 0 | ss_cold, 0 C |
| read_differential | 60 mV | 98.0 | ss_cold, mean - 3 sigma of 200 (sf_cold 105.3, fs_hot 145.0) |
| write_at_speed | 0 errors | 0 | fs_hot, every one of 200 samples |
| write_pulse | 1 ns | 1.19 | ff_hot |
| read_pulse | 0.25 ns | 0.386 | ff_hot |
| addressing | 0 bits | 0 | tt |
| q_hold | 0 bits | 0 | every corner |

The access and checkerboard benches also print the least BL minus RBL at SAE and the lowest BL
and RBL at SAE, against the timing budget of at least 140 mV with both lines above VDD - 0.4 V.

| Corner | Access, least BL - RBL (mV) | Checkerboard, least BL - RBL (mV) | Lowest BL at SAE in either (V) | VDD - 0.4 V |
|---|---|---|---|---|
| tt | 185.5 | 171.1 | 0.801 | 0.80 |
| ss_cold | 149.1 | 150.8 | 0.714 | 0.68 |
| ff_hot | 175.0 | 161.6 | 0.892 | 0.92 |
| sf_cold | 139.6 | 141.4 | 0.752 | 0.68 |
| fs_hot | 173.3 | 157.3 | 0.672 | 0.68 |

The budget is not met in full. The least differential is 0.4 mV under 140 mV at sf_cold, at the
slowest row of the access bench, and BL falls 28 mV below VDD - 0.4 V at ff_hot and 8 mV below at
fs_hot. Every read of these benches returned the right data. The design notes give the trade.

## Sweeps outside CI

These runs are make targets. Each was run once at the corners shown, with nominal devices
(`signoff sim ... --samples 0`) unless a sample count is given, and its result is recorded here as
it came out.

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

### Read differential under mismatch, `make sense-corners`

The sense bench was run with 30 mismatch samples at three corners
(`signoff sim ... sense --samples 30`) to choose the corners of the read_differential row.

| Corner | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) |
|---|---|---|---|
| fs_hot | 164.4 | 5.63 | 147.5 |
| sf_cold | 151.3 | 17.09 | 100.0 |
| ss_cold | 153.9 | 20.06 | 93.7 |

Read-0 limits at the cold corners, where the cell current has its largest spread, and read-1 at
fs_hot, where the reference current does. The row holds 200 samples at all three corners.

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
the patched array leaked 79.5 nA a bit against the 15 nA limit, so the fault was caught.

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
