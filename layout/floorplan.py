"""Column floorplan shared by the drawing scripts, in um (database unit 1 nm)."""

import pathlib

# gds layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# column outline; 16 columns abut side by side at this pitch
WIDTH = 4.8

# vertical metal2 tracks over the array (centre x, width), where they meet the periphery
# The edge lines are drawn half in each column and are shared on abutment, so every bitline
# faces only vss or its own column's other line. The periphery takes BL, RBL and the middle line
# onto its own tracks just below the boundary.
M2_VSS_LEFT = (0.0, 0.4)
M2_BL = (2.4, 0.3)
M2_VSS_MID = (3.15, 0.3)
M2_RBL = (3.66, 0.3)
M2_VSS_RIGHT = (WIDTH, 0.4)

# vertical metal4 supply straps (centre x, width), full height of the column
M4_VDD = ((1.2, 0.6),)
M4_VSS = (3.6, 0.6)

# horizontal metal3 control lines run the full width, so they connect on abutment
M3_WIDTH = 0.2

# outline (prBoundary)
BOUNDARY = (189, 0)

# the periphery sits below the array; the boundary carries a vss metal1 rail drawn half on
# each side
BOUNDARY_RAIL = 0.6


def box(cell, layer, x1, y1, x2, y2):
    """Draw a rectangle given in um on a (layer, datatype) pair."""
    dbu = cell.layout().dbu
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(_db().Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def label(cell, layer, x1, y1, x2, y2, name):
    """Label a port on metal: a pin box on datatype 2 and the text on datatype 25."""
    db = _db()
    dbu = cell.layout().dbu
    box(cell, PIN[layer], x1, y1, x2, y2)
    text = db.Text(name, db.Trans(db.Point(round((x1 + x2) / 2 / dbu), round((y1 + y2) / 2 / dbu))))
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(text)


def write_block(draw, path):
    """Draw a block into a new layout, write it to path and print its size."""
    layout = _db().Layout()
    layout.dbu = 0.001
    top = draw(layout)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


def _db():
    import klayout.db
    return klayout.db
