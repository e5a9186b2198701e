"""Bit errors and the least sense margin of the checkerboard bench."""

import sys

from retbit import readback, stimulus
from retbit.post import run_folder, supply


def main(sequence=stimulus.checkerboard, offset=0.0, memory=None):
    folder = run_folder()
    vdd = supply()
    cycles = sequence()
    try:
        time, waves = readback.read_q(folder / "q.txt")
        sae_time, bl, rbl = readback.read_sae(folder / "sae.txt")
        errors = readback.bit_errors(time, waves, cycles, vdd, offset, memory)
        margins = readback.sense_margins(sae_time, bl, rbl, cycles, offset, memory)
    except readback.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"diff_min_mv = {margins.min() * 1e3:.1f}")
    print(f"bl_min_v = {bl.min():.3f}")
    print(f"rbl_min_v = {rbl.min():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
