"""Hold SNM in standby, from the butterfly curves of benches/hold_snm.sp."""

import os
import sys

from retbit.post.snm import report


def main():
    value = os.environ.get("SIGNOFF_VSTANDBY")
    if not value:
        raise SystemExit("error: SIGNOFF_VSTANDBY is not set")
    return report(float(value), "hold_snm_mv")


if __name__ == "__main__":
    sys.exit(main())
