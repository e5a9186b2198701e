import re
import subprocess
from pathlib import Path

import pytest

from retbit import modelbench, record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases/model"
SOURCES = [ROOT / "benches/model/access_tb.sv", ROOT / "model/retbit_model.sv"]


@pytest.fixture(scope="module")
def access_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "access.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES], check=True)
    return binary


def run(binary, params):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / params}"], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    return result.returncode, figures


def test_typical_read_is_right_and_timed_by_the_sum_of_delays(access_bench):
    code, figures = run(access_bench, "typical.params")
    assert code == 0
    assert int(figures["model_read_errors"]) == 0
    assert float(figures["t_access_model_ns"]) == pytest.approx(0.36 + 0.39 + 0.20 + 0.19 + 0.30 + 0.22, abs=0.002)


def test_offset_larger_than_the_differential_reads_unknown_and_is_not_timed(access_bench):
    code, figures = run(access_bench, "large_offset.params")
    assert code == 0
    assert int(figures["model_read_errors"]) > 0
    assert "t_access_model_ns" not in figures


def parameters(name):
    pairs = (line.split() for line in (CASES / name).read_text().splitlines() if line.strip())
    return {key: float(value) for key, value in pairs}


def test_model_bench_fails_on_a_model_that_reads_wrong(tmp_path):
    with pytest.raises(modelbench.BenchError, match="bits wrong"):
        modelbench.run_model(tmp_path, parameters("large_offset.params"))


def test_model_bench_times_a_model_that_reads_right(tmp_path):
    access, errors = modelbench.run_model(tmp_path, parameters("typical.params"))
    assert errors == 0
    assert access == pytest.approx(1.66, abs=0.01)


def test_sae_after_the_falling_clock_reads_unknown(access_bench):
    code, figures = run(access_bench, "late_sae.params")
    assert code == 0
    assert int(figures["model_read_errors"]) > 0
    assert "t_access_model_ns" not in figures


def test_unknown_enable_spoils_the_addressed_word_and_q(tmp_path):
    binary = tmp_path / "enable.vvp"
    sources = [CASES / "enable_tb.sv", ROOT / "model/retbit_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    words = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    unknown = "xxxx"
    assert words["q_after_unknown_read"] == unknown
    assert words["word3"] == words["word5"] == unknown
    assert words["word4"] == words["q_row4"] == words["word4_after_disabled_write"] == "1004"
    assert words["q_row3"] == unknown
    assert words["word0"] == words["word15"] == words["q_after_unknown_row"] == unknown


@pytest.mark.parametrize("params", ["unknown_name.params", "garbled.params"])
def test_bad_parameter_file_stops_the_run(access_bench, params):
    code, figures = run(access_bench, params)
    assert code != 0
    assert "t_access_model_ns" not in figures


def test_column_wire_sums_every_capacitor_on_a_net():
    wires = modelbench.column_wires((CASES / "column.spice").read_text().replace("w0 w15", "w0 w15 bl rbl"))
    assert wires["bl"] == pytest.approx(20.2e-15)
    assert wires["rbl"] == pytest.approx(23.0e-15)
    assert wires["w15"] == pytest.approx(3.3e-15)
    assert wires["f15"] == pytest.approx(1.3e-15)
    assert wires["rwl"] == pytest.approx(1.4e-15)


def test_column_without_a_wire_on_a_net_is_an_error():
    text = (CASES / "column.spice").read_text().replace("Cw8 sae vss 2.8f\n", "")
    with pytest.raises(modelbench.BenchError):
        modelbench.column_wires(text)


def test_flat_names_inside_the_extracted_column():
    assert modelbench.flat_names(".ic v(xcol.xcells.x5.qb)=0") == ".ic v(xcol.xcells_x5_qb)=0"
    assert modelbench.flat_names("v(xdut.xarray.xcol3.bl)") == "v(xdut.xarray.xcol3.bl)"


def test_kit_folder_comes_from_the_corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    assert modelbench.kit_root(header) == Path("/kits/ihp-sg13g2")
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.kit_root(header)


def test_pre_lead_is_the_corner_own_and_unknown_corners_stop():
    assert modelbench.pre_lead_ns("ff_hot") < modelbench.pre_lead_ns("tt") < modelbench.pre_lead_ns("ss_cold")
    with pytest.raises(modelbench.BenchError):
        modelbench.pre_lead_ns("ff_cold")


def test_record_reads_deck_and_command_sample_logs(tmp_path):
    for index, (name, value) in enumerate((("run.log", "1.5"), ("command.log", "-2.5")), start=1):
        folder = tmp_path / "spec/offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / name).write_text(f"offset_mv = {value}\n")
    assert sorted(record.samples(tmp_path, "offset_mv").tolist()) == [-2.5, 1.5]
    (tmp_path / "spec/offset/tt_sample_3").mkdir()
    (tmp_path / "spec/offset/tt_sample_3/command.log").write_text("pre_lead_ns = 0.86\n")
    with pytest.raises(record.RecordError):
        record.samples(tmp_path, "offset_mv")
