import numpy as np
import pytest

from retbit.flip import WaveformError, flip_level, read_waveforms, write_margin

CASES = "tests/cases"


def ramp(flip_at, vdd=1.2, qb_starts_high=True, points=1201):
    """A level ramped 0..vdd over 0..1 s, with the cell flipping at flip_at."""
    time = np.linspace(0.0, 1.0, points)
    level = vdd * time
    high = level < flip_at
    qb = np.where(high, vdd, 0.0) if qb_starts_high else np.where(high, 0.0, vdd)
    return time, level, vdd - qb, qb


def test_write_zero_known_flip():
    time, level, q, qb = ramp(0.85)
    flip = flip_level(time, level, q, qb, expect_qb_high=True, top=1.19)
    assert flip == pytest.approx(0.85, abs=2e-3)
    assert write_margin(1.2, flip) == pytest.approx(0.35, abs=2e-3)


def test_write_one_known_flip():
    time, level, q, qb = ramp(0.4, qb_starts_high=False)
    flip = flip_level(time, level, q, qb, expect_qb_high=False, top=1.19)
    assert flip == pytest.approx(0.4, abs=2e-3)
    assert write_margin(1.2, flip) == pytest.approx(0.8, abs=2e-3)


def test_interpolated_crossing():
    # qb falls linearly through q, crossing at t = 0.25 where the level is 0.3
    time = np.array([0.0, 0.2, 0.3, 0.4])
    level = 1.2 * time
    qb = np.array([1.2, 1.0, 0.2, 0.0])
    q = np.array([0.0, 0.2, 1.0, 1.2])
    assert flip_level(time, level, q, qb, True, top=1.19) == pytest.approx(0.3, abs=1e-9)


def test_wrong_direction_is_rejected():
    time, level, q, qb = ramp(0.5, qb_starts_high=False)
    with pytest.raises(WaveformError):
        flip_level(time, level, q, qb, expect_qb_high=True, top=1.19)


def test_never_flips_gives_zero_margin():
    time, level, q, qb = ramp(2.0)
    flip = flip_level(time, level, q, qb, expect_qb_high=True, top=1.19)
    assert flip is None
    assert write_margin(1.2, flip) == 0.0


def test_stopped_ramp_is_not_a_pass():
    # a transient that ended halfway shows no flip, which must not read as 0 mV
    time, level, q, qb = ramp(2.0)
    half = time.size // 2
    with pytest.raises(WaveformError):
        flip_level(time[:half], level[:half], q[:half], qb[:half], True, top=1.19)


def worse(a, b):
    return min(write_margin(1.2, a), write_margin(1.2, b))


def test_worse_of_two_in_both_orders():
    assert worse(0.9, 0.5) == pytest.approx(0.3)
    assert worse(0.5, 0.9) == pytest.approx(0.3)


def test_from_file():
    time, w, q0, qb0, q1, qb1 = read_waveforms(f"{CASES}/wm_ramp.txt", 5)
    wm0 = write_margin(1.2, flip_level(time, w, q0, qb0, True, top=1.19))
    wm1 = write_margin(1.2, flip_level(time, w, q1, qb1, False, top=1.19))
    assert wm0 == pytest.approx(0.45, abs=3e-3)
    assert wm1 == pytest.approx(0.25, abs=3e-3)
    assert min(wm0, wm1) == pytest.approx(0.25, abs=3e-3)


def test_missing_file():
    with pytest.raises(WaveformError):
        read_waveforms(f"{CASES}/no_such_wave.txt", 5)


def test_empty_file():
    with pytest.raises(WaveformError):
        read_waveforms(f"{CASES}/empty.txt", 5)


def test_garbled_file():
    with pytest.raises(WaveformError):
        read_waveforms(f"{CASES}/garbled.txt", 5)


def test_wrong_column_count():
    with pytest.raises(WaveformError):
        read_waveforms(f"{CASES}/butterfly_left.txt", 5)


def test_nan_sample():
    time, level, q, qb = ramp(0.85)
    qb = qb.copy()
    qb[3] = np.nan
    with pytest.raises(WaveformError):
        flip_level(time, level, q, qb, True, top=1.19)


def test_too_short():
    with pytest.raises(WaveformError):
        flip_level([0.0], [0.0], [0.0], [1.2], True, top=1.19)
