#!/usr/bin/env python3
"""Bitcell array of one column: 16 cells on BL, their dummy slices on RBL and the reference row."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402
from floorplan import box  # noqa: E402

ROWS = 16
PITCH = 2.17

# reference cell as in its netlist, the devices in series between a1 and m3 as (W, L) in um and
# the width of its m3 and a3, which keep the cell's length
SERIES = [(0.15, 0.25)]
PULLDOWN_WIDTH = 0.27

# The reference row starts 0.19 um up, which keeps its FEOL and wiring clear of the periphery's
# half of the 0.6 um boundary rail. The first VDD rail sits high enough for the NWell under it
# to keep 0.31 um from the reference pull-down (NW.d), and its NWell tie clears the reference's
# gate pads however long the series stack grows.
REF_BASE = 0.19

# cell frame (VSS rail centre at y = 0, VDD rail centre at y = PITCH, BL end on the left)
N_BOTTOM = 0.27
N_TOP = 0.97
P_BOTTOM = 1.60
P_TOP = 1.90
N_CONTACT = 0.42
P_CONTACT = 1.75
ENDCAP = 0.18

# The P+ diffusions keep 0.31 um from the column edges, so one column passes NW.c alone, and the
# bitline stub keeps 0.24 um from the shared edge VSS line (Mn.e).
X_BL = 0.54
X_A1 = 0.95
X_QB = 1.36
X_M3 = 1.79
X_A3 = 2.19
X_VSS = 2.475
X_M4 = 2.76
X_Q = 3.15
X_VDD = 2.32

Y_W = 0.85
Y_F = 1.33

# row lines on metal3, W and F apart with a vss shield between them
# W is taken down from its gate pad and F up from its own, so an edge on W reaches F only through
# the shield, and neither line lies close enough to the shield to load its driver much.
Y_W_LINE = 0.55
Y_F_LINE = 1.66
Y_SHIELD = 1.105
Y_QB = 0.80
Y_F_CONTACT = 1.19
Y_F_VIA = 1.165
X_F_VIA = 1.78
Y_Q = 1.53

# RBL strip beside the cell: the dummy a1 and a2, with the ties of the row pair under the rails at
# its left end
# The dummies stand further from the rails than the cell's devices, because the implant around each
# tie must keep 0.3 um from their gates.
STRIP_X = 3.51
N_STRIP = (0.51, 0.81)
P_STRIP = (1.455, 1.755)
FAR_SIDE = 0.23
TIE = (3.50, 3.84, 0.18)

# array tracks on metal2 (centre x, width)
# RBL lies close between two vss lines, which gives it the wire that BL has in its stubs and
# straps; the outer line's spacing is set by the column bench's discharge figure. The outer line
# runs on into the right edge line, which lies too close to keep apart.
LINE_RBL = (STRIP_X + 0.15, 0.3)
LINE_VSS = (LINE_RBL[0] - 0.51, 0.3)
LINE_VSS_OUTER = (LINE_RBL[0] + 0.66, 0.3)
JOG_RBL = 0.95
JOG_VSS = 0.4

# RWL rises in every read, so its line is kept well above the jumper that takes RBL through the row
Y_RWL_LINE = 1.41

# column
EDGE_VIA_X = 0.105
RAIL = 0.3
WELL_REACH = 0.89


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    cut(cell, floorplan.CONT, x, y, 0.16)


def via(cell, layer, x, y):
    cut(cell, layer, x, y, 0.19)


def poly_contact(cell, x, y):
    box(cell, floorplan.GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)


def narrow_gate(cell, x, length, width, bottom=N_BOTTOM, top=None):
    """Channel strip of a device narrower than a contacted diffusion, drawn 0.07 um past the gate."""
    if top is None:
        box(cell, floorplan.ACTIV, x - length / 2 - 0.07, bottom, x + length / 2 + 0.07, bottom + width)
    else:
        box(cell, floorplan.ACTIV, x - length / 2 - 0.07, top - width, x + length / 2 + 0.07, top)


def bitline_end(cell, pmos=True, stub=0.0, run=True):
    """BL side of a1 (and a2) and its Metal2 stub, run over to the bitline unless run is false."""
    box(cell, floorplan.ACTIV, X_BL - 0.15, N_BOTTOM, X_A1 - 0.195, N_BOTTOM + 0.30)
    narrow_gate(cell, X_A1, 0.25, 0.15)
    contact(cell, X_BL, N_CONTACT)
    box(cell, floorplan.METAL1, X_BL - (0.145 if pmos else 0.30), 0.335, X_BL + 0.145, 0.545)
    via(cell, floorplan.VIA1, X_BL, 0.44)

    # The stub runs over the VSS rail, where the mirrored row shares it, so the bitline meets no
    # cell node on its way.
    box(cell, floorplan.METAL2, X_BL - 0.10, stub - 0.10, X_BL + 0.10, 0.585)
    if run:
        box(cell, floorplan.METAL2, X_BL - 0.10, stub - 0.10, floorplan.M2_BL[0], stub + 0.10)
    if pmos:
        box(cell, floorplan.ACTIV, X_BL - 0.15, P_BOTTOM, X_A1 - 0.135, P_TOP)
        narrow_gate(cell, X_A1, 0.13, 0.20, top=P_TOP)
        contact(cell, X_BL, P_CONTACT)
        box(cell, floorplan.METAL1, X_BL - 0.08, 0.44, X_BL + 0.08, P_CONTACT + 0.08)
        box(cell, floorplan.METAL1, X_BL - 0.13, P_CONTACT - 0.08, X_BL + 0.13, P_CONTACT + 0.08)


def gate_stack(cell, x, y, line=True, line_y=None):
    """Gate contact taken up to a Metal3 line at line_y (default the same height)."""
    poly_contact(cell, x, y)
    box(cell, floorplan.METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(cell, floorplan.VIA1, x, y)
    box(cell, floorplan.METAL2, x - 0.145, y - 0.12, x + 0.455, y + 0.12)
    if line_y is not None:
        low, high = (line_y - 0.145, y + 0.12) if line_y < y else (y - 0.12, line_y + 0.145)
        box(cell, floorplan.METAL2, x - 0.10, low, x + 0.10, high)
    if line:
        via(cell, floorplan.VIA2, x, y if line_y is None else line_y)


def core_wiring(cell):
    """Tracks of the cell that pass under the bitline, and the return of f to the F pad."""
    box(cell, floorplan.METAL1, X_QB, Y_QB - 0.08, X_M4 + 0.13, Y_QB + 0.08)
    box(cell, floorplan.METAL1, X_M3 - 0.13, Y_Q - 0.08, X_Q, Y_Q + 0.08)
    box(cell, floorplan.METAL1, X_Q - 0.13, N_CONTACT - 0.08, X_Q + 0.13, N_CONTACT + 0.08)
    box(cell, floorplan.METAL1, X_Q - 0.08, N_CONTACT - 0.08, X_Q + 0.08, P_CONTACT + 0.08)
    box(cell, floorplan.METAL1, X_Q - 0.13, Y_Q - 0.08, X_Q + 0.13, P_CONTACT + 0.08)
    box(cell, floorplan.METAL1, X_F_VIA - 0.145, 1.06, X_A3 + 0.215, 1.27)
    via(cell, floorplan.VIA1, X_F_VIA, Y_F_VIA)
    box(cell, floorplan.METAL2, X_F_VIA - 0.10, Y_F_VIA - 0.145, X_F_VIA + 0.10, Y_F + 0.12)
    box(cell, floorplan.METAL2, X_A1, Y_F - 0.12, X_F_VIA + 0.10, Y_F + 0.12)


def pulldown(cell, x_m3, tall_from, tall_to=None, width=N_TOP - N_BOTTOM, tie_under_rail=True):
    """The m3-a3 stack at the cell's spacing, with its source tied to vss."""
    if width > N_TOP - N_BOTTOM:
        raise ValueError(f"pull-down {width} um wide: the gate pads leave room for {N_TOP - N_BOTTOM:.2f} um")
    top = N_BOTTOM + width
    x_a3 = x_m3 + (X_A3 - X_M3)
    x_vss = x_m3 + (X_VSS - X_M3)
    if width >= 0.30:
        box(cell, floorplan.ACTIV, tall_from, N_BOTTOM, tall_to or x_vss + 0.15, top)
    else:
        box(cell, floorplan.ACTIV, x_m3 - 0.135, N_BOTTOM, x_a3 + 0.135, top)
        box(cell, floorplan.ACTIV, x_a3 + 0.135, N_BOTTOM, tall_to or x_vss + 0.15, N_BOTTOM + 0.30)
    if tie_under_rail:
        box(cell, floorplan.ACTIV, x_vss - 0.15, -0.15, x_vss + 0.15, N_BOTTOM)
        contact(cell, x_vss, 0)
    else:
        box(cell, floorplan.ACTIV, x_vss - 0.15, N_BOTTOM, x_vss + 0.15, N_BOTTOM + 0.30)
        contact(cell, x_vss, N_CONTACT)
        box(cell, floorplan.METAL1, x_vss - 0.08, 0, x_vss + 0.08, N_CONTACT + 0.13)
    box(cell, floorplan.GATPOLY, x_m3 - 0.065, N_BOTTOM - ENDCAP, x_m3 + 0.065, top + ENDCAP)
    box(cell, floorplan.GATPOLY, x_a3 - 0.065, N_BOTTOM - ENDCAP, x_a3 + 0.065, 1.34)

    # a3 gate pad, set off away from m3
    box(cell, floorplan.GATPOLY, x_a3 - 0.065, 1.04, x_a3 + 0.235, 1.34)
    contact(cell, x_a3 + 0.085, Y_F_CONTACT)
    return x_a3


