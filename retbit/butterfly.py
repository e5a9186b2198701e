"""Largest square in the lobes of a butterfly plot."""

import warnings

import numpy as np


class CurveError(ValueError):
    """A transfer curve is missing, empty or not usable."""


def _as_curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise CurveError(f"{name}: x and y must be 1-D and of equal length")
    if x.size < 3:
        raise CurveError(f"{name}: fewer than 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{name}: non-finite values")
    order = np.argsort(x, kind="stable")
    rise = np.max(np.diff(y[order]))
    if rise > 1e-3 * max(np.ptp(y), np.ptp(x)):
        raise CurveError(f"{name}: output rises by {rise:.3g} somewhere, not an inverting transfer curve")
    return x, y


def _rotated(x, y, name):
    # a falling transfer curve is single-valued along u = (x - y)/sqrt(2)
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        keep = np.concatenate(([True], np.diff(u) > 0))
        u, v = u[keep], v[keep]
    if u.size < 3:
        raise CurveError(f"{name}: curve collapses to fewer than 3 points")
    return u, v


def lobe_squares(vin_left, vout_left, vin_right, vout_right, points=20001):
    """Return the sides of the largest squares in the two lobes.

    The left half maps Q (vin_left) to QB (vout_left), the right half maps
    QB (vin_right) to Q (vout_right). Both curves are placed in the
    (Q, QB) plane and the lobes are measured along lines of slope 1, where
    the distance between the curves is sqrt(2) times the square's side.
    The first value belongs to the lobe of the QB-high state, the second
    to the lobe of the Q-high state. A lobe that does not exist gives 0.
    """
    q1, qb1 = _as_curve(vin_left, vout_left, "left half")
    qb2, q2 = _as_curve(vin_right, vout_right, "right half")
    u1, v1 = _rotated(q1, qb1, "left half")
    u2, v2 = _rotated(q2, qb2, "right half")

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if not high > low:
        raise CurveError("the two curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u2, v2) - np.interp(grid, u1, v1)

    # the lobes are told apart by the sign of the gap, not by u = 0,
    # because an unbalanced cell moves its middle crossing off the diagonal
    side_a = max(0.0, float(np.max(-gap))) / np.sqrt(2.0)
    side_b = max(0.0, float(np.max(gap))) / np.sqrt(2.0)
    return side_a, side_b


def static_noise_margin(vin_left, vout_left, vin_right, vout_right):
    """Side of the largest square in the smaller lobe.

    A monostable cell gives 0, or at most the sliver between the curves
    beyond its one stable point.
    """
    return min(lobe_squares(vin_left, vout_left, vin_right, vout_right))


def check_span(vin, low, high, tolerance=1e-3):
    """Raise unless the swept input runs from low to high."""
    vin = np.asarray(vin, dtype=float)
    if vin.size == 0 or abs(vin.min() - low) > tolerance or abs(vin.max() - high) > tolerance:
        found = f"{vin.min():.4g} to {vin.max():.4g}" if vin.size else "nothing"
        raise CurveError(f"sweep covers {found}, expected {low:.4g} to {high:.4g}")


def read_curve(path):
    """Read a two-column (input, output) file written by ngspice wrdata."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] < 2:
        raise CurveError(f"{path}: no data")
    return data[:, 0], data[:, 1]
