"""Datasheet plots from the run folders that `make plots` leaves under build/plots."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from retbit.butterfly import read_curve, static_noise_margin  # noqa: E402

READ_NAMES = ["clk", "w0", "w15", "rwl", "sae", "bl", "rbl", "replica", "q0"]


def run_folder(root, bench, corner):
    return pathlib.Path(root) / f"{bench}_{corner}" / "spec" / bench / corner


def butterfly(root, out):
    fig, ax = plt.subplots(figsize=(4.2, 4.2))
    for corner, style in (("tt", "-"), ("fs_hot", "--")):
        folder = run_folder(root, "snm", corner)
        q_left, qb_left = read_curve(folder / "snm_left.txt")
        qb_right, q_right = read_curve(folder / "snm_right.txt")
        snm = static_noise_margin(q_left, qb_left, qb_right, q_right)
        ax.plot(q_left, qb_left, "C0" + style, label=f"{corner}, SNM {snm * 1e3:.0f} mV")
        ax.plot(q_right, qb_right, "C1" + style)
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("Read butterfly, F = W = BL = VDD", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    ax.text(0.02, 0.02, "schematic; run: signoff sim ... snm --corner tt, fs_hot",
            transform=ax.transAxes, fontsize=6)
    fig.tight_layout()
    fig.savefig(out / "butterfly.png", dpi=90)


def finish_waves(fig, axes, title, note, note_axis, path):
    axes[1].set_xlabel("time (ns)")
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[note_axis].text(0.01, 0.04, note, transform=axes[note_axis].transAxes, fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def read_cycle(root, out):
    table = np.loadtxt(run_folder(root, "read_waves", "tt") / "waves.txt")
    time = table[:, 0] * 1e9
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(READ_NAMES)}
    window = (time > 34.8) & (time < 37.5)
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for name in ("clk", "w15", "rwl", "sae", "q0"):
        axes[0].plot(time[window], waves[name][window], label=name.upper() if name != "w15" else "W15")
    for name in ("bl", "rbl", "replica"):
        axes[1].plot(time[window], waves[name][window], label=name.upper())
    axes[0].legend(fontsize=7, ncol=5)
    axes[1].legend(fontsize=7)
    finish_waves(fig, axes, "Read of an all-0 word at row 15 after a read of all 1s, tt",
                 "extracted column, schematic decoder and control; run: signoff sim ... read_waves --corner tt",
                 1, out / "read_cycle.png")


MODEL_NAMES = ["clk", "sae", "w15", "bl0", "rbl0", "bl1", "rbl1", "q0", "q1"]


def model_parameters(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


def model_lines(time, edge, start, parameters, current_ua):
    """A line of the model: still until W rises, falling at I / C_BL until W and RWL fall."""
    open_ns = parameters["t_trip_ns"] + parameters["t_wl_off_ns"]
    slope = current_ua / parameters["c_bl_ff"]
    moving = np.clip(time - (edge + parameters["t_decode_ns"]), 0, open_ns)
    return start - slope * moving


def model_against_transistors(root, out):
    folder = run_folder(root, "model", "tt")
    table = np.loadtxt(folder / "lines.txt")
    parameters = model_parameters(folder / "model.params")
    time = table[:, 0] * 1e9
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(MODEL_NAMES)}
    edge = 15.0
    vdd = parameters["vdd_v"]
    access = sum(parameters[name] for name in
                 ("t_decode_ns", "t_trip_ns", "t_wl_off_ns", "t_sae_ns", "t_resolve_ns", "t_q_ns"))
    window = (time > edge - 0.2) & (time < edge + 2.6)
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for name, current, color in (("bl1", parameters["i_cell_ua"], "C0"), ("rbl1", parameters["i_ref_ua"], "C1")):
        axes[0].plot(time[window], waves[name][window], color, label=f"{name.upper()[:-1]}, transistors")
        axes[0].plot(time[window], model_lines(time[window], edge, vdd, parameters, current), color + "--",
                     label=f"{name.upper()[:-1]}, model")
    for name, color, rising in (("q0", "C2", True), ("q1", "C3", False)):
        axes[1].plot(time[window], waves[name][window], color, label=f"{name.upper()}, transistors")
        step = np.where(time[window] < edge + access, 0.0 if rising else vdd, vdd if rising else 0.0)
        axes[1].plot(time[window], step, color + "--", label=f"{name.upper()}, model")
    axes[1].plot(time[window], waves["clk"][window], "0.6", lw=0.8, label="CLK")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].legend(fontsize=7, ncol=3, loc="center left")
    finish_waves(fig, axes, "Read of row 15, column 1 reads 0, tt: model against transistors",
                 "extracted column, schematic decoder and control; run: signoff sim ... model --corner tt",
                 0, out / "model.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    butterfly(args.runs, out)
    read_cycle(args.runs, out)
    model_against_transistors(args.runs, out)


if __name__ == "__main__":
    main()