def bitcell(layout):
    cell = layout.create_cell("array_bitcell")
    bitline_end(cell)

    # nmos chain from a1 to m4
    # The wide part of the diffusion stops 0.14 um short of the qb contact on the m4/m2 gate.
    box(cell, floorplan.ACTIV, X_A1 + 0.195, N_BOTTOM, X_M4 - 0.135, N_BOTTOM + 0.30)
    pulldown(cell, X_M3, X_A1 + 0.22, X_M4 - 0.22)
    narrow_gate(cell, X_M4, 0.13, 0.20)
    box(cell, floorplan.ACTIV, X_M4 + 0.135, N_BOTTOM, X_Q + 0.15, N_BOTTOM + 0.30)

    # pmos chain from a2 to m2, vdd tied up under the VDD rail
    box(cell, floorplan.ACTIV, X_A1 + 0.135, P_BOTTOM, X_M3 - 0.22, P_TOP)
    narrow_gate(cell, X_M3, 0.30, 0.15, top=P_TOP)
    box(cell, floorplan.ACTIV, X_M3 + 0.22, P_BOTTOM, X_M4 - 0.135, P_TOP)
    box(cell, floorplan.ACTIV, X_VDD - 0.15, P_TOP, X_VDD + 0.15, PITCH + 0.15)
    contact(cell, X_VDD, PITCH)
    box(cell, floorplan.ACTIV, X_M4 - 0.135, P_BOTTOM, X_Q + 0.15, P_TOP)

    # gates
    box(cell, floorplan.GATPOLY, X_A1 - 0.125, N_BOTTOM - ENDCAP, X_A1 + 0.125, Y_W)
    gate_stack(cell, X_A1, Y_W, line_y=Y_W_LINE)
    box(cell, floorplan.GATPOLY, X_A1 - 0.065, Y_F, X_A1 + 0.065, P_TOP + ENDCAP)
    gate_stack(cell, X_A1, Y_F, line_y=Y_F_LINE)
    box(cell, floorplan.GATPOLY, X_M3 - 0.15, 1.38, X_M3 + 0.15, P_TOP + ENDCAP)
    box(cell, floorplan.GATPOLY, X_M3 - 0.065, N_TOP, X_M3 + 0.065, 1.38)
    contact(cell, X_M3, Y_Q)
    box(cell, floorplan.GATPOLY, X_M4 - 0.065, N_BOTTOM - ENDCAP, X_M4 + 0.065, P_TOP + ENDCAP)
    poly_contact(cell, X_M4, Y_QB)

    # qb strap, q strap, the tracks between them and f of a3 back to the F pad of a2
    contact(cell, X_QB, 0.82)
    contact(cell, X_QB, P_CONTACT)
    box(cell, floorplan.METAL1, X_QB - 0.08, 0.69, X_QB + 0.08, P_CONTACT + 0.08)
    box(cell, floorplan.METAL1, X_QB - 0.13, P_CONTACT - 0.08, X_QB + 0.13, P_CONTACT + 0.08)
    contact(cell, X_Q, N_CONTACT)
    contact(cell, X_Q, P_CONTACT)
    core_wiring(cell)
    return cell


