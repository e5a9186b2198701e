"""Write the small layouts for the layout rule and plot tests: python3 build.py FOLDER"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "layout"))
from floorplan import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, box  # noqa: E402

TOPMETAL2 = (134, 0)


def base(layout, top, contact=True):
    # n+ areas 2 um and, at their far corner, 19.9 um from the tie
    box(top, ACTIV, 0, 0, 2, 0.6)
    box(top, ACTIV, 22.5, 0, 24.5, 0.6)

    # substrate tie in its own cell
    tie = layout.create_cell("tie")
    box(tie, ACTIV, 4, 0, 4.6, 0.6)
    box(tie, PSD, 3.7, -0.3, 4.9, 0.9)
    box(tie, METAL1, 4.12, 0.12, 4.48, 0.48)
    if contact:
        box(tie, CONT, 4.22, 0.22, 4.38, 0.38)
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans()))

    # nwell with a p+ area and a contacted n+ tap, which is 22.4 um from the substrate tie but
    # not judged by LU.b
    box(top, NWELL, 0, 3, 30, 5)
    box(top, ACTIV, 24, 3.5, 26, 4.1)
    box(top, PSD, 23.7, 3.2, 26.3, 4.4)
    box(top, ACTIV, 27, 3.5, 28, 4.1)
    box(top, CONT, 27.42, 3.72, 27.58, 3.88)
    box(top, METAL1, 27.32, 3.62, 27.68, 3.98)

    # metal1 at the limits: a wide line at 0.22 um, lines of exactly 0.3 um at 0.18 um, a
    # wide line at 0.2 um over exactly 1 um
    box(top, METAL1, 0, 8, 3, 8.5)
    box(top, METAL1, 0, 8.72, 3, 8.92)
    box(top, METAL1, 5, 8, 8, 8.3)
    box(top, METAL1, 5, 8.48, 8, 8.78)
    box(top, METAL1, 10, 8, 11, 8.5)
    box(top, METAL1, 10, 8.7, 11, 8.9)

    # metal2 wide line at 0.24 um, metal3 plate at 0.6 um over 11 um
    box(top, METAL2, 0, 10, 3, 10.5)
    box(top, METAL2, 0, 10.74, 3, 10.94)
    box(top, METAL3, 0, 12, 10.5, 23)
    box(top, METAL3, 11.1, 12, 11.4, 23)


def clean(layout, top):
    base(layout, top)


def lu_far(layout, top):
    base(layout, top)
    box(top, ACTIV, 29.6, 0, 31.6, 0.6)


def lu_partial(layout, top):
    # one n+ strip whose near end is in reach of the tie and whose far end is not
    base(layout, top)
    box(top, ACTIV, 10, 1.5, 35, 2.1)


def lu_uncontacted(layout, top):
    base(layout, top, contact=False)


def m1_wide(layout, top):
    base(layout, top)
    box(top, METAL1, 14, 8, 17, 8.5)
    box(top, METAL1, 14.5, 8.7, 16.5, 8.9)


def m1_both_wide(layout, top):
    base(layout, top)
    box(top, METAL1, 14, 8, 17, 8.5)
    box(top, METAL1, 14, 8.7, 17, 9.2)


def m2_wide(layout, top):
    base(layout, top)
    box(top, METAL2, 14, 10, 17, 10.5)
    box(top, METAL2, 14.5, 10.72, 16.5, 10.92)


def m3_plate(layout, top):
    base(layout, top)
    box(top, METAL3, 14, 12, 24.5, 24)
    box(top, METAL3, 24.9, 12.5, 25.2, 23.5)


def m4_plates(layout, top):
    base(layout, top)
    box(top, METAL4, 0, 30, 10.5, 41)
    box(top, METAL4, 10.9, 30, 21.4, 41)


def tm2_wide(layout, top):
    base(layout, top)
    box(top, TOPMETAL2, 0, 30, 6, 90)
    box(top, TOPMETAL2, 9, 30, 11, 90)


def no_active(layout, top):
    box(top, METAL1, 0, 0, 3, 0.5)
    box(top, GATPOLY, 0, 2, 3, 2.13)


def no_metal(layout, top):
    box(top, ACTIV, 0, 0, 2, 0.6)


CASES = [clean, lu_far, lu_partial, lu_uncontacted, m1_wide, m1_both_wide, m2_wide, m3_plate, m4_plates,
         tm2_wide, no_active, no_metal]


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        base_name = case.__name__
        case(layout, layout.create_cell(base_name))
        layout.write(str(folder / f"{base_name}.gds"))

    # unreadable files
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    whole = (folder / "clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    write(sys.argv[1])
