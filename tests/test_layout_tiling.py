import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import floorplan  # noqa: E402

OUTLINE = floorplan.BOUNDARY


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("tiling") / "array.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/array.py"), str(path)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def outline(layout, cell):
    shapes = list(cell.shapes(layout.layer(*OUTLINE)).each())
    assert len(shapes) == 1
    return shapes[0].dbox


def test_column_lies_inside_its_outline(array_gds):
    column = array_gds.cell("column")
    box = outline(array_gds, column)
    assert box.left == 0 and box.width() == pytest.approx(floorplan.WIDTH)
    for index in array_gds.layer_indexes():
        drawn = column.dbbox_per_layer(index)
        if not drawn.empty():
            assert box.contains(drawn.p1) and box.contains(drawn.p2), array_gds.get_info(index)


def test_array_places_columns_by_translation(array_gds):
    top = array_gds.cell("array")
    instances = list(top.each_inst())
    assert len(instances) == 1
    places = sorted((trans.disp.x, trans.disp.y, trans.rot, trans.is_mirror())
                    for trans in instances[0].cell_inst.each_trans())
    pitch = round(floorplan.WIDTH / array_gds.dbu)
    assert places == [(bit * pitch, 0, 0, False) for bit in range(16)]
    assert outline(array_gds, top).width() == pytest.approx(16 * floorplan.WIDTH)


def test_row_lines_keep_their_labels_at_the_left_edge(array_gds):
    column = array_gds.cell("column")
    texts = {shape.text.string: shape.text.trans.disp.x * array_gds.dbu
             for shape in column.shapes(array_gds.layer(*floorplan.TEXT[floorplan.METAL3])).each()}
    names = [f"w{row}" for row in range(16)] + [f"f{row}" for row in range(16)] + ["rwl"]
    for name in names:
        assert texts[name] < 0.3, name
