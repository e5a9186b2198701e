#!/usr/bin/env python3
"""Write the row-line loads of the array's 16 columns from the extracted column, for benches/decoder.sp."""

import argparse
import collections
import pathlib
import sys

ROWS = 16
COLUMNS = 16
LINES = [f"w{row}" for row in range(ROWS)] + [f"f{row}" for row in range(ROWS)] + ["rwl"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def number(text):
    text = text.lower()
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def parameters(fields):
    return {key: value for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def read_column(path):
    """Gates and capacitances that each row line of one column carries."""
    gates = collections.defaultdict(float)
    ground = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    inside = False
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = fields[1] == "column"
            missing = set(LINES) - set(fields[2:])
            if inside and missing:
                raise ExtractionError(f"{path}: the column has no port {', '.join(sorted(missing))}")
            continue
        if head == ".ends" or not inside:
            continue
        try:
            if head.startswith("x"):
                drain, gate, source, body, model = fields[1:6]
                if gate in LINES:
                    values = parameters(fields[6:])
                    gates[(gate, model, values["l"])] += number(values["w"])
            elif head.startswith("c"):
                first, second, value = fields[1], fields[2], number(fields[3])
                if first in LINES and second in LINES:
                    coupling[tuple(sorted((first, second)))] += value
                elif first in LINES or second in LINES:
                    ground[first if first in LINES else second] += value
            else:
                raise ExtractionError(f"{path}:{line_number}: cannot read '{line.strip()}'")
        except (ValueError, KeyError, IndexError) as error:
            raise ExtractionError(f"{path}:{line_number}: cannot read '{line.strip()}' ({error})") from error
    missing = [line for line in LINES if not any(key[0] == line for key in gates)]
    if missing:
        raise ExtractionError(f"{path}: no gate on {', '.join(missing)}, so this is not the drawn column")
    return gates, ground, coupling


def deck(source, gates, ground, coupling):
    lines = [f"* written by benches/row_loads.py from {source}; rerun it, do not edit",
             f".subckt row_loads {' '.join(LINES)} vdd vss", "",
             f"* gates of {COLUMNS} columns, one device for each size, diffusions on their own supply"]
    for index, ((line, model, length), width) in enumerate(sorted(gates.items(), key=lambda item: (LINES.index(item[0][0]), item[0][1:]))):
        supply = "vdd" if "pmos" in model else "vss"
        lines.append(f"xg{index} {supply} {line} {supply} {supply} {model} w={width * COLUMNS * 1e6:.3f}u l={length}")
    lines += ["", f"* wire of {COLUMNS} columns to every other net, taken as ground"]
    for index, line in enumerate(LINES):
        lines.append(f"cg{index} {line} vss {ground[line] * COLUMNS * 1e15:.3f}f")
    lines += ["", f"* wire of {COLUMNS} columns between row lines"]
    for index, ((first, second), value) in enumerate(sorted(coupling.items(), key=lambda item: sorted(LINES.index(line) for line in item[0]))):
        lines.append(f"cc{index} {first} {second} {value * COLUMNS * 1e15:.3f}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()
    try:
        gates, ground, coupling = read_column(args.extracted)
    except (OSError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(deck(args.extracted, gates, ground, coupling))
    return 0


if __name__ == "__main__":
    sys.exit(main())
