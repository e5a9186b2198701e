"""Long read record on the real-number model: the model's parameters at one corner, with offset
and read currents drawn from mismatch runs of the amplifier and the cells, over many reads."""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

from retbit.modelbench import BenchError, printed_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent


class RecordError(RuntimeError):
    pass


def samples(folder, name):
    # a deck bench leaves run.log in each sample's folder, a command bench command.log
    logs = sorted(folder.glob("spec/*/*_sample_*/run.log")) + sorted(folder.glob("spec/*/*_sample_*/command.log"))
    values = [printed_figures(log.read_text(), log).get(name) for log in logs]
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise RecordError(f"{folder}: {name} is missing from some of {len(logs)} sample logs")
    return np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="build/model_record/CORNER, with model, current and offset runs")
    parser.add_argument("--draws", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    params = sorted(args.folder.glob("model/spec/model/*/model.params"))
    if len(params) != 1:
        raise RecordError(f"{args.folder}: expected one model.params, found {len(params)}")
    cell = samples(args.folder / "current", "i_cell_ua")
    reference = samples(args.folder / "current", "i_ref_ua")
    offset = samples(args.folder / "offset", "offset_mv")
    sigma_offset = offset.std(ddof=1)
    sigma_cell = cell.std(ddof=1) / cell.mean() * 100
    sigma_ref = reference.std(ddof=1) / reference.mean() * 100

    binary = args.folder / "record.vvp"
    sources = [str(ROOT / "benches/model/record_tb.sv"), str(ROOT / "model/retbit_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params[0]}", f"+draws={args.draws}",
                             f"+seed={args.seed}", f"+sigma_offset_mv={sigma_offset:.4f}",
                             f"+sigma_cell_pct={sigma_cell:.4f}", f"+sigma_ref_pct={sigma_ref:.4f}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"the record run failed:\n{result.stdout}{result.stderr}")
    counts = {name: int(value) for name, value in printed_figures(result.stdout, "the record run").items()}
    for name in ("reads", "read0_failures", "read1_failures"):
        if name not in counts:
            raise RecordError(f"the record run printed no {name}")

    lines = [f"samples = {len(cell)} current, {len(offset)} offset",
             f"sigma_offset_mv = {sigma_offset:.2f}",
             f"sigma_cell_pct = {sigma_cell:.2f}",
             f"sigma_ref_pct = {sigma_ref:.2f}",
             f"reads = {counts['reads']}",
             f"read0_failures = {counts['read0_failures']}",
             f"read1_failures = {counts['read1_failures']}"]
    (args.folder / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
