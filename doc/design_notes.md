# Design notes

Each entry is a failure met while designing retbit, its cause and the fix. Figures are from the
schematic (kit junction estimates and wire-load estimates), run with `signoff sim` at the corner
given.

## Cell read current too high at minimum access length

With A1 at 0.15/0.13 um the cell read current was 64 uA at tt, so a read-0 bitline fell faster than
any pulse the drivers can shape cleanly (DR1). A1 was drawn at 0.25 um, which gives 45 uA at tt and
27 uA at ss_cold. The longer channel costs about 4 nA of hold leakage at ff_hot (the kit's NMOS
threshold falls with length), which the budget of 12 nA a bit absorbs.

## Write-margin ramp read low

A 60 ns ramp of W = u and F = VDD - u read the write margin about 20 mV low at ss_cold, because the
flip lags the ramp near the fold. The ramp was lengthened to 1 us, which agrees with a 3.84 us ramp
within about 2 mV at no extra CPU cost. One mismatch sample at fs_hot then stopped with 'timestep too
small' on W, which had no capacitance but the gates of one cell. The estimated 10 fF of wire on W
and F, which the real row carries, removed it.

## Q latch loaded the amplifier by its state

The first Q latch was a NAND set-reset latch fed straight from the amplifier outputs. Its input load
depended on the bit it held and moved the amplifier offset by about 14 mV between the two states.
The outputs now drive equal inverters into a NOR latch, and a dummy buffer balances the latch
nodes.

## Write timer spread over corners

A write delay built from read-stack discharges, as for the read pulse, spread by 2.5 to 3 times
from ff_hot to ss_cold, which put the end of a write near 4.5 ns after the edge at ss_cold, too
close to the falling clock. The write timer is a chain of long-channel inverters started by the
clock edge, which spreads by about 1.4 times and gives a pulse of at least 1 ns at ff_hot.

## Merged dummy diffusions

The 16 dummy cells on each RBL and on the replica bitline were 544 devices in the macro that do
nothing but load a line, and they were a large share of the time of every whole-macro run. They
are one wide device pair with the drain areas and perimeters of 16 cells given explicitly. Drawn
as one device of 16 fingers the charge was 15 % low, because the finger geometry changes the
junction estimate. One wide device with explicit areas matches the charge of 16 separate devices
within 1 %. Its leakage is 1.5 times theirs, about 0.2 uA at ff_hot against a reference current
near 30 uA.

## Trapezoidal integration stopped in the macro

The checkerboard stopped at 37 ns with 'timestep too small' at the clock inverter of an input
latch, at the default tolerances and with the trapezoidal method. A tighter relative tolerance
(1e-4) passed but took 40 % longer. Gear integration passed and was the fastest of the options
tried, so every bench runs with `method=gear`.

## Checkerboard over the run time limit

At a relative tolerance of 1e-4 and with the dummy diffusions as separate devices, the 645 ns
checkerboard did not finish in 30 minutes of CPU. With gear, the default tolerance and merged
dummies it runs at about 1.7 s of CPU for each simulated nanosecond, and the bench is given 45
minutes.
