import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = re.compile(r"\bsignoff (sim|run)\b")


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", "-C", str(tree), target], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if not line.startswith("make")]


def targets(tree):
    text = (tree / "Makefile").read_text().replace("\\\n", " ")
    phony = re.search(r"^\.PHONY:(.*)$", text, flags=re.MULTILINE)
    assert phony, "the Makefile lists no phony targets"
    return phony.group(1).split()


def order_problem(lines, steps):
    """None when every line of each step comes before the first bench, else what is wrong."""
    first = next((index for index, line in enumerate(lines) if BENCH.search(line)), None)
    if first is None:
        return "runs no bench"
    for name, recipe in steps.items():
        for step in recipe:
            if step not in lines:
                return f"never runs '{step}' of {name}"
            if lines.index(step) > first:
                return f"runs '{step}' of {name} after the bench"
    return None


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True)
    assert listed.returncode == 0, f"git ls-files failed: {listed.stderr}"
    tree = tmp_path_factory.mktemp("fresh")
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def test_every_simulating_target_builds_the_layout_and_stimuli_first(fresh_tree):
    steps = {name: dry_run(fresh_tree, name) for name in ("layout", "stimuli", "netlists")}
    assert any("build/layout/" in line for line in steps["layout"])
    assert any("build/stimuli" in line for line in steps["stimuli"])
    simulating = []
    for target in targets(fresh_tree):
        lines = dry_run(fresh_tree, target)
        if any(BENCH.search(line) for line in lines):
            simulating.append(target)
            assert order_problem(lines, steps) is None, f"make {target}: {order_problem(lines, steps)}"
    assert {"checkerboard", "sense-corners", "signoff"} <= set(simulating)


def test_order_check_sees_a_missing_or_late_layout():
    steps = {"layout": ["python3 layout/column.py build/layout/column.gds"]}
    bench = "signoff sim signoff/retbit.toml checkerboard --corner tt"
    assert order_problem(steps["layout"] + [bench], steps) is None
    assert "never runs" in order_problem([bench], steps)
    assert "after the bench" in order_problem([bench] + steps["layout"], steps)
    assert order_problem(steps["layout"], steps) == "runs no bench"
