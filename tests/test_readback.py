import numpy as np
import pytest

from retbit import readback, stimulus

VDD = 1.2


def q_waves(cycles, delay=1.5e-9, flip=None):
    """Ideal Q waves: each read's word appears `delay` after its edge."""
    time = np.arange(0, stimulus.edge_time(len(cycles)) + 1e-9, 20e-12)
    waves = np.zeros((time.size, stimulus.BITS))
    for index, word in enumerate(stimulus.expected_q(cycles)):
        if word is None or not cycles[index].is_read:
            continue
        if flip and flip[0] == index:
            word ^= 1 << flip[1]
        after = time >= stimulus.edge_time(index) + delay
        for bit in range(stimulus.BITS):
            waves[after, bit] = VDD * ((word >> bit) & 1)
    return time, waves


def test_clean_checkerboard_has_no_errors():
    cycles = stimulus.checkerboard()
    time, waves = q_waves(cycles)
    assert readback.bit_errors(time, waves, cycles, VDD) == 0


def test_one_wrong_bit_is_counted_until_the_next_read():
    cycles = stimulus.checkerboard()
    # the wrong bit of the last read of the first pass stays on Q through the 16 writes
    time, waves = q_waves(cycles, flip=(31, 4))
    assert readback.bit_errors(time, waves, cycles, VDD) == 17
    time, waves = q_waves(cycles, flip=(20, 4))
    assert readback.bit_errors(time, waves, cycles, VDD) == 1


def test_mid_rail_output_is_an_error():
    cycles = stimulus.checkerboard()
    time, waves = q_waves(cycles)
    late = time >= stimulus.edge_time(63)
    waves[late, 7] = VDD / 2
    assert readback.bit_errors(time, waves, cycles, VDD) == 1


def test_output_too_late_for_the_sample_is_an_error():
    cycles = stimulus.checkerboard()
    time, waves = q_waves(cycles, delay=stimulus.PERIOD - stimulus.SAMPLE_BEFORE / 2)
    assert readback.bit_errors(time, waves, cycles, VDD) > 0


def test_sample_outside_the_simulation_fails():
    cycles = stimulus.checkerboard()
    time, waves = q_waves(cycles)
    keep = time < stimulus.edge_time(40)
    with pytest.raises(readback.WaveError):
        readback.bit_errors(time[keep], waves[keep], cycles, VDD)


def sae_rows(cycles, bl_one=1.2, rbl=1.05, bl_zero=0.9):
    times, bls, rbls = [], [], []
    words = stimulus.expected_q(cycles)
    for index in readback.read_cycles(cycles):
        times.append(stimulus.edge_time(index) + 1e-9)
        bits = readback.word_bits(words[index])
        bls.append(np.where(bits == 1, bl_one, bl_zero))
        rbls.append(np.full(stimulus.BITS, rbl))
    return np.array(times), np.array(bls), np.array(rbls)


def test_sense_margin_takes_the_direction_of_the_bit():
    cycles = stimulus.access()
    times, bl, rbl = sae_rows(cycles, bl_one=1.2, rbl=1.05, bl_zero=0.85)
    margins = readback.sense_margins(times, bl, rbl, cycles)
    assert margins.min() == pytest.approx(0.15)
    times, bl, rbl = sae_rows(cycles, bl_one=1.12, rbl=1.05, bl_zero=0.85)
    assert readback.sense_margins(times, bl, rbl, cycles).min() == pytest.approx(0.07)


def test_sense_margin_is_negative_for_a_wrong_direction():
    cycles = stimulus.access()
    times, bl, rbl = sae_rows(cycles, bl_one=1.2, rbl=1.05, bl_zero=1.1)
    assert readback.sense_margins(times, bl, rbl, cycles).min() == pytest.approx(-0.05)


def test_sense_pulse_in_a_write_cycle_fails():
    cycles = stimulus.access()
    times, bl, rbl = sae_rows(cycles)
    times[0] = stimulus.edge_time(0) + 1e-9
    with pytest.raises(readback.WaveError):
        readback.sense_margins(times, bl, rbl, cycles)


