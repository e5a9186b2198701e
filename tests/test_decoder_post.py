import numpy as np
import pytest

from retbit.flip import WaveformError
from retbit.post import decoder

VDD = 1.2
STEP = 10e-12
DELAY = 0.4e-9
WIDTH = 1.1e-9


def ramp(time, start, stop, edge=50e-12):
    """A 0 to VDD pulse with linear edges, 50 % points at start and stop."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - stop) / edge + 0.5, 0, 1)
    return VDD * (rise - fall)


def sweep(delays=None):
    """Ideal decoder waveforms for the bench's schedule."""
    time = np.arange(0, decoder.CYCLES * decoder.CYCLE + STEP / 2, STEP)
    row_en = np.zeros_like(time)
    rwl = np.zeros_like(time)
    w = [np.zeros_like(time) for _ in range(decoder.ROWS)]
    f = [np.full_like(time, VDD) for _ in range(decoder.ROWS)]
    for k, (address, write) in enumerate(decoder.schedule()):
        enable = k * decoder.CYCLE + 0.85e-9
        delay = delays[k] if delays else DELAY
        row_en += ramp(time, enable, enable + 1.5e-9)
        w[address] += ramp(time, enable + delay, enable + delay + WIDTH)
        if write:
            f[address] -= ramp(time, enable + delay + 0.1e-9, enable + delay + WIDTH)
        else:
            rwl += ramp(time, enable + delay, enable + delay + WIDTH)
    return time, row_en, rwl, w, f


def test_known_answer():
    time, row_en, rwl, w, f = sweep()
    wrong, decode, width = decoder.check(time, row_en, rwl, w, f, VDD)
    assert wrong == 0
    assert decode == pytest.approx(DELAY, abs=2e-12)
    assert width == pytest.approx(WIDTH, abs=2e-12)


def test_each_fault_counts_once():
    time, row_en, rwl, w, f = sweep()
    cycle = decoder.CYCLE
    w[7] += ramp(time, 2.0e-9, 2.5e-9)                     # row 7 high while row 0 is read
    f[3] = np.where((time > 7 * cycle) & (time < 8 * cycle), VDD, f[3])  # row 3 written, f stays high
    rwl += ramp(time, 9 * cycle + 1.0e-9, 9 * cycle + 1.5e-9)            # rwl in a write
    wrong, _, _ = decoder.check(time, row_en, rwl, w, f, VDD)
    assert wrong == 3


def test_inverted_line_is_wrong():
    time, row_en, rwl, w, f = sweep()
    w[0] = VDD - w[0]
    wrong, _, _ = decoder.check(time, row_en, rwl, w, f, VDD)
    assert wrong >= 30


@pytest.mark.parametrize("slow", [4, 9])
def test_worst_decode_in_either_order(slow):
    delays = [DELAY] * decoder.CYCLES
    delays[slow] = 2 * DELAY
    delays[13 - slow] = 1.5 * DELAY
    _, decode, _ = decoder.check(*sweep(delays), VDD)
    assert decode == pytest.approx(2 * DELAY, abs=2e-12)


def test_short_run_fails():
    time, row_en, rwl, w, f = sweep()
    keep = time < 50e-9
    with pytest.raises(WaveformError):
        decoder.check(time[keep], row_en[keep], rwl[keep], [x[keep] for x in w], [x[keep] for x in f], VDD)


def test_missing_line_fails():
    time, row_en, rwl, w, f = sweep()
    with pytest.raises(WaveformError):
        decoder.check(time, row_en, rwl, w[:15], f, VDD)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert decoder.main() == 1
    (tmp_path / "lines.txt").write_text("0 0 0 1\n1e-9 0 1e-9 1\n")
    assert decoder.main() == 1


def test_f_beyond_the_rails():
    time, row_en, rwl, w, f = sweep()
    cycle = decoder.CYCLE
    f[3] += 0.15 * (abs(time - (6 * cycle + 1.2e-9)) < 50e-12)    # row 3 read, kicked up
    f[1] -= 0.08 * (abs(time - (3 * cycle + 1.6e-9)) < 50e-12)    # row 1 written, below vss
    f[9] += 0.20 * (abs(time - (5 * cycle + 1.6e-9)) < 50e-12)    # row 9 idle, above vdd
    above, below, anywhere = decoder.excursion(time, f, VDD)
    assert above == pytest.approx(0.15, abs=1e-3)
    assert below == pytest.approx(0.08, abs=1e-3)
    assert anywhere == pytest.approx(0.20, abs=1e-3)