def dummy(layout):
    """RBL strip of one row: a1 and a2 with their gates off and the BL side diffusion of each."""
    cell = layout.create_cell("array_dummy")
    x = STRIP_X

    # The far sides are left open, so the strip carries the junctions and gate overlaps of the
    # cell's a1 and a2 on RBL without their leakage, and fits beside the ties.
    for (low, high), length, width, gate_pad in ((N_STRIP, 0.25, 0.15, 0.0), (P_STRIP, 0.13, 0.20, PITCH)):
        near = 0.365 if length > 0.2 else 0.425
        gate = x + near + 0.07 + length / 2
        box(cell, floorplan.ACTIV, x, low, x + near, high)
        box(cell, floorplan.ACTIV, x + near, low, gate + length / 2 + FAR_SIDE, low + width)
        box(cell, floorplan.GATPOLY, gate - length / 2, min(low - ENDCAP, gate_pad), gate + length / 2,
            max(low + width + ENDCAP, gate_pad))
        poly_contact(cell, gate, gate_pad)
        contact(cell, x + 0.15, (low + high) / 2)

    # rbl strap between the two diffusions
    x_line = LINE_RBL[0]
    n_contact, p_contact = sum(N_STRIP) / 2, sum(P_STRIP) / 2
    box(cell, floorplan.METAL1, x_line - 0.145, n_contact - 0.085, x_line + 0.145, n_contact + 0.085)
    box(cell, floorplan.METAL1, x_line - 0.13, p_contact - 0.08, x_line + 0.13, p_contact + 0.08)
    box(cell, floorplan.METAL1, x_line - 0.08, n_contact - 0.085, x_line + 0.08, p_contact + 0.08)
    y_via = round((n_contact + p_contact) / 2 / 0.005) * 0.005
    box(cell, floorplan.METAL1, x_line - 0.105, y_via - 0.145, x_line + 0.105, y_via + 0.145)
    via(cell, floorplan.VIA1, x_line, y_via)
    return cell


