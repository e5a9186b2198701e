"""Static noise margin from the butterfly curves of benches/snm.sp and benches/hold_snm.sp."""

import sys

from retbit.butterfly import CurveError, check_span, read_curve, static_noise_margin
from retbit.post import run_folder, supply


def report(vdd, figure):
    folder = run_folder()
    try:
        q_left, qb_left = read_curve(folder / "snm_left.txt")
        qb_right, q_right = read_curve(folder / "snm_right.txt")
        check_span(q_left, 0.0, vdd)
        check_span(qb_right, 0.0, vdd)
        snm = static_noise_margin(q_left, qb_left, qb_right, q_right)
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {snm * 1e3:.2f}")
    return 0


def main():
    return report(supply(), "snm_mv")


if __name__ == "__main__":
    sys.exit(main())
