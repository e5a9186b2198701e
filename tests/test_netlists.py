import importlib.util
import pathlib

import pytest

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CELLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("generator, outputs", [
    ("generate", {"array.sp": "array", "retbit.sp": "top"}),
    ("generate_decoder", {"decoder.sp": "decoder", "predecode.sp": "predecode",
                          "row_driver.sp": "row_driver", "row_replicas.sp": "row_replicas"}),
])
def test_committed_netlists_match_the_generator(generator, outputs):
    module = load(generator)
    for name, function in outputs.items():
        assert getattr(module, function)() == (CELLS / name).read_text(), name


def test_array_has_every_column_once():
    text = (CELLS / "array.sp").read_text()
    for bit in range(16):
        assert text.count(f"xcol{bit} ") == 1
        assert f" d{bit} q{bit} vdd vss column" in text


def test_no_multiplier_on_project_subcircuits():
    for path in CELLS.glob("*.sp"):
        for line in path.read_text().splitlines():
            if line.lower().startswith("x") and "sg13" not in line:
                assert " m=" not in line.lower(), f"{path.name}: {line}"
