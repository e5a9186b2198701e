"""Post-processing scripts run by signoff after a bench."""

import os
from pathlib import Path


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("error: SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SystemExit("error: SIGNOFF_VDD is not set")
    return float(value)
