"""Wrong row lines, decode timing and F beyond the rails from the address sweep of benches/decoder.sp."""

import sys

import numpy as np

from retbit.flip import WaveformError, read_waveforms
from retbit.post import run_folder, supply

ROWS = 16
CYCLE = 3e-9
CYCLES = 32


def schedule(cycles=CYCLES):
    """Cycle k reads (even k) or writes (odd k) address k // 2."""
    return [(k // 2, k % 2 == 1) for k in range(cycles)]


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop) at which values pass level in the given direction, or None."""
    inside = np.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        return None
    above = values[inside] >= level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if len(edges) == 0:
        return None
    i = inside[edges[0]]
    v0, v1 = values[i], values[i + 1]
    return time[i] + (level - v0) / (v1 - v0) * (time[i + 1] - time[i])


def check(time, row_en, rwl, w, f, vdd, cycle=CYCLE, cycles=CYCLES):
    """Count wrong lines over the sweep; return (wrong, worst decode, narrowest read W pulse)."""
    if len(w) != ROWS or len(f) != ROWS:
        raise WaveformError(f"expected {ROWS} W and F lines, found {len(w)} and {len(f)}")
    if time[-1] < cycles * cycle - 2 * (time[1] - time[0]):
        raise WaveformError(f"the run ends at {time[-1] * 1e9:.2f} ns, before its {cycles} cycles")
    high, middle, low = 0.9 * vdd, 0.5 * vdd, 0.1 * vdd
    wrong = 0
    decodes, widths = [], []
    for k, (address, write) in enumerate(schedule(cycles)):
        start, stop = k * cycle, (k + 1) * cycle
        window = (time >= start) & (time < stop)
        for row in range(ROWS):
            peak = w[row][window].max()
            wrong += int(peak < high) if row == address else int(peak > middle)
            floor = f[row][window].min()
            wrong += int(floor > low) if write and row == address else int(floor < middle)
        peak = rwl[window].max()
        wrong += int(peak > middle) if write else int(peak < high)

        enable = crossing(time, row_en, middle, True, start, stop)
        rise = crossing(time, w[address], middle, True, start, stop)
        if enable is None:
            raise WaveformError(f"row_en never rises in cycle {k}")
        if rise is None:
            continue
        decodes.append(rise - enable)
        fall = crossing(time, w[address], middle, False, rise, stop)
        if fall is not None and not write:
            widths.append(fall - rise)
    if not decodes or not widths:
        raise WaveformError("no addressed W line rose and fell, so no timing can be taken")
    return wrong, max(decodes), min(widths)


def excursion(time, f, vdd, cycle=CYCLE, cycles=CYCLES):
    """F of the addressed row above VDD in reads and below VSS in writes, and any F line beyond either rail."""
    above, below = [], []
    for k, (address, write) in enumerate(schedule(cycles)):
        window = (time >= k * cycle) & (time < (k + 1) * cycle)
        if write:
            below.append(-f[address][window].min())
        else:
            above.append(f[address][window].max() - vdd)
    anywhere = max(max(line.max() - vdd, -line.min()) for line in f)
    return max(above), max(below), anywhere


def main():
    folder = run_folder()
    vdd = supply()
    try:
        columns = read_waveforms(folder / "lines.txt", 3 + 2 * ROWS)
        time, row_en, _, rwl = columns[:4]
        w = columns[4:4 + ROWS]
        f = columns[4 + ROWS:]
        wrong, decode, width = check(time, row_en, rwl, w, f, vdd)
        above, below, anywhere = excursion(time, f, vdd)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrong_lines = {wrong}")
    print(f"decode_ns = {decode * 1e9:.3f}")
    print(f"w_width_ns = {width * 1e9:.3f}")
    print(f"f_read_above_mv = {above * 1e3:.1f}")
    print(f"f_write_below_mv = {below * 1e3:.1f}")
    print(f"f_beyond_rails_mv = {anywhere * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
