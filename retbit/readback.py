"""Read-back figures of the whole-macro benches from the files their control blocks write."""

import numpy as np

from retbit import stimulus


class WaveError(ValueError):
    pass


def read_columns(path, width):
    """Rows of numbers, each exactly `width` wide."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if table.size == 0 or table.shape[1] != width:
        raise WaveError(f"{path}: expected {width} columns, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: values that are not numbers")
    return table


def read_q(path):
    """Time and the 16 Q waves from wrdata, which writes a time column before every vector."""
    table = read_columns(path, 2 * stimulus.BITS)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return time, table[:, 1::2]


def read_sae(path):
    """Per rising SAE: read number, time, and BL and RBL of every column."""
    table = read_columns(path, 2 + 2 * stimulus.BITS)
    return table[:, 1], table[:, 2::2], table[:, 3::2]


def read_wfall(path):
    """Per read: SAE time, the time the selected W fell and the time PRE_b rose."""
    table = read_columns(path, 4)
    return table[:, 1], table[:, 2], table[:, 3]


def read_rails(path):
    """Per F line: row, highest and lowest level in the run."""
    table = read_columns(path, 3)
    rows = sorted(int(row) for row in table[:, 0])
    if rows != list(range(stimulus.ROWS)):
        raise WaveError(f"{path}: rows {rows}, expected 0 to {stimulus.ROWS - 1} once each")
    return table[:, 1], table[:, 2]


def rail_excursion(high, low, vdd):
    """Largest excursion beyond the rails, above vdd or below 0, or 0 within them."""
    return max(0.0, float(np.max(high)) - vdd, -float(np.min(low)))


def level_bits(values, vdd):
    """1 above 90 % of VDD, 0 below 10 %, -1 in between (undecided, always wrong)."""
    bits = np.full(values.shape, -1)
    bits[values > 0.9 * vdd] = 1
    bits[values < 0.1 * vdd] = 0
    return bits


def word_bits(word):
    return np.array([(word >> bit) & 1 for bit in range(stimulus.BITS)])


def sample(time, waves, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"sample at {at:.3e} s lies outside the simulated {time[0]:.3e} to {time[-1]:.3e} s")
    return np.array([np.interp(at, time, waves[:, bit]) for bit in range(waves.shape[1])])


def bit_errors(time, waves, cycles, vdd, offset=0.0, memory=None):
    """Wrong Q bits, sampled before each rising edge once a read has set Q."""
    errors = 0
    known = stimulus.expected_q(cycles, memory)
    for index, word in enumerate(known):
        if word is None:
            continue
        at = offset + stimulus.edge_time(index + 1) - stimulus.SAMPLE_BEFORE
        got = level_bits(sample(time, waves, at), vdd)
        errors += int(np.sum(got != word_bits(word)))
    return errors


def read_cycles(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.is_read]


def sense_margins(sae_time, bl, rbl, cycles, offset=0.0, memory=None):
    """BL minus RBL at each SAE in the direction of the stored bit, with BL and RBL there.

    Each SAE must fall inside the high clock phase of its own read cycle.
    """
    reads = read_cycles(cycles)
    if len(sae_time) != len(reads):
        raise WaveError(f"{len(sae_time)} SAE pulses for {len(reads)} reads")
    words = stimulus.expected_q(cycles, memory)
    margins = []
    for number, index in enumerate(reads):
        edge = offset + stimulus.edge_time(index)
        if not edge < sae_time[number] < edge + stimulus.PERIOD / 2:
            raise WaveError(f"SAE {number + 1} at {sae_time[number]:.3e} s is outside read cycle {index}")
        sign = 2 * word_bits(words[index]) - 1
        margins.append(sign * (bl[number] - rbl[number]))
    return np.array(margins)


def crossing(time, wave, level, after):
    """First time after `after` at which the wave crosses `level`, by linear interpolation."""
    start = np.searchsorted(time, after)
    above = wave[start:] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise WaveError(f"no crossing of {level:.3f} V after {after:.3e} s")
    i = start + change[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def access_time(time, waves, index, vdd, offset=0.0):
    """Rising CLK at 50 % to the last Q bit at 50 % in cycle `index`."""
    edge = offset + stimulus.edge_time(index)
    return max(crossing(time, waves[:, bit], vdd / 2, edge) for bit in range(waves.shape[1])) - edge


def moved_bits(time, waves, first, last, vdd, offset=0.0):
    """Q bits whose level went past mid-rail at any time from edge `first` to edge `last + 1`."""
    start = offset + stimulus.edge_time(first)
    stop = offset + stimulus.edge_time(last + 1)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise WaveError("no Q samples in the quiet cycles")
    before = sample(time, waves, start) > vdd / 2
    inside = waves[window] > vdd / 2
    return int(np.sum(np.any(inside != before, axis=0)))
