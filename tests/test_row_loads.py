import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/row_loads.py"
COLUMN = Path(__file__).resolve().parent / "cases/row_loads/column.spice"


def run(source, tmp_path):
    out = tmp_path / "row_loads.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    return result, out


def values(text, prefix):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            found[tuple(fields[1:3])] = fields[3:]
    return found


def test_sixteen_columns(tmp_path):
    result, out = run(COLUMN, tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    ground = values(text, "cg")
    coupling = values(text, "cc")
    gates = values(text, "xg")
    assert ground[("w3", "vss")] == ["12.000f"]
    assert ground[("f0", "vss")] == ["16.000f"]
    assert ground[("rwl", "vss")] == ["16.000f"]
    assert coupling[("f5", "w5")] == ["20.000f"]
    assert coupling[("f0", "rwl")] == ["2.000f"]
    assert ("vss", "w7") in gates and "w=2.400u" in gates[("vss", "w7")]
    assert ("vdd", "f2") in gates and "w=3.200u" in gates[("vdd", "f2")]
    assert ("vss", "rwl") in gates and "w=4.800u" in gates[("vss", "rwl")]


def test_missing_file_fails(tmp_path):
    result, out = run(tmp_path / "none.spice", tmp_path)
    assert result.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("change", ["port", "garbled", "gate"])
def test_broken_extraction_fails(tmp_path, change):
    text = COLUMN.read_text()
    if change == "port":
        text = text.replace(" rwl pre_b", " pre_b")
    elif change == "garbled":
        text = text.replace("C0 f0 w0 1.25e-15", "C0 f0 w0 lots")
    else:
        text = "\n".join(line for line in text.splitlines() if " w9 " not in line or not line.startswith("X"))
    source = tmp_path / "column.spice"
    source.write_text(text)
    result, out = run(source, tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not out.exists()
