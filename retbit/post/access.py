"""Access time, sense margins and quiet-cycle Q moves of the access bench."""

import sys

from retbit import readback, stimulus
from retbit.post import run_folder, supply


def main():
    folder = run_folder()
    vdd = supply()
    cycles = stimulus.access()
    try:
        time, waves = readback.read_q(folder / "q.txt")
        sae_time, bl, rbl = readback.read_sae(folder / "sae.txt")
        margins = readback.sense_margins(sae_time, bl, rbl, cycles)
        sae_at, w_fell, pre_rose = readback.read_wfall(folder / "wfall.txt")
        if len(sae_at) != len(sae_time):
            raise readback.WaveError(f"{len(w_fell)} W falls for {len(sae_time)} SAE pulses")
        access = max(readback.access_time(time, waves, index, vdd)
                     for index in (stimulus.ACCESS_ZERO_CYCLE, stimulus.ACCESS_ONE_CYCLE))
        first, last = stimulus.ACCESS_QUIET_CYCLES
        moved = readback.moved_bits(time, waves, first, last, vdd)
        errors = readback.bit_errors(time, waves, cycles, vdd)
        f_high, f_low = readback.read_rails(folder / "f.txt")
    except readback.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_access_ns = {access * 1e9:.3f}")
    print(f"diff_min_mv = {margins.min() * 1e3:.1f}")
    print(f"sae_after_w_ps = {(sae_at - w_fell).min() * 1e12:.1f}")
    print(f"sae_after_pre_ps = {(sae_at - pre_rose).min() * 1e12:.1f}")
    print(f"bl_min_v = {bl.min():.3f}")
    print(f"rbl_min_v = {rbl.min():.3f}")
    print(f"q_moved = {moved}")
    print(f"bit_errors = {errors}")
    print(f"f_high_v = {f_high.max():.3f}")
    print(f"f_low_v = {f_low.min():.3f}")
    print(f"f_excursion_mv = {readback.rail_excursion(f_high, f_low, vdd) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