def refcell(layout):
    """Reference cell in the cell's frame, a1 and m3-a3 drawn as in the cell with SERIES between."""
    cell = layout.create_cell("array_refcell")

    # The stub is lifted 0.1 um to keep clear of the periphery's Metal2 below the boundary, and
    # crosses BL and the middle vss line on a metal3 jumper to RBL below its jog.
    bitline_end(cell, pmos=False, stub=0.10, run=False)
    box(cell, floorplan.METAL2, X_BL - 0.105, -0.105, X_BL + 0.105, 0.585)
    via(cell, floorplan.VIA2, X_BL, 0.44)
    box(cell, floorplan.METAL3, X_BL - 0.145, 0.34, floorplan.M2_RBL[0] + 0.145, 0.54)
    via(cell, floorplan.VIA2, floorplan.M2_RBL[0], 0.44)
    box(cell, floorplan.GATPOLY, X_A1 - 0.125, N_BOTTOM - ENDCAP, X_A1 + 0.125, Y_W)
    gate_stack(cell, X_A1, Y_W, line_y=Y_RWL_LINE)

    # series devices on the rwl bar
    # Consecutive gates keep 0.30 um apart, so a step in the diffusion between devices of
    # different width stays 0.23 um from either gate (Act.c).
    strip_end = X_A1 + 0.195
    pad_end = X_A1 + 0.15
    for width, length in SERIES:
        if width > 0.30:
            raise ValueError(f"series device {width} um wide: only devices up to 0.30 um are drawn")
        half = max(length / 2, 0.15)
        x = max(pad_end + 0.18 + half, strip_end + 0.23 + length / 2)
        box(cell, floorplan.ACTIV, strip_end, N_BOTTOM, x - length / 2 - 0.07, N_BOTTOM + 0.30)
        narrow_gate(cell, x, length, width)
        box(cell, floorplan.GATPOLY, x - length / 2, N_BOTTOM - ENDCAP, x + length / 2, Y_W)
        box(cell, floorplan.GATPOLY, x - half, Y_W - 0.15, x + half, Y_W + 0.15)
        contact(cell, x, Y_W)
        strip_end = x + length / 2 + 0.07
        pad_end = x + half
    box(cell, floorplan.METAL1, X_A1, Y_W - 0.08, x + 0.13, Y_W + 0.08)

    # m3-a3 at the cell's spacing, gates to vdd
    x_m3 = x + (X_M3 - X_A1)
    box(cell, floorplan.ACTIV, strip_end, N_BOTTOM, x_m3 - 0.135, N_BOTTOM + 0.30)
    x_a3 = pulldown(cell, x_m3, pad_end + 0.07, width=PULLDOWN_WIDTH, tie_under_rail=False)
    box(cell, floorplan.GATPOLY, x_m3 - 0.065, N_BOTTOM, x_m3 + 0.065, 1.04)
    box(cell, floorplan.GATPOLY, x_m3 - 0.235, 1.04, x_m3 + 0.065, 1.34)
    contact(cell, x_m3 - 0.085, Y_F_CONTACT)
    box(cell, floorplan.METAL1, x_m3 - 0.215, Y_F_CONTACT - 0.08, x_a3 + 0.215, PITCH - REF_BASE)
    return cell


