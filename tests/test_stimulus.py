import pathlib
import re

import numpy as np
import pytest

from retbit import stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_checkerboard_words_alternate_along_rows_and_columns():
    assert stimulus.checker_word(0) == 0xAAAA
    assert stimulus.checker_word(1) == 0x5555
    assert stimulus.checker_word(0, inverse=True) == 0x5555
    for address in range(stimulus.ROWS - 1):
        assert stimulus.checker_word(address) ^ stimulus.checker_word(address + 1) == 0xFFFF


def test_checkerboard_sequence():
    cycles = stimulus.checkerboard()
    assert len(cycles) == 64
    q = stimulus.expected_q(cycles)
    assert q[15] is None
    assert q[16] == stimulus.checker_word(0)
    assert q[47] == stimulus.checker_word(15)
    assert q[48] == stimulus.checker_word(0, inverse=True)


def test_every_address_gets_its_own_word():
    words = [stimulus.unique_word(a) for a in range(stimulus.ROWS)]
    assert len(set(words)) == stimulus.ROWS
    # a decoder that ignores any one address bit would alias two rows with different words
    for bit in range(4):
        for address in range(stimulus.ROWS):
            assert words[address] != words[address ^ (1 << bit)]


def test_read_before_write_fails():
    with pytest.raises(ValueError):
        stimulus.expected_q([stimulus.read(3)])


def test_writes_and_idle_cycles_leave_q():
    q = stimulus.expected_q(stimulus.access())
    first, last = stimulus.ACCESS_QUIET_CYCLES
    assert q[first] == q[last] == q[first - 1] == 0x0000
    assert q[stimulus.ACCESS_ONE_CYCLE] == 0xFFFF


def crossings(points):
    """Times of 50 % crossings of a PWL given in units of vdd."""
    return [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]


def test_inputs_are_valid_exactly_from_setup_to_hold():
    values = [1, 1, 0]
    points = stimulus.ramp_points(stimulus.input_breaks(values, 0.0), 1 - values[0])
    assert points[0][1] == 0
    for index, value in enumerate(values):
        edge = stimulus.edge_time(index)
        assert level_at(points, edge - stimulus.SETUP + 60e-12) == value
        assert level_at(points, edge + stimulus.HOLD - 60e-12) == value
        assert level_at(points, edge - stimulus.SETUP - 60e-12) == 1 - value
        assert level_at(points, edge + stimulus.HOLD + 60e-12) == 1 - value
    times = crossings(points)
    for index in range(3):
        edge = stimulus.edge_time(index)
        assert edge - stimulus.SETUP == pytest.approx(min(times, key=lambda t: abs(t - edge + stimulus.SETUP)))
        assert edge + stimulus.HOLD == pytest.approx(min(times, key=lambda t: abs(t - edge - stimulus.HOLD)))


def level_at(points, time):
    """Level of a PWL in units of vdd, rounded to a logic value."""
    times = [t for t, _ in points]
    levels = [v for _, v in points]
    return int(round(float(np.interp(time, times, levels))))


def test_unscrambled_inputs_change_once_a_cycle():
    values = [0, 1, 1, 0]
    points = stimulus.ramp_points(stimulus.input_breaks(values, 0.0, scramble=False), values[0])
    setup = stimulus.SETUP
    assert crossings(points) == pytest.approx([stimulus.edge_time(1) - setup, stimulus.edge_time(3) - setup])


def test_clock_rises_at_each_edge():
    points = stimulus.ramp_points(stimulus.clock_breaks(2, 0.0), 0)
    assert crossings(points) == pytest.approx([5e-9, 10e-9, 15e-9, 20e-9])


def test_retention_inputs_rest_low_through_standby():
    text = stimulus.retention_file()
    enable = re.search(r"^ven .*?(?=^\S)", text, re.S | re.M).group(0)
    first_time = float(re.findall(r"([\d.]+)n", enable)[1])
    assert first_time * 1e-9 > 130e-9


def test_every_stimulus_that_a_deck_includes_is_generated(tmp_path):
    folder = tmp_path / "build" / "stimuli"
    stimulus.write_all(folder)
    written = {path.name for path in folder.iterdir()}
    included = set()
    for deck in (ROOT / "benches").rglob("*.sp"):
        included.update(re.findall(r"^\.include\s+build/stimuli/(\S+)", deck.read_text(), flags=re.MULTILINE))
    assert included
    assert included <= written
    for name in written:
        assert (folder / name).read_text().startswith(stimulus.BANNER.rstrip("\n")), name


def test_no_deck_includes_a_stimulus_from_elsewhere():
    for deck in (ROOT / "benches").rglob("*.sp"):
        for line in re.findall(r"^\.include\s+(\S*stimuli\S*)", deck.read_text(), flags=re.MULTILINE):
            assert line.startswith("build/stimuli/"), f"{deck.name}: {line}"


def test_split_top_puts_each_block_on_its_own_supply():
    lines = stimulus.split_top((ROOT / "cells" / "retbit.sp").read_text())
    assert lines[0].startswith(".subckt retbit_split clk en wen")
    assert lines[0].endswith(" vss vdd_latch vdd_decoder vdd_control vdd_array")
    body = [line.split() for line in lines[1:-1]]
    assert all("vdd" not in tokens for tokens in body)
    supplies = {tokens[-1]: tokens[-3] for tokens in body}
    assert supplies == stimulus.BLOCK_SUPPLIES
    assert sum(tokens[-1] == "input_latch" for tokens in body) == 22


def test_split_top_refuses_a_block_it_cannot_supply():
    netlist = ".subckt retbit clk q vdd vss\nxbuf clk q vdd vss buffer\n.ends\n"
    with pytest.raises(ValueError, match="no block supply"):
        stimulus.split_top(netlist)
    with pytest.raises(ValueError, match="not the retbit subcircuit"):
        stimulus.split_top(".subckt other a vdd vss\n.ends\n")
