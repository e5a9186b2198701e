"""Sixteen drawn columns placed side by side at the column pitch."""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import column  # noqa: E402
import floorplan  # noqa: E402

BITS = 16
SHARED = [f"w{row}" for row in range(16)] + [f"f{row}" for row in range(16)] + ["rwl", "pre_b", "wden", "sae"]
SUPPLIES = ["vdd", "vss"]
PER_BIT = ["d", "q"]


def column_labels(layout, cell):
    """Pin boxes of the column by name, in um."""
    labels = {}
    for layer, text_layer in floorplan.TEXT.items():
        texts = cell.shapes(layout.layer(*text_layer))
        pins = list(cell.shapes(layout.layer(*floorplan.PIN[layer])).each())
        for shape in texts.each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            pin = next(pin.dbox for pin in pins if pin.box.contains(point))
            labels[shape.text.string] = (layer, pin)
    return labels


def draw(layout):
    cell = column.draw(layout)
    top = layout.create_cell("array")
    pitch = round(floorplan.WIDTH / layout.dbu)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(), db.Vector(pitch, 0), db.Vector(), BITS, 1))

    labels = column_labels(layout, cell)
    for name in SHARED + SUPPLIES:
        layer, pin = labels[name]
        floorplan.label(top, layer, pin.left, pin.bottom, pin.right, pin.top, name)
    for bit in range(BITS):
        for name in PER_BIT:
            layer, pin = labels[name]
            dx = bit * floorplan.WIDTH
            floorplan.label(top, layer, pin.left + dx, pin.bottom, pin.right + dx, pin.top, f"{name}{bit}")

    box = cell.dbbox()
    floorplan.box(top, floorplan.BOUNDARY, 0, box.bottom, BITS * floorplan.WIDTH, box.top)
    return top


if __name__ == "__main__":
    floorplan.write_block(draw, sys.argv[1] if len(sys.argv) > 1 else "build/layout/array.gds")
