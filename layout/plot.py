"""Render a GDS to a small PNG in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LONG_SIDE = 800

METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
UPPER_METALS = {floorplan.METAL3, floorplan.METAL4, METAL5, TOPMETAL1, TOPMETAL2}

# palette when the kit's layer properties cannot be loaded
PALETTE = {
    floorplan.NWELL: 0x268C6B,
    floorplan.ACTIV: 0x00FF00,
    floorplan.PSD: 0xCCB899,
    floorplan.NSD: 0x00CC66,
    floorplan.GATPOLY: 0xBF4026,
    floorplan.CONT: 0x00FFFF,
    floorplan.METAL1: 0x39BFFF,
    floorplan.VIA1: 0xCCCCFF,
    floorplan.METAL2: 0xCCCCD9,
    floorplan.VIA2: 0xFF3736,
    floorplan.METAL3: 0xD80000,
    floorplan.VIA3: 0x9BA940,
    floorplan.METAL4: 0x93E837,
    METAL5: 0xDCD146,
    TOPMETAL1: 0xFFE6BF,
    TOPMETAL2: 0xFF8000,
}
OTHER = 0x808080

# stipples of klayout's standard set
SOLID = 0
HOLLOW = 1
HATCHED = 9
OUTLINED = {floorplan.NWELL, floorplan.PSD, floorplan.NSD}


def kit_colours(view):
    if not LAYER_PROPERTIES.is_file():
        return False
    try:
        view.load_layer_props(str(LAYER_PROPERTIES), True)
    except RuntimeError:
        return False
    return not view.begin_layers().at_end()


def plain_colours(view, layout):
    view.clear_layers()
    present = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for layer in list(PALETTE) + sorted(present - set(PALETTE)):
        if layer not in present:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer[0]}/{layer[1]}@1"
        node.fill_color = node.frame_color = PALETTE.get(layer, OTHER)
        node.dither_pattern = HOLLOW if layer in OUTLINED else HATCHED if layer in UPPER_METALS else SOLID
        view.insert_layer(view.end_layers(), node)


def add_right(layout, top, path):
    """Read a second layout and place its top cell with its left edge on top's right edge."""
    if not path.is_file() or path.stat().st_size == 0:
        print(f"error: {path}: no such file or empty", file=sys.stderr)
        return False
    other = db.Layout()
    other.read(str(path))
    cell = layout.create_cell(other.top_cell().name + "_right")
    cell.copy_tree(other.top_cell())
    dx = top.dbbox().right - cell.dbbox().left
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, 0)))
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--right", help="a second GDS abutted at the first one's right edge")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="draw only this box, in um")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"error: {gds}: no such file or empty", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        print(f"error: {gds}: cannot read: {error}", file=sys.stderr)
        return 2
    layout = view.cellview(0).layout()
    if layout.top_cells() == [] or view.cellview(0).cell.bbox().empty():
        print(f"error: {gds}: no shapes to draw", file=sys.stderr)
        return 2
    if args.right:
        if not add_right(layout, view.cellview(0).cell, Path(args.right)):
            return 2
    view.max_hier()

    if not kit_colours(view):
        print(f"note: {LAYER_PROPERTIES} not loaded, plain palette used", file=sys.stderr)
        plain_colours(view, layout)

    # klayout mixes a transparent layer's colour with those below instead of covering them
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in UPPER_METALS:
            node.transparent = True
        iterator.next()

    box = view.cellview(0).cell.dbbox()
    if args.window:
        box = box & db.DBox(*args.window)
        if box.empty():
            print("error: the window holds no part of the layout", file=sys.stderr)
            return 2
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = max(round(box.width() * scale), 1), max(round(box.height() * scale), 1)
    view.zoom_box(box)
    view.save_image_with_options(args.png, width, height, 1, 1, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