def test_missing_sense_pulse_fails():
    cycles = stimulus.access()
    times, bl, rbl = sae_rows(cycles)
    with pytest.raises(readback.WaveError):
        readback.sense_margins(times[1:], bl[1:], rbl[1:], cycles)


def test_access_time_is_the_last_bit():
    cycles = stimulus.access()
    time, waves = q_waves(cycles, delay=1.5e-9)
    index = stimulus.ACCESS_ZERO_CYCLE
    edge = stimulus.edge_time(index)
    late = (time >= edge) & (time < edge + 3e-9)
    waves[late, 9] = VDD
    assert readback.access_time(time, waves, index, VDD) == pytest.approx(3e-9, abs=25e-12)
    time, waves = q_waves(cycles, delay=1.5e-9)
    assert readback.access_time(time, waves, index, VDD) == pytest.approx(1.5e-9, abs=25e-12)


def test_access_time_without_a_transition_fails():
    cycles = stimulus.access()
    time, waves = q_waves(cycles)
    waves[:, 3] = VDD
    with pytest.raises(readback.WaveError):
        readback.access_time(time, waves, stimulus.ACCESS_ZERO_CYCLE, VDD)


def test_glitch_in_a_quiet_cycle_counts_as_a_move():
    cycles = stimulus.access()
    time, waves = q_waves(cycles)
    first, last = stimulus.ACCESS_QUIET_CYCLES
    assert readback.moved_bits(time, waves, first, last, VDD) == 0
    glitch = (time > stimulus.edge_time(last) + 1e-9) & (time < stimulus.edge_time(last) + 1.2e-9)
    waves[glitch, 2] = VDD - waves[glitch, 2]
    assert readback.moved_bits(time, waves, first, last, VDD) == 1


def test_wave_files_must_be_whole(tmp_path):
    missing = tmp_path / "none.txt"
    with pytest.raises(readback.WaveError):
        readback.read_q(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0 x\n")
    with pytest.raises(readback.WaveError):
        readback.read_q(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1.2 0 1.2\n1e-9 1.2 1e-9 1.2\n")
    with pytest.raises(readback.WaveError):
        readback.read_q(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(readback.WaveError):
        readback.read_sae(empty)


def test_wrdata_layout_is_read_as_time_then_values(tmp_path):
    rows = []
    for step in range(3):
        t = step * 1e-9
        rows.append(" ".join(f"{t:e} {bit * 0.01 + step:e}" for bit in range(stimulus.BITS)))
    path = tmp_path / "q.txt"
    path.write_text("\n".join(rows) + "\n")
    time, waves = readback.read_q(path)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert waves[2, 5] == pytest.approx(2.05)


def test_w_fall_file_is_read_per_read(tmp_path):
    path = tmp_path / "wfall.txt"
    path.write_text("1 2.61e-08 2.59e-08 2.52e-08\n2 3.61e-08 3.59e-08 3.50e-08\n")
    sae, fell, pre_rose = readback.read_wfall(path)
    assert (sae - fell).tolist() == pytest.approx([0.2e-9, 0.2e-9])
    assert (sae - pre_rose).tolist() == pytest.approx([0.9e-9, 1.1e-9])
    missing_time = tmp_path / "missing_time.txt"
    missing_time.write_text("1 2.61e-08 2.59e-08\n")
    with pytest.raises(readback.WaveError):
        readback.read_wfall(missing_time)


def test_rail_excursion_is_the_larger_overshoot_of_either_rail(tmp_path):
    path = tmp_path / "f.txt"
    rows = [(row, VDD, 0.0) for row in range(stimulus.ROWS)]
    rows[3] = (3, VDD + 0.15, -0.02)
    rows[9] = (9, VDD - 0.1, -0.18)
    path.write_text("".join(f"{row} {high} {low}\n" for row, high, low in rows))
    high, low = readback.read_rails(path)
    assert readback.rail_excursion(high, low, VDD) == pytest.approx(0.18)
    assert readback.rail_excursion(np.full(16, VDD - 0.01), np.full(16, 0.01), VDD) == 0.0


def test_rail_file_missing_a_row_is_an_error(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text("".join(f"{row} 1.2 0.0\n" for row in range(stimulus.ROWS - 1)))
    with pytest.raises(readback.WaveError):
        readback.read_rails(path)
