import numpy as np
import pytest

from retbit.butterfly import CurveError, check_span, lobe_squares, read_curve, static_noise_margin

CASES = "tests/cases"


def step_curve(threshold, width=1e-4, vdd=1.0, points=2001):
    """A steep falling transfer curve that switches at threshold."""
    vin = np.linspace(0.0, vdd, points)
    vout = np.clip((threshold - vin) / width + 0.5, 0.0, 1.0) * vdd
    return vin, vout


def halves(left_threshold, right_threshold):
    q, qb = step_curve(left_threshold)
    qb_in, q_out = step_curve(right_threshold)
    return q, qb, qb_in, q_out


def test_symmetric_steps():
    # ideal inverters switching at vdd/2 leave a square of vdd/2 in each lobe
    a, b = lobe_squares(*halves(0.5, 0.5))
    assert a == pytest.approx(0.5, abs=2e-3)
    assert b == pytest.approx(0.5, abs=2e-3)


def test_unequal_lobes():
    # the QB-high lobe spans q 0..0.4 and qb 0.7..1, the other q 0.4..1 and qb 0..0.7
    a, b = lobe_squares(*halves(0.4, 0.7))
    assert a == pytest.approx(0.3, abs=2e-3)
    assert b == pytest.approx(0.6, abs=2e-3)
    assert static_noise_margin(*halves(0.4, 0.7)) == pytest.approx(0.3, abs=2e-3)


def test_unequal_lobes_other_order():
    a, b = lobe_squares(*halves(0.6, 0.3))
    assert a == pytest.approx(0.6, abs=2e-3)
    assert b == pytest.approx(0.3, abs=2e-3)
    assert static_noise_margin(*halves(0.6, 0.3)) == pytest.approx(0.3, abs=2e-3)


def test_linear_inverters_have_no_margin():
    # two unity-gain lines lie on top of each other, so no square fits
    vin = np.linspace(0.0, 1.0, 101)
    assert static_noise_margin(vin, 1.0 - vin, vin, 1.0 - vin) == pytest.approx(0.0, abs=1e-9)


def test_smooth_curves_scale_with_supply():
    vin = np.linspace(0.0, 1.2, 1201)
    vout = 1.2 / (1.0 + np.exp((vin - 0.6) / 0.04))
    one = static_noise_margin(vin, vout, vin, vout)
    half = static_noise_margin(vin / 2, vout / 2, vin / 2, vout / 2)
    assert 0.3 < one < 0.6
    assert half == pytest.approx(one / 2, rel=1e-3)


def test_from_files():
    q, qb = read_curve(f"{CASES}/butterfly_left.txt")
    qb_in, q_out = read_curve(f"{CASES}/butterfly_right.txt")
    assert static_noise_margin(q, qb, qb_in, q_out) == pytest.approx(0.3, abs=2e-3)


def test_missing_file():
    with pytest.raises(CurveError):
        read_curve(f"{CASES}/no_such_curve.txt")


def test_empty_file():
    with pytest.raises(CurveError):
        read_curve(f"{CASES}/empty.txt")


def test_garbled_file():
    with pytest.raises(CurveError):
        read_curve(f"{CASES}/garbled.txt")


def test_empty_curve():
    q, qb, qb_in, q_out = halves(0.5, 0.5)
    with pytest.raises(CurveError):
        static_noise_margin([], [], qb_in, q_out)


def test_nan_in_curve():
    q, qb, qb_in, q_out = halves(0.5, 0.5)
    qb = qb.copy()
    qb[10] = np.nan
    with pytest.raises(CurveError):
        static_noise_margin(q, qb, qb_in, q_out)


def test_rising_curve():
    q, qb, qb_in, q_out = halves(0.5, 0.5)
    with pytest.raises(CurveError):
        static_noise_margin(q, qb[::-1], qb_in, q_out)


def test_length_mismatch():
    q, qb, qb_in, q_out = halves(0.5, 0.5)
    with pytest.raises(CurveError):
        static_noise_margin(q, qb[:-1], qb_in, q_out)


def test_full_sweep_passes_span_check():
    check_span(np.linspace(0.0, 1.08, 1081), 0.0, 1.08)


def test_short_sweep_fails_span_check():
    with pytest.raises(CurveError):
        check_span(np.linspace(0.0, 0.6, 601), 0.0, 1.08)
