"""Drawn column: the bitcell array above its periphery, with every port labelled."""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bitarray  # noqa: E402
import floorplan  # noqa: E402
import periphery  # noqa: E402

PORTS = ([f"w{row}" for row in range(16)] + [f"f{row}" for row in range(16)]
         + ["rwl", "pre_b", "wden", "sae", "d", "q", "vdd", "vss"])


def draw(layout):
    top = layout.create_cell("column")
    array_cell, array_ports = bitarray.draw(layout)
    periphery_cell, periphery_ports = periphery.draw(layout)

    # both halves meet at y = 0 on the shared vss rail
    top.insert(db.CellInstArray(array_cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(periphery_cell.cell_index(), db.Trans()))

    ports = {**periphery_ports, **array_ports}
    for name in PORTS:
        layer, x1, y1, x2, y2 = ports[name]
        floorplan.label(top, layer, x1, y1, x2, y2, name)

    # outline at the pitch; copies are placed by translation only, each one pitch right of the last
    box = top.dbbox()
    if box.left < -1e-6 or box.right > floorplan.WIDTH + 1e-6:
        raise ValueError(f"column drawn from x = {box.left:.3f} to {box.right:.3f} um, outside its pitch")
    floorplan.box(top, floorplan.BOUNDARY, 0, box.bottom, floorplan.WIDTH, box.top)
    return top


if __name__ == "__main__":
    floorplan.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds")
