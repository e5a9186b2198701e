import subprocess
import sys
from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parent / "cases/layout_rules/build.py"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The small test layouts, written once for every test that reads them."""
    folder = tmp_path_factory.mktemp("layout_cases")
    subprocess.run([sys.executable, str(BUILD), str(folder)], check=True)
    return folder
