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

FAULTS

## Not run

NOTRUN
