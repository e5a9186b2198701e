import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay
import pytest

ROOT = Path(__file__).resolve().parents[1]
WHITE = 0xFFFFFFFF
PLOT = ROOT / "layout/plot.py"


def plot(gds, png, environment=None):
    return subprocess.run([sys.executable, str(PLOT), str(gds), str(png)], capture_output=True, text=True,
                          env=environment)


def drawn_share(png):
    image = lay.PixelBuffer.read_png(str(png))
    points = [(x, y) for x in range(0, image.width(), 7) for y in range(0, image.height(), 7)]
    return sum(image.pixel(x, y) != WHITE for x, y in points) / len(points)


@pytest.mark.parametrize("case", ["clean", "m3_plate", "tm2_wide"])
def test_kit_colours(cases, tmp_path, case):
    png = tmp_path / f"{case}.png"
    result = plot(cases / f"{case}.gds", png)
    assert result.returncode == 0, result.stderr
    assert "plain palette" not in result.stderr
    image = lay.PixelBuffer.read_png(str(png))
    assert max(image.width(), image.height()) == 800
    assert png.stat().st_size < 200_000
    assert drawn_share(png) > 0.01


def test_plain_palette_without_kit(cases, tmp_path):
    png = tmp_path / "clean.png"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = plot(cases / "clean.gds", png, environment)
    assert result.returncode == 0, result.stderr
    assert "plain palette" in result.stderr
    assert png.stat().st_size < 200_000
    assert drawn_share(png) > 0.01


@pytest.mark.parametrize("name", ["missing.gds", "empty.gds", "garbled.gds", "truncated.gds"])
def test_unreadable_layout_fails(cases, tmp_path, name):
    png = tmp_path / "out.png"
    result = plot(cases / name, png)
    assert result.returncode == 2
    assert not png.exists()