def tie(cell, y):
    """Substrate or well tie under a rail at the strip's left end."""
    left, right, half = TIE
    box(cell, floorplan.ACTIV, left, y - half, right, y + half)
    contact(cell, (left + right) / 2, y)


def reference_height():
    """Reference row from its frame origin to the centre of the first VDD rail."""
    well = N_BOTTOM + max(PULLDOWN_WIDTH, 0.30) + 0.31 + 0.46
    tie = 1.34 + 0.07 + 0.15
    return round(max(well, tie), 3)


def draw(layout):
    top = layout.create_cell("bitarray")
    cells = bitcell(layout), dummy(layout), refcell(layout)
    dbu = layout.dbu
    width = floorplan.WIDTH

    def place(child, mirror_x, mirror_y, y):
        code = {(False, False): db.Trans.R0, (False, True): db.Trans.M0,
                (True, False): db.Trans.M90, (True, True): db.Trans.R180}[mirror_x, mirror_y]
        dx = round(width / dbu) if mirror_x else 0
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(code, dx, round(y / dbu))))

    # rows, mirrored in pairs about their VSS rail, above the reference row at the same pitch
    if REF_BASE + reference_height() > PITCH:
        raise ValueError(f"reference row needs {REF_BASE + reference_height():.2f} um, more than the row pitch")
    vdd_y = [PITCH + 2 * PITCH * pair for pair in range(ROWS // 2 + 1)]
    vss_y = [y + PITCH for y in vdd_y[:-1]]
    height = vdd_y[-1] + 0.46
    ports = {}
    vss_x = floorplan.M4_VSS[0]
    for row in range(ROWS):
        centre = vss_y[row // 2]
        lower = row % 2 == 0
        place(cells[0], False, lower, centre)
        place(cells[1], False, lower, centre)
        sign = -1 if lower else 1
        for name, offset in (("w", Y_W_LINE), ("f", Y_F_LINE)):
            y = centre + sign * offset
            box(top, floorplan.METAL3, 0, y - floorplan.M3_WIDTH / 2, width, y + floorplan.M3_WIDTH / 2)
            ports[f"{name}{row}"] = (floorplan.METAL3, 0, y - 0.1, 0.2, y + 0.1)
        y = centre + sign * Y_SHIELD
        box(top, floorplan.METAL3, 0, y - floorplan.M3_WIDTH / 2, width, y + floorplan.M3_WIDTH / 2)
        via(top, floorplan.VIA2, LINE_VSS[0], y)
        via(top, floorplan.VIA3, vss_x, y)

    place(cells[2], False, False, REF_BASE)
    y = REF_BASE + Y_RWL_LINE
    box(top, floorplan.METAL3, 0, y - floorplan.M3_WIDTH / 2, width, y + floorplan.M3_WIDTH / 2)
    ports["rwl"] = (floorplan.METAL3, 0, y - 0.1, 0.2, y + 0.1)

    # boundary rail and VSS rails with the substrate ties
    # Every edge via sits on the left line, because a via on the right one would stand too close to
    # the outer line's via on the same rail, and to the next column's via on the shared line. Its
    # pad stays inside the outline and keeps 0.23 um from the bitline stub.
    box(top, floorplan.METAL1, 0, 0, width, floorplan.BOUNDARY_RAIL / 2)
    for y in vss_y:
        box(top, floorplan.METAL1, 0, y - RAIL / 2, width, y + RAIL / 2)
        tie(top, y)
        box(top, floorplan.PSD, TIE[0] - 0.03, y - TIE[2] - 0.03, TIE[0] + 0.57, y + TIE[2] + 0.03)
    for index, y in enumerate([floorplan.BOUNDARY_RAIL / 4] + vss_y):
        via(top, floorplan.VIA1, EDGE_VIA_X, y)
        box(top, floorplan.METAL2, 0, y - 0.15, 0.21, y + 0.15)

        # stack to the vss strap, over a metal3 bar from the middle line in the rows
        line = floorplan.M2_VSS_MID[0] if index == 0 else LINE_VSS[0]
        via(top, floorplan.VIA1, line, y)
        via(top, floorplan.VIA2, line, y)
        box(top, floorplan.METAL3, min(line - 0.1, vss_x - 0.25), y - 0.145, vss_x + 0.25, y + 0.145)
        via(top, floorplan.VIA3, vss_x, y)

    # VDD rails with the NWell ties, wells and straps
    # Beside each strip the well and implant reach further from the rail to enclose the dummy a2,
    # and the implant opens only around the tie.
    well = db.Region()
    implant = db.Region()

    def area(x1, y1, x2, y2):
        return db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))

    strip_end = STRIP_X + 0.425 + 0.07 + 0.13 + FAR_SIDE
    reach = PITCH - P_STRIP[0]
    for index, y in enumerate(vdd_y):
        box(top, floorplan.METAL1, 0, y - RAIL / 2, width, y + RAIL / 2)
        tie(top, y)
        well_low = y - (0.46 if index == 0 else WELL_REACH)
        well_high = y + (0.46 if index == len(vdd_y) - 1 else WELL_REACH)
        psd_low = y - (0.33 if index == 0 else WELL_REACH)
        psd_high = y + (0.33 if index == len(vdd_y) - 1 else WELL_REACH)
        well += area(0, well_low, width, well_high)
        implant += area(0, psd_low, width, psd_high)
        for side, present in ((-1, index > 0), (1, index < len(vdd_y) - 1)):
            if present:
                well += area(STRIP_X - 0.31, y, strip_end + 0.31, y + side * (reach + 0.31))
                implant += area(STRIP_X - 0.18, y, strip_end + 0.18, y + side * (reach + 0.30))
        # at the first and last rail the opening runs out of the implant on the side without a row
        low = psd_low if index == 0 else y - TIE[2] - 0.03
        high = psd_high if index == len(vdd_y) - 1 else y + TIE[2] + 0.03
        implant -= area(TIE[0] - 0.03, low, TIE[0] + 0.60, high)
        for x, strap_width in floorplan.M4_VDD:
            via(top, floorplan.VIA1, x, y)
            box(top, floorplan.METAL2, x - strap_width / 2, y - 0.145, x + strap_width / 2, y + 0.145)
            via(top, floorplan.VIA2, x, y)
            box(top, floorplan.METAL3, x - strap_width / 2, y - 0.145, x + strap_width / 2, y + 0.145)
            via(top, floorplan.VIA3, x, y)
    top.shapes(layout.layer(*floorplan.NWELL)).insert(well.merged())
    top.shapes(layout.layer(*floorplan.PSD)).insert(implant.merged())

    # vertical Metal2 tracks and Metal4 straps
    box(top, floorplan.METAL2, 0, 0, floorplan.M2_VSS_LEFT[1] / 2, height)
    box(top, floorplan.METAL2, width - floorplan.M2_VSS_RIGHT[1] / 2, 0, width, height)
    x, line_width = floorplan.M2_BL
    box(top, floorplan.METAL2, x - line_width / 2, 0, x + line_width / 2, height)
    for (x, line_width), (x_low, _), jog in ((LINE_VSS, floorplan.M2_VSS_MID, JOG_VSS),
                                             (LINE_RBL, floorplan.M2_RBL, JOG_RBL)):
        half = line_width / 2
        box(top, floorplan.METAL2, x - half, jog - half, x + half, height)
        box(top, floorplan.METAL2, min(x, x_low) - half, jog - half, max(x, x_low) + half, jog + half)
        box(top, floorplan.METAL2, x_low - half, 0, x_low + half, jog + half)
    x, line_width = LINE_VSS_OUTER
    box(top, floorplan.METAL2, x - line_width / 2, JOG_RBL + 0.51, max(x + line_width / 2, width), height)
    for y in vss_y:
        via(top, floorplan.VIA1, x, y)
    for x, strap_width in floorplan.M4_VDD + (floorplan.M4_VSS,):
        box(top, floorplan.METAL4, x - strap_width / 2, 0, x + strap_width / 2, height)

    lines = {"bl": floorplan.M2_BL, "rbl": floorplan.M2_RBL}
    for name, (x, line_width) in lines.items():
        ports[name] = (floorplan.METAL2, x - line_width / 2, 0, x + line_width / 2, 0.3)
    for name, (x, strap_width) in (("vdd", floorplan.M4_VDD[0]), ("vss", floorplan.M4_VSS)):
        ports[name] = (floorplan.METAL4, x - strap_width / 2, 0, x + strap_width / 2, 0.6)
    return top, ports


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bitarray.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    for name, (layer, x1, y1, x2, y2) in ports.items():
        floorplan.label(cell, layer, x1, y1, x2, y2, name)
    layout.write(sys.argv[1])
    print(f"{cell.name}: {floorplan.WIDTH:.2f} x {cell.dbbox().top:.2f} um")


if __name__ == "__main__":
    main()
