"""Write margin from the ramped writes of benches/wm.sp."""

import sys

from retbit.flip import WaveformError, flip_level, read_waveforms, write_margin
from retbit.post import run_folder, supply


def main():
    folder = run_folder()
    vdd = supply()
    try:
        time, w, q0, qb0, q1, qb1 = read_waveforms(folder / "wm.txt", 5)
        # the ramp must reach the supply to within the drop across the source resistor
        top = 0.99 * vdd
        wm0 = write_margin(vdd, flip_level(time, w, q0, qb0, expect_qb_high=True, top=top))
        wm1 = write_margin(vdd, flip_level(time, w, q1, qb1, expect_qb_high=False, top=top))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wm0_mv = {wm0 * 1e3:.2f}")
    print(f"wm1_mv = {wm1 * 1e3:.2f}")
    print(f"wm_mv = {min(wm0, wm1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
