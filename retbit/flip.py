"""Flip point of a cell under a slowly ramped write."""

import warnings

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, empty or not usable."""


def flip_level(time, level, q, qb, expect_qb_high, top):
    """Return the ramp level at which the cell flips, or None if it never does.

    time, level, q and qb are samples of one transient. The cell must start
    in the stated state (QB high when expect_qb_high), and it flips where
    QB - Q first changes sign. The level is interpolated linearly at that
    crossing. A cell counts as never flipping only if the ramp reached top,
    so a transient that stopped early raises instead.
    """
    arrays = [np.asarray(a, dtype=float) for a in (time, level, q, qb)]
    time, level, q, qb = arrays
    if any(a.ndim != 1 for a in arrays) or len({a.size for a in arrays}) != 1:
        raise WaveformError("time, level, q and qb must be 1-D and of equal length")
    if time.size < 2:
        raise WaveformError("fewer than 2 samples")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise WaveformError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")

    difference = qb - q
    sign = 1.0 if expect_qb_high else -1.0
    if sign * difference[0] <= 0:
        raise WaveformError("cell does not start in the expected state")

    crossed = np.nonzero(sign * difference <= 0)[0]
    if crossed.size == 0:
        if np.max(level) < top:
            raise WaveformError(f"ramp stopped at {np.max(level):.4g} below {top:.4g} without a flip")
        return None
    k = int(crossed[0])
    d0, d1 = difference[k - 1], difference[k]
    fraction = d0 / (d0 - d1) if d0 != d1 else 1.0
    return float(level[k - 1] + fraction * (level[k] - level[k - 1]))


def write_margin(vdd, flip):
    """VDD minus the flip level, 0 for a cell that never flips."""
    if flip is None:
        return 0.0
    return max(0.0, float(vdd) - float(flip))


def read_waveforms(path, columns):
    """Read a wrdata file and return its columns (time, then values).

    wrdata writes one (time, value) pair for each saved vector, so a file
    of n vectors has 2n columns and the time columns are dropped after a
    check that they agree.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise WaveformError(f"{path}: expected {2 * columns} columns and at least 2 rows, "
                            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]
    for i in range(columns):
        if not np.allclose(data[:, 2 * i], time):
            raise WaveformError(f"{path}: time columns disagree")
    return [time] + [data[:, 2 * i + 1] for i in range(columns)]
