#!/usr/bin/env python3
"""Write benches/offcurrent.sp, the off-current sweep over channel length."""

from pathlib import Path

LENGTHS_NM = [130, 150, 180, 200, 250, 300, 400, 600, 1000]
WIDTHS = [("", "1u", "1 um wide, per um"), ("_narrow", "0.15u", "minimum width, per device")]


def deck():
    lines = ["off-current of one device against channel length",
             "* written by benches/offcurrent.py", "vdd vdd 0 {vdd}", ""]
    for suffix, width, label in WIDTHS:
        lines.append(f"* nmos off, drain at vdd, {label}")
        for length in LENGTHS_NM:
            name = f"n{length}{suffix}"
            lines.append(f"vn{length}{suffix} vdd d{name} 0")
            lines.append(f"x{name} d{name} 0 0 0 sg13_lv_nmos w={width} l={length}n")
        lines.append("")
        lines.append(f"* pmos off, drain at vss, {label}")
        for length in LENGTHS_NM:
            name = f"p{length}{suffix}"
            lines.append(f"vp{length}{suffix} s{name} 0 0")
            lines.append(f"x{name} s{name} vdd vdd vdd sg13_lv_pmos w={width} l={length}n")
        lines.append("")

    sources = [f"i(v{kind}{length}{suffix})" for suffix, _, _ in WIDTHS
               for kind in "np" for length in LENGTHS_NM]
    lines.append(".save " + " ".join(sources))
    lines += ["", ".control", "set num_threads=1", "tran 10p 1n 0 100p",
              "let last = length(time) - 1"]
    for suffix, _, _ in WIDTHS:
        for kind in "np":
            for length in LENGTHS_NM:
                name = f"{kind}{length}{suffix}"
                lines.append(f"let {name} = i(v{name})[last]*1e9")
                lines.append(f'echo "ioff_na_{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck())
