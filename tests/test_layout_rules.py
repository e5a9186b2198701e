import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout/rules.py"


def measure(*args):
    return subprocess.run([sys.executable, str(RULES), *map(str, args)], capture_output=True, text=True)


def test_clean_layout_passes(cases):
    result = measure(cases / "clean.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lu_b_violations 0", "wide_space_violations 0"]


def test_named_top_cell(cases):
    result = measure(cases / "clean.gds", "--top", "clean")
    assert result.returncode == 0, result.stderr


# case, rule, lu_b count, wide space count, text of the first violation
FAILING = [
    ("lu_far", "LU.b", 1, 0, "at (29.600, 0.000)-(31.600, 0.600)"),
    ("lu_partial", "LU.b", 1, 0, "at (24.544, 1.500)-(35.000, 2.100)"),
    ("lu_uncontacted", "LU.b", 2, 0, "at (0.000, 0.000)-(2.000, 0.600)"),
    ("m1_wide", "M1.e", 0, 1, "space 0.200 um < 0.22 um"),
    ("m1_both_wide", "M1.e", 0, 1, "space 0.200 um < 0.22 um"),
    ("m2_wide", "M2.e", 0, 1, "space 0.220 um < 0.24 um"),
    ("m3_plate", "M3.f", 0, 1, "space 0.400 um < 0.6 um"),
    ("m4_plates", "M4.f", 0, 1, "space 0.400 um < 0.6 um"),
    ("tm2_wide", "TM2.bR", 0, 1, "space 3.000 um < 5 um"),
]


@pytest.mark.parametrize("case, rule, lu_count, wide_count, text", FAILING, ids=[row[0] for row in FAILING])
def test_violation_found(cases, case, rule, lu_count, wide_count, text):
    result = measure(cases / f"{case}.gds")
    assert result.returncode == 1, result.stderr
    *violations, lu_line, wide_line = result.stdout.splitlines()
    assert lu_line == f"lu_b_violations {lu_count}"
    assert wide_line == f"wide_space_violations {wide_count}"
    assert len(violations) == lu_count + wide_count
    assert all(line.startswith(f"{rule} ") for line in violations)
    assert text in violations[0]


@pytest.mark.parametrize("name, message", [
    ("missing.gds", "no such file"),
    ("empty.gds", "empty file"),
    ("garbled.gds", "cannot read"),
    ("truncated.gds", "cannot read"),
    ("no_active.gds", "no N+ Activ"),
    ("no_metal.gds", "no shapes on Metal1"),
])
def test_unusable_layout_fails(cases, name, message):
    result = measure(cases / name)
    assert result.returncode == 2
    assert "violations" not in result.stdout
    assert message in result.stderr


def test_missing_top_cell_fails(cases):
    result = measure(cases / "clean.gds", "--top", "nosuch")
    assert result.returncode == 2
    assert "violations" not in result.stdout
    assert "no cell named nosuch" in result.stderr
