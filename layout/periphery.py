"""Drawn periphery of one column: line load, write logic and driver, precharge, sense amplifier and Q latch."""

import sys

import klayout.db as db

try:
    from . import floorplan
except ImportError:
    import floorplan

CELL = "periphery"
GRID = 0.005
CUT = 0.16
VIA = 0.19

# The periphery is drawn in a frame whose axis lies at x = 3.6, with the column's left edge at
# LEFT. Every shape is moved left by LEFT as it is drawn.
LEFT = 1.2
RIGHT = LEFT + floorplan.WIDTH
AXIS = 3.6

# metal2 lines in the frame, from their jogs below the boundary down to the pair
BL_X = 2.4
MID_X = 3.6
RBL_X = 4.8

# via stacks beside the lines: the left strip between the edge line and BL, and the gaps either
# side of the middle line
STRIP = 1.75
GAP_LEFT = 3.0
GAP_RIGHT = 4.2

# metal4: d beside the vdd strap
D_X = 1.75
VDD_STRAP = LEFT + floorplan.M4_VDD[0][0]
VSS_STRAP = LEFT + floorplan.M4_VSS[0]

# The upper part (line load and write logic) is drawn at its own heights. The driver, precharge,
# amplifier and Q latch below keep the heights of the earlier 7.2 um layout, moved down by DROP.
DROP = -5.7

# line load rows and their gates, bl left of the axis
LOAD_ROWS = (-0.8, -1.95)
LOAD_GATES = (2.91, 4.29)
LOAD_LENGTH = 1.0
LOAD_FINGER = 0.65
Y_LOAD_GATE = -1.375

# jogs from the array's tracks onto the periphery's
Y_JOG_BL = -0.3
Y_JOG_MID = -0.85
Y_JOG_RBL = -1.35

# write logic: inverter, nor and nand in one pmos and one nmos row
Y_R1 = -3.0
Y_LP = -3.8
Y_D = -4.55
Y_W = -5.15
Y_HB = -5.75
Y_NG = -6.2
Y_WB = -6.65
Y_LN = -7.2
Y_RS = -8.05
WELL_L = (-2.6, -4.5)

# driver rows, in the heights of the lower part
Y_N1 = -3.35
Y_C1 = -4.15
Y_C2 = -4.65
Y_P1 = -5.35
Y_RA = -6.25
Y_P2 = -7.25
Y_BAR = -7.775
Y_PRE = -8.3
Y_RB = -14.6

# The amplifier and the Q latch keep their earlier heights too, moved down by AMP more to make room
# for the bleed devices under the switches.
AMP = -4.65
Y_PAIR = -10.35
Y_BITLINE_END = -11.025
Y_RS1 = -21.71
Y_S2 = -22.35
Y_TAIL_BAR = -22.77
Y_TAIL_VIA = -23.1
Y_S3 = -23.75
Y_OUT = -24.55
Y_OUTB = -24.95
Y_S4 = -25.35
Y_RESET_CONTACT = -25.75
Y_SAE = -26.1
Y_RS2 = -26.6
Y_QI_LANE = -27.1
Y_QP = -27.85
Y_LATCH_RESET = -28.4
Y_LATCH_NODE = -28.8
Y_QN = -29.3
Y_QB_LANE = -30.0
Y_QB_ROUTE = -30.3
Y_RBOT = -30.8
Y_BN = -31.55
Y_QI_GATE = -32.05
Y_QB_GATE = -32.6
Y_Q = -33.15
Y_BP = -33.75
Y_RV = -34.65
BOTTOM = -35.05

# nwell bands (top, bottom)
WELL_P = (-4.3, -7.9)
WELL_S = (-24.60, -28.70)
WELL_B = (-32.9, BOTTOM)

# qi and qb leave the latch beside the edge lines, q leaves the buffer on its own track
QI_X = 1.75
Q_X = 4.6

# Q latch gates left of the axis (qb, reset, out), mirrored on the right. The amplifier's out and
# outb columns jog in by OUT_JOG under the vdd rail to reach them.
OUT_JOG = 0.13
LATCH_GATES = (1.79 + OUT_JOG, 2.33 + OUT_JOG, 2.84 + OUT_JOG)
Y_OUT_JOG = -27.2

# bleed switches under the precharge bar, their gate hanging from its middle, each in series with
# its long device in one strip of diffusion running down to vss
SWITCH_X = 3.255
Y_SWITCH = -9.1
Y_SWITCH_TOP = Y_SWITCH + 0.285
Y_SWITCH_VIA = -8.95
BLEED_LENGTH = 4.0
BLEED_WIDTH = 0.15
Y_BLEED_TOP = Y_SWITCH - 0.065 - 0.18
Y_BLEED_SOURCE = Y_BLEED_TOP - BLEED_LENGTH - 0.14 - CUT / 2
Y_BLEED_GATE = -11.3
WELL_BLEED = (2.795, Y_BLEED_SOURCE - 0.15 - 0.385)

# tail, two fingers about the axis with the tail contact between them
TAIL_X = 3.13
TAIL_LENGTH = 0.5
TAIL_FINGER = 0.15

PAIR_LENGTH = 0.5
PAIR_FINGER = 0.8
PAIR_DIFFUSION = 0.38
PAIR_END = 0.34
# Adjacent fingers share a drain, so the order ABBA is kept by finger pairs (AA BB BB AA), with
# two dummy fingers at each end. The dummies' gates and outer diffusions are on vss, so the tail
# carries only the drains of the inner two, which are off.
PAIR_ORDER = ["dummy", "dummy", "bl", "bl", "rbl", "rbl", "rbl", "rbl", "bl", "bl", "dummy", "dummy"]
PAIR_NETS = ["vss", "outer", "tail", "db", "tail", "dr", "tail", "dr", "tail", "db", "tail", "outer", "vss"]


def snap(value):
    return round(value / GRID) * GRID


def mirror(x):
    return round(2 * AXIS - x, 4)


class Pen:
    def __init__(self, cell, dy=0.0):
        self.cell = cell
        self.dy = dy

    def rect(self, layer, x1, y1, x2, y2):
        floorplan.box(self.cell, layer, min(x1, x2) - LEFT, min(y1, y2) + self.dy, max(x1, x2) - LEFT,
                      max(y1, y2) + self.dy)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    # cuts and their landing pads

    def contact(self, x, y):
        self.centred(floorplan.CONT, x, y, CUT, CUT)

    def poly_contact(self, x, y, metal=(0.26, 0.16)):
        self.contact(x, y)
        self.centred(floorplan.GATPOLY, x, y, 0.30, 0.30)
        self.centred(floorplan.METAL1, x, y, *metal)

    def via(self, cut, below, above, x, y, lower, upper):
        self.centred(cut, x, y, VIA, VIA)
        if lower:
            self.centred(below, x, y, *lower)
        if upper:
            self.centred(above, x, y, *upper)

    def via1(self, x, y, lower=(0.21, 0.29), upper=(0.2, 0.29)):
        self.via(floorplan.VIA1, floorplan.METAL1, floorplan.METAL2, x, y, lower, upper)

    def via2(self, x, y, lower=(0.2, 0.29), upper=(0.2, 0.29)):
        self.via(floorplan.VIA2, floorplan.METAL2, floorplan.METAL3, x, y, lower, upper)

    def via3(self, x, y, lower=(0.2, 0.29)):
        self.via(floorplan.VIA3, floorplan.METAL3, floorplan.METAL4, x, y, lower, None)

    def lift(self, x, y, pad=(0.38, 0.38), lower=(0.21, 0.29)):
        """Via1 and via2 on one metal2 pad, large enough for its least area."""
        self.via1(x, y, lower=lower, upper=pad)
        self.via2(x, y, lower=None, upper=None)

    # devices

    def mos(self, y, gates, contacts):
        """Draw vertical gates (x, l, w) on one active centred at y.

        contacts holds one entry per diffusion, left to right: None leaves it
        uncontacted, "c" places the contact as close to the gates as allowed
        (centred between two gates), a number places it at that x.  Returns the
        contact x of every diffusion.
        """
        def height(index):
            widths = [gate[2] for gate in (gates[index - 1] if index > 0 else None,
                                           gates[index] if index < len(gates) else None) if gate]
            return max(widths + ([0.30] if contacts[index] is not None else []))

        def gap(gate, index):
            return 0.11 if gate[2] >= max(height(index), 0.3) - 1e-9 else 0.14

        places = []
        for index, entry in enumerate(contacts):
            left = gates[index - 1] if index > 0 else None
            right = gates[index] if index < len(gates) else None
            if entry is None:
                places.append(None)
                continue
            low = left[0] + left[1] / 2 + gap(left, index) + CUT / 2 if left else None
            high = right[0] - right[1] / 2 - gap(right, index) - CUT / 2 if right else None
            if entry != "c":
                x = entry
            elif low is None:
                x = high
            elif high is None:
                x = low
            else:
                x = snap((low + high) / 2)
            assert low is None or x >= low - 1e-6, (y, index, x, low)
            assert high is None or x <= high + 1e-6, (y, index, x, high)
            places.append(x)

        for x, length, width in gates:
            self.rect(floorplan.ACTIV, x - length / 2, y - width / 2, x + length / 2, y + width / 2)
            self.rect(floorplan.GATPOLY, x - length / 2, y - width / 2 - 0.18, x + length / 2, y + width / 2 + 0.18)

        # each contact sits in a full-height core, which narrower gates reach through a neck
        for index, x in enumerate(places):
            left = gates[index - 1] if index > 0 else None
            right = gates[index] if index < len(gates) else None
            if x is None:
                assert abs(left[2] - right[2]) < 1e-9
                self.rect(floorplan.ACTIV, left[0] + left[1] / 2, y - left[2] / 2,
                          right[0] - right[1] / 2, y + left[2] / 2)
                continue
            core = height(index)
            self.centred(floorplan.ACTIV, x, y, 0.30, core)
            if left:
                self.rect(floorplan.ACTIV, left[0] + left[1] / 2, y - left[2] / 2, x - 0.15, y + left[2] / 2)
            if right:
                self.rect(floorplan.ACTIV, x + 0.15, y - right[2] / 2, right[0] - right[1] / 2, y + right[2] / 2)
            count = max(1, int((core - 0.14 + 0.18) / 0.34 + 1e-6))
            span = count * CUT + (count - 1) * 0.18
            for row in range(count):
                self.contact(x, y - span / 2 + CUT / 2 + row * 0.34)
            self.rect(floorplan.METAL1, x - 0.08, y - span / 2 - 0.05, x + 0.08, y + span / 2 + 0.05)
        return places

    def tap(self, x1, x2, y, substrate):
        self.rect(floorplan.ACTIV, x1, y - 0.15, x2, y + 0.15)
        if substrate:
            self.rect(floorplan.PSD, x1 - 0.03, y - 0.18, x2 + 0.03, y + 0.18)
        count = int((x2 - x1 - 0.14 + 0.18) / 0.34 + 1e-6)
        start = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2 + CUT / 2
        for index in range(count):
            self.contact(snap(start + index * 0.34), y)

    def rail(self, y, width=0.3):
        self.hline(floorplan.METAL1, LEFT, RIGHT, y, width)

    def vss_rail(self, y, offset=-0.45):
        self.rail(y)
        self.rect(floorplan.METAL2, LEFT, y - 0.15, LEFT + 0.25, y + 0.15)
        self.via1(LEFT + 0.125, y, lower=None, upper=None)
        if offset is None:
            return

        # The right edge line is shared with the next column's left one, whose via sits on this
        # rail, so this column's via is moved off the rail to keep the two apart.
        right = RIGHT - 0.125
        self.rect(floorplan.METAL1, RIGHT - 0.25, min(y, y + offset - 0.145), RIGHT, max(y, y + offset + 0.145))
        self.rect(floorplan.METAL2, RIGHT - 0.25, y + offset - 0.145, RIGHT, y + offset + 0.145)
        self.via1(right, y + offset, lower=None, upper=None)

    def vss_stack(self, x, y):
        """Via2 on a vss metal2 line at (x, y) and a metal3 bar to the vss strap."""
        self.via2(x, y, lower=None, upper=None)
        self.rect(floorplan.METAL3, min(x, VSS_STRAP - 0.15) - 0.1, y - 0.145, max(x, VSS_STRAP + 0.15) + 0.1,
                  y + 0.145)
        self.via3(VSS_STRAP, y, lower=None)

    def vdd_stack(self, x, y, pad=(0.38, 0.38)):
        """Via1 and via2 from a vdd rail at (x, y) and a metal3 bar to the vdd strap."""
        self.lift(x, y, pad)
        self.rect(floorplan.METAL3, min(x, VDD_STRAP - 0.25) - 0.1, y - 0.145, max(x, VDD_STRAP + 0.25) + 0.1,
                  y + 0.145)
        self.via3(VDD_STRAP, y, lower=None)


def draw_line_load(pen):
    # gate capacitors on vss in two rows, bl left of the axis and rbl mirrored, each gate running
    # through both rows and fed from its line between them
    pen.rail(-0.15)
    for y in LOAD_ROWS:
        columns = pen.mos(y, [(x, LOAD_LENGTH, LOAD_FINGER) for x in LOAD_GATES], ["c"] * (len(LOAD_GATES) + 1))
    for x in columns:
        pen.rect(floorplan.METAL1, x - 0.08, LOAD_ROWS[-1], x + 0.08, -0.15)
    for x, line in zip(LOAD_GATES, (BL_X, RBL_X)):
        pen.rect(floorplan.GATPOLY, x - LOAD_LENGTH / 2, LOAD_ROWS[-1], x + LOAD_LENGTH / 2, LOAD_ROWS[0])
        pen.poly_contact(x, Y_LOAD_GATE, metal=(0.26, 0.36))
        pen.via1(x, Y_LOAD_GATE, upper=None)
        pen.rect(floorplan.METAL2, min(line, x - 0.1), Y_LOAD_GATE - 0.145, max(line, x + 0.1), Y_LOAD_GATE + 0.145)


def draw_write_logic(pen):
    # vdd rail above, its well reaching down past the pmos row
    pen.rail(Y_R1)
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_R1, substrate=False)
    pen.vdd_stack(STRIP, Y_R1, pad=(0.2, 0.76))
    pen.rect(floorplan.NWELL, LEFT, WELL_L[1], RIGHT, WELL_L[0])
    pen.rect(floorplan.PSD, LEFT, Y_LP - 0.6, RIGHT, Y_LP + 0.6)

    # inverter, nor and nand, each gate running from the pmos row to the nmos row
    inverter, nor, nand = (1.945,), (3.025, 3.595), (4.675, 5.245)
    pen.mos(Y_LP, [(inverter[0], 0.13, 0.3)], [1.66, 2.23])
    pen.mos(Y_LP, [(nor[0], 0.13, 0.6), (nor[1], 0.13, 0.6)], [2.74, None, 3.88])
    pen.mos(Y_LP, [(nand[0], 0.13, 0.15), (nand[1], 0.13, 0.15)], [4.39, 4.96, 5.53])
    pen.mos(Y_LN, [(inverter[0], 0.13, 0.15)], [1.66, 2.23])
    pen.mos(Y_LN, [(nor[0], 0.13, 0.15), (nor[1], 0.13, 0.15)], [2.74, 3.31, 3.88])
    pen.mos(Y_LN, [(nand[0], 0.13, 0.4), (nand[1], 0.13, 0.4)], [4.39, None, 5.53])
    for x in inverter + nor + nand:
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_LN, x + 0.065, Y_LP)

    # supplies
    for x in (1.66, 3.88, 4.39, 5.53):
        pen.rect(floorplan.METAL1, x - 0.08, Y_LP, x + 0.08, Y_R1)
    for x in (1.66, 2.74, 3.88, 5.53):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RS, x + 0.08, Y_LN)

    # d from the metal4 line to both d gates, over a metal3 bar
    pen.rect(floorplan.GATPOLY, nor[1] - 0.065, Y_D - 0.065, nand[0] + 0.065, Y_D + 0.065)
    pen.poly_contact(GAP_RIGHT, Y_D, metal=(0.26, 0.36))
    pen.lift(GAP_RIGHT, Y_D)
    pen.rect(floorplan.METAL3, D_X - 0.1, Y_D - 0.145, GAP_RIGHT + 0.19, Y_D + 0.145)
    pen.via3(D_X, Y_D, lower=None)

    # wden down from its metal3 line to the inverter and the nand
    for gate, x_contact, x_via in ((inverter[0], 1.81, STRIP), (nand[1], 5.36, mirror(STRIP))):
        pen.rect(floorplan.GATPOLY, min(gate, x_contact) - 0.065, Y_W - 0.065, max(gate, x_contact) + 0.065,
                 Y_W + 0.065)
        pen.poly_contact(x_contact, Y_W)
        pen.rect(floorplan.METAL1, min(x_contact - 0.13, x_via - 0.105), Y_W - 0.18,
                 max(x_contact + 0.13, x_via + 0.105), Y_W + 0.18)
        pen.lift(x_via, Y_W, pad=(0.2, 0.76))

    # wdenb from the inverter to the nor
    pen.rect(floorplan.METAL1, 2.15, Y_LN, 2.31, Y_LP)
    pen.rect(floorplan.GATPOLY, 2.76, Y_WB - 0.15, nor[0] + 0.065, Y_WB + 0.15)
    pen.poly_contact(2.91, Y_WB)
    pen.rect(floorplan.METAL1, 2.15, Y_WB - 0.08, 3.04, Y_WB + 0.08)

    # ngate and hold_b leave on metal3 for the driver rows
    pen.rect(floorplan.METAL1, 2.66, Y_NG, 2.82, Y_LP)
    pen.rect(floorplan.METAL1, 2.66, Y_NG - 0.145, 3.39, Y_NG + 0.145)
    pen.rect(floorplan.METAL1, 3.23, Y_LN, 3.39, Y_NG)
    pen.lift(GAP_LEFT, Y_NG)
    pen.rect(floorplan.METAL1, 4.88, Y_HB, 5.04, Y_LP)
    pen.rect(floorplan.METAL1, GAP_RIGHT - 0.105, Y_HB - 0.145, 5.04, Y_HB + 0.145)
    pen.rect(floorplan.METAL1, 4.31, Y_LN, 4.47, Y_HB)
    pen.lift(GAP_RIGHT, Y_HB)
    pen.rect(floorplan.METAL3, GAP_LEFT - 0.1, Y_C1 + DROP - 0.145, GAP_LEFT + 0.1, Y_NG + 0.145)
    pen.rect(floorplan.METAL3, GAP_RIGHT - 0.1, Y_C2 + DROP - 0.145, GAP_RIGHT + 0.1, Y_HB + 0.145)

    # vss rail below
    pen.vss_rail(Y_RS)
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_RS, substrate=True)
    pen.vss_stack(RIGHT - 0.125, Y_RS - 0.45)


def draw_driver_and_precharge(pen):
    # nmos row: write pull-down on bl, rbl balance mirrored
    pull = pen.mos(Y_N1, [(2.655, 0.13, 1.0)], [BL_X, "c"])
    balance_n = pen.mos(Y_N1, [(4.545, 0.13, 0.85)], ["c", RBL_X])
    for x in (pull[1], balance_n[0]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RS - DROP, x + 0.08, Y_N1)

    # pmos row: write-1 hold on bl, rbl balance mirrored
    hold = pen.mos(Y_P1, [(2.655, 0.13, 0.8)], [BL_X, "c"])
    balance_p = pen.mos(Y_P1, [(4.545, 0.13, 0.8)], ["c", RBL_X])
    for x in (hold[1], balance_p[0]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RA, x + 0.08, Y_P1)

    # precharge row: bl, equaliser and rbl
    precharge = pen.mos(Y_P2, [(2.145, 0.13, 0.6), (3.6, 0.13, 0.3), (5.055, 0.13, 0.6)], ["c", BL_X, RBL_X, "c"])
    for x in (precharge[0], precharge[3]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_P2, x + 0.08, Y_RA)

    # bitlines on the drains
    for y in (Y_N1, Y_P1):
        pen.via1(BL_X, y, upper=None)
        pen.via1(RBL_X, y, upper=None)
    for x in (BL_X, RBL_X):
        pen.via1(x, Y_P2, lower=(0.21, 0.7), upper=None)

    # pull-down gate from ngate, rbl balance gate on vss, both in the upper lane
    for x, x_metal in ((2.655, GAP_LEFT), (4.545, GAP_RIGHT)):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_C1, x + 0.065, Y_N1)
        pen.poly_contact(x, Y_C1, metal=(0.16, 0.16))
        pen.rect(floorplan.METAL1, min(x, x_metal) - 0.145, Y_C1 - 0.105, max(x, x_metal) + 0.145, Y_C1 + 0.105)
    pen.rect(floorplan.METAL1, balance_n[0] - 0.08, Y_C1, balance_n[0] + 0.08, Y_N1)
    pen.lift(GAP_LEFT, Y_C1, lower=(0.29, 0.21))

    # hold gate from hold_b in the lower lane
    pen.rect(floorplan.GATPOLY, 2.59, Y_P1, 2.72, Y_C2)
    pen.poly_contact(2.655, Y_C2, metal=(0.16, 0.16))
    pen.rect(floorplan.METAL1, 2.51, Y_C2 - 0.105, GAP_RIGHT + 0.145, Y_C2 + 0.105)
    pen.lift(GAP_RIGHT, Y_C2, lower=(0.29, 0.21))

    # rbl balance pmos gate on vdd under the rail
    pen.rect(floorplan.GATPOLY, 4.48, Y_RA, 4.61, Y_P1)
    pen.centred(floorplan.GATPOLY, 4.545, Y_RA, 0.30, 0.30)
    pen.contact(4.545, Y_RA)

    # wells, implant and ties
    pen.rect(floorplan.NWELL, LEFT, WELL_P[1], RIGHT, WELL_P[0])
    pen.rect(floorplan.PSD, 2.05, Y_P1 - 0.7, 5.15, Y_P1 + 0.7)
    pen.rect(floorplan.PSD, 1.56, Y_P2 - 0.6, 5.64, Y_P2 + 0.6)
    for x1, x2 in ((LEFT + 0.25, 2.3), (2.8, 4.3), (4.8, RIGHT - 0.25)):
        pen.tap(x1, x2, Y_RA, substrate=False)
    pen.rail(Y_RA)
    pen.vdd_stack(STRIP, Y_RA, pad=(0.2, 0.76))

    # pre_b: the three precharge gates meet in a bar, fed from both sides of the axis
    for x in (2.145, 3.6, 5.055):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_BAR, x + 0.065, Y_P2)
    pen.rect(floorplan.GATPOLY, 2.08, Y_BAR - 0.075, 5.12, Y_BAR + 0.075)
    for x, fx in ((3.0, lambda x: x), (mirror(3.0), mirror)):
        pen.centred(floorplan.GATPOLY, x, Y_BAR, 0.30, 0.30)
        pen.contact(x, Y_BAR)
        pen.rect(floorplan.METAL1, fx(2.87), Y_BAR - 0.16, fx(3.14 + 0.15), Y_BAR + 0.16)
        pen.via1(fx(3.14), Y_BAR, lower=None, upper=None)
        pen.rect(floorplan.METAL2, fx(3.14 - 0.1), Y_PRE - 0.145, fx(3.14 + 0.1), Y_BAR + 0.145)
        pen.via2(fx(3.14), Y_PRE, lower=None, upper=None)

    # vss rail under the bleed devices; its stack goes by the right edge, clear of the pair nodes
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_RB, substrate=True)
    pen.vss_rail(Y_RB)
    pen.vss_stack(RIGHT - 0.125, Y_RB - 0.45)


def draw_bleeds(pen):
    # switch on pre_b and long device on vss in one strip each, db left of the axis, dr mirrored
    for x in (SWITCH_X, mirror(SWITCH_X)):
        pen.rect(floorplan.ACTIV, x - BLEED_WIDTH / 2, Y_BLEED_SOURCE, x + BLEED_WIDTH / 2, Y_SWITCH_TOP)
        for y in (Y_SWITCH_TOP, Y_BLEED_SOURCE):
            pen.centred(floorplan.ACTIV, x, y, 0.30, 0.30)
            pen.contact(x, y)
    pen.rect(floorplan.GATPOLY, MID_X - 0.065, Y_SWITCH, MID_X + 0.065, Y_BAR)
    pen.rect(floorplan.GATPOLY, SWITCH_X - 0.255, Y_SWITCH - 0.065, mirror(SWITCH_X - 0.255), Y_SWITCH + 0.065)
    pen.rect(floorplan.GATPOLY, SWITCH_X - 0.255, Y_BLEED_TOP - BLEED_LENGTH, mirror(SWITCH_X - 0.255), Y_BLEED_TOP)

    # long devices' gate and sources to the middle line
    pen.poly_contact(MID_X, Y_BLEED_GATE, metal=(0.26, 0.36))
    pen.via1(MID_X, Y_BLEED_GATE, lower=None, upper=None)
    pen.rect(floorplan.METAL1, SWITCH_X - 0.13, Y_BLEED_SOURCE - 0.105, mirror(SWITCH_X) + 0.13, Y_BLEED_SOURCE + 0.105)
    pen.via1(MID_X, Y_BLEED_SOURCE, lower=None, upper=None)

    # switch nodes down to the pair's top drains on metal3, away from the bitlines
    y_drain = pair_rows()[0][PAIR_NETS.index("db")] + AMP
    for fx in (lambda x: x, mirror):
        pen.rect(floorplan.METAL1, fx(3.03 - 0.105), Y_SWITCH_VIA - 0.145, fx(SWITCH_X + 0.13), Y_SWITCH_TOP + 0.13)
        pen.lift(fx(3.03), Y_SWITCH_VIA)
        pen.rect(floorplan.METAL3, fx(2.93), y_drain - 0.145, fx(3.28), Y_SWITCH_VIA + 0.145)
        pen.via2(fx(3.18), y_drain, lower=None, upper=None)

    # well from the driver's down past the long devices, implant around both strips
    pen.rect(floorplan.NWELL, WELL_BLEED[0], WELL_BLEED[1], mirror(WELL_BLEED[0]), WELL_P[1])
    pen.rect(floorplan.PSD, SWITCH_X - 0.405, Y_BLEED_SOURCE - 0.45, mirror(SWITCH_X - 0.405), Y_SWITCH_TOP + 0.33)


def pair_rows():
    """Centre y of every diffusion and gate of the input pair, top to bottom."""
    diffusions = [Y_PAIR - 0.15]
    gates = []
    y = Y_PAIR - PAIR_END
    for index in range(len(PAIR_ORDER)):
        if index:
            diffusions.append(y - PAIR_DIFFUSION / 2)
            y -= PAIR_DIFFUSION
        gates.append(y - PAIR_LENGTH / 2)
        y -= PAIR_LENGTH
    diffusions.append(y - PAIR_END + 0.15)
    return diffusions, gates, y - PAIR_END


def draw_sense_amplifier(pen):
    left = BL_X
    right = RBL_X
    centre = MID_X

    # input pair, horizontal fingers stacked down the axis: two dummies, A A B B B B A A, two dummies
    diffusions, gates, bottom = pair_rows()
    x1 = centre - PAIR_FINGER / 2
    x2 = centre + PAIR_FINGER / 2
    pen.rect(floorplan.ACTIV, x1, bottom, x2, Y_PAIR)
    for gate, y in zip(PAIR_ORDER, gates):
        # bitline gates reach their contacts through a narrow neck, to keep their poly off the field
        if gate in ("bl", "rbl"):
            pen.rect(floorplan.GATPOLY, x1 - 0.18, y - PAIR_LENGTH / 2, x2 + 0.18, y + PAIR_LENGTH / 2)
            x = left if gate == "bl" else right
            pen.rect(floorplan.GATPOLY, x, y - 0.065, centre, y + 0.065)
            pen.centred(floorplan.GATPOLY, x, y, 0.30, 0.30)
            pen.contact(x, y)
        else:
            pen.rect(floorplan.GATPOLY, 2.71, y - PAIR_LENGTH / 2, mirror(2.71), y + PAIR_LENGTH / 2)
            for x in (2.86, mirror(2.86)):
                pen.contact(x, y)
                pen.rect(floorplan.METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    for y, net in zip(diffusions, PAIR_NETS):
        for x in (3.43, 3.77):
            pen.contact(x, y)
        # each strip ends at its contacts or via, clear of the bitline straps
        x_left = 3.035 if net == "db" else 3.3
        x_right = mirror(3.035) if net == "dr" else mirror(3.3)
        pen.rect(floorplan.METAL1, x_left, y - 0.105, x_right, y + 0.105)
        track = {"tail": centre, "db": 3.18, "dr": 4.02}.get(net)
        if track:
            pen.via1(track, y, lower=None, upper=None)
    pen.rect(floorplan.METAL1, centre - 0.08, diffusions[1], centre + 0.08, diffusions[0])
    pen.rect(floorplan.METAL1, centre - 0.08, diffusions[-1], centre + 0.08, diffusions[-2])

    # outer strips to vss: the top one to the middle line, the bottom one out to the left edge line,
    # since the tail line runs down the middle there
    pen.via1(centre, diffusions[0], lower=None, upper=None)
    pen.rect(floorplan.METAL1, LEFT + 0.02, diffusions[-1] - 0.105, mirror(2.0), diffusions[-1] + 0.105)
    pen.rect(floorplan.METAL2, LEFT, diffusions[-1] - 0.145, LEFT + 0.25, diffusions[-1] + 0.145)
    pen.rect(floorplan.METAL1, LEFT + 0.02, diffusions[-1] - 0.145, LEFT + 0.23, diffusions[-1] + 0.145)
    pen.via1(LEFT + 0.125, diffusions[-1], lower=None, upper=None)

    # dummies tied to the outer strips, away from the bl fingers
    for x in (2.86, mirror(2.86)):
        pen.rect(floorplan.METAL1, x - 0.08, gates[1] - 0.13, x + 0.08, diffusions[0])
        pen.rect(floorplan.METAL1, x - 0.08, diffusions[-1], x + 0.08, gates[-2] + 0.13)
    for y in (diffusions[0], diffusions[-1]):
        pen.rect(floorplan.METAL1, 2.78, y - 0.105, mirror(2.78), y + 0.105)

    # gate straps take the bitlines down the pair, equal on both sides
    for x in (left, right):
        pen.rect(floorplan.METAL1, x - 0.11, diffusions[-2] + 0.17, x + 0.11, Y_BITLINE_END + 0.29)
        pen.via1(x, Y_BITLINE_END + 0.145, lower=None, upper=None)

    # pair nodes on metal2, db and dr matched
    pen.vline(floorplan.METAL2, centre, Y_S2 - 0.145, diffusions[PAIR_NETS.index("tail")] + 0.145, 0.2)
    for x in (3.18, 4.02):
        pen.vline(floorplan.METAL2, x, Y_S3 - 0.145, diffusions[PAIR_NETS.index("db")] + 0.145, 0.2)

    # tail, two fingers about the axis
    tail = pen.mos(Y_S2, [(TAIL_X, TAIL_LENGTH, TAIL_FINGER), (mirror(TAIL_X), TAIL_LENGTH, TAIL_FINGER)],
                   ["c", centre, "c"])
    pen.rect(floorplan.METAL1, centre - 0.18, Y_S2 - 0.15, centre + 0.18, Y_S2 + 0.15)
    pen.via1(centre, Y_S2, lower=None, upper=None)
    for x in (tail[0], tail[2]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_S2, x + 0.08, Y_RS1)
    for x in (TAIL_X, mirror(TAIL_X)):
        pen.rect(floorplan.GATPOLY, x - TAIL_LENGTH / 2, Y_TAIL_BAR, x + TAIL_LENGTH / 2, Y_S2)
    pen.rect(floorplan.GATPOLY, TAIL_X - TAIL_LENGTH / 2, Y_TAIL_BAR - 0.07, mirror(TAIL_X - TAIL_LENGTH / 2),
             Y_TAIL_BAR + 0.15)
    pen.centred(floorplan.GATPOLY, centre, Y_TAIL_BAR, 0.30, 0.30)
    pen.contact(centre, Y_TAIL_BAR)
    pen.rect(floorplan.METAL1, centre - 0.105, Y_TAIL_VIA - 0.145, centre + 0.105, Y_TAIL_BAR + 0.08)
    pen.rect(floorplan.METAL1, centre - 0.13, Y_TAIL_BAR - 0.08, centre + 0.13, Y_TAIL_BAR + 0.08)
    pen.via1(centre, Y_TAIL_VIA, lower=None, upper=None)
    pen.vline(floorplan.METAL2, centre, Y_SAE - 0.145, Y_TAIL_VIA + 0.145, 0.2)
    pen.via2(centre, Y_SAE, lower=None, upper=None)

    # latch nmos, mirrored, sources on db and dr
    latch_b = pen.mos(Y_S3, [(2.84, 0.3, 1.0)], ["c", 3.18])
    latch_r = pen.mos(Y_S3, [(4.36, 0.3, 1.0)], [4.02, "c"])
    for x in (3.18, 4.02):
        pen.via1(x, Y_S3, upper=None)

    # latch and reset pmos
    latch_pb = pen.mos(Y_S4, [(2.3, 0.13, 0.2), (2.84, 0.13, 0.3)], ["c", "c", "c"])
    latch_pr = pen.mos(Y_S4, [(4.36, 0.13, 0.3), (4.9, 0.13, 0.2)], ["c", "c", "c"])
    for x in latch_pb[0::2] + latch_pr[0::2]:
        pen.rect(floorplan.METAL1, x - 0.08, Y_RS2, x + 0.08, Y_S4)

    # cross coupling, with the out and outb gates running on through the rail into the q latch
    for x, y_contact, x_contact in ((2.84, Y_OUT, 3.18), (4.36, Y_OUTB, 4.02)):
        pen.rect(floorplan.GATPOLY, x - 0.15, Y_S4 + 0.25, x + 0.15, Y_S3)
        jog = OUT_JOG if x < centre else -OUT_JOG
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_OUT_JOG - 0.065, x + 0.065, Y_S4)
        pen.rect(floorplan.GATPOLY, min(x, x + jog) - 0.065, Y_OUT_JOG - 0.065, max(x, x + jog) + 0.065,
                 Y_OUT_JOG + 0.065)
        pen.rect(floorplan.GATPOLY, x + jog - 0.065, Y_QN - 0.33, x + jog + 0.065, Y_OUT_JOG + 0.065)
        pen.rect(floorplan.GATPOLY, min(x - 0.15, x_contact - 0.15), y_contact - 0.15,
               max(x + 0.15, x_contact + 0.15), y_contact + 0.15)
        pen.contact(x_contact, y_contact)
    pen.rect(floorplan.METAL1, 3.05, Y_OUT - 0.08, latch_r[1] + 0.08, Y_OUT + 0.08)
    pen.rect(floorplan.METAL1, latch_b[0] - 0.08, Y_OUTB - 0.08, 4.15, Y_OUTB + 0.08)
    pen.rect(floorplan.METAL1, latch_b[0] - 0.08, Y_S4, latch_pb[1] + 0.08, Y_S3)
    pen.rect(floorplan.METAL1, latch_pr[1] - 0.08, Y_S4, latch_r[1] + 0.08, Y_S3)

    # sae to the reset gates
    for x_gate, x_contact in ((2.3, 2.44), (4.9, mirror(2.44))):
        pen.rect(floorplan.GATPOLY, x_gate - 0.065, Y_RESET_CONTACT, x_gate + 0.065, Y_S4)
        pen.centred(floorplan.GATPOLY, x_contact, Y_RESET_CONTACT, 0.30, 0.30)
        pen.contact(x_contact, Y_RESET_CONTACT)
        pen.rect(floorplan.METAL1, x_contact - 0.13, Y_RESET_CONTACT - 0.08, x_contact + 0.13, Y_RESET_CONTACT + 0.08)
        pen.rect(floorplan.METAL1, x_contact - 0.105, Y_SAE - 0.145, x_contact + 0.105, Y_RESET_CONTACT)
        pen.via1(x_contact, Y_SAE, lower=None, upper=(0.2, 0.76))
        pen.via2(x_contact, Y_SAE, lower=None, upper=None)

    # wells, implant and ties
    pen.rect(floorplan.PSD, 1.685, Y_S4 - 0.45, 5.515, Y_S4 + 0.45)
    pen.vss_rail(Y_RS1)
    pen.vss_stack(LEFT + 0.125, Y_RS1)
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_RS1, substrate=True)


def draw_q_latch(pen):
    # pmos: nor and reset inverter on the left, mirrored on the right
    qb, reset, out = LATCH_GATES
    nor_pa = pen.mos(Y_QP, [(qb, 0.13, 0.6), (reset, 0.13, 0.6), (out, 0.13, 0.6)], ["c", None, "c", "c"])
    nor_pb = pen.mos(Y_QP, [(mirror(x), 0.13, 0.6) for x in (out, reset, qb)], ["c", "c", None, "c"])

    # nmos
    left_n = pen.mos(Y_QN, [(qb, 0.13, 0.15), (reset, 0.13, 0.3), (out, 0.13, 0.3)], ["c", "c", "c", "c"])
    right_n = pen.mos(Y_QN, [(mirror(out), 0.13, 0.3), (mirror(reset), 0.13, 0.3), (mirror(qb), 0.13, 0.15)],
                      ["c", "c", "c", "c"])

    # supplies
    for x in (nor_pa[2], nor_pb[1]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_QP, x + 0.08, Y_RS2)
    for x in (left_n[0], left_n[2], right_n[1], right_n[3]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RBOT, x + 0.08, Y_QN)

    # gates that run from the p row to the n row
    for x in (qb, reset, mirror(reset), mirror(qb)):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_QN, x + 0.065, Y_QP)

    # outputs of the inverters, set and reset to their nor gates
    for x in (nor_pa[3], nor_pb[0]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_QN, x + 0.08, Y_QP)
    for x_gate, x_node in ((reset, nor_pa[3]), (mirror(reset), nor_pb[0])):
        pen.centred(floorplan.GATPOLY, x_gate, Y_LATCH_RESET, 0.30, 0.30)
        pen.contact(x_gate, Y_LATCH_RESET)
        pen.rect(floorplan.METAL1, min(x_gate, x_node) - 0.13, Y_LATCH_RESET - 0.08, max(x_gate, x_node) + 0.13,
                 Y_LATCH_RESET + 0.08)

    # nor outputs, qi on the left and qb on the right
    for p_node, n_node in ((nor_pa[0], left_n[1]), (nor_pb[3], right_n[2])):
        pen.rect(floorplan.METAL1, p_node - 0.08, Y_LATCH_NODE, p_node + 0.08, Y_QP)
        pen.rect(floorplan.METAL1, n_node - 0.08, Y_QN, n_node + 0.08, Y_LATCH_NODE)
        pen.rect(floorplan.METAL1, min(p_node, n_node) - 0.13, Y_LATCH_NODE - 0.105, max(p_node, n_node) + 0.13,
                 Y_LATCH_NODE + 0.105)

    # qi to the right nor over the lane above the p row
    qi_gate = mirror(qb)
    pen.via1(QI_X, Y_LATCH_NODE, lower=None, upper=None)
    pen.vline(floorplan.METAL2, QI_X, Y_LATCH_NODE - 0.145, Y_QI_LANE + 0.1, 0.2)
    pen.hline(floorplan.METAL2, QI_X - 0.1, mirror(QI_X) + 0.1, Y_QI_LANE, 0.2)
    pen.via1(mirror(QI_X), Y_QI_LANE, lower=None)
    pen.rect(floorplan.METAL1, qi_gate - 0.13, Y_QI_LANE - 0.145, mirror(QI_X) + 0.105, Y_QI_LANE + 0.145)
    pen.rect(floorplan.GATPOLY, qi_gate - 0.065, Y_QP, qi_gate + 0.065, Y_QI_LANE)
    pen.centred(floorplan.GATPOLY, qi_gate, Y_QI_LANE, 0.30, 0.30)
    pen.contact(qi_gate, Y_QI_LANE)

    # qb to the left nor over the lane below the n row
    via = qb + 0.29
    pen.via1(mirror(QI_X), Y_LATCH_NODE, lower=None, upper=None)
    pen.vline(floorplan.METAL2, mirror(QI_X), Y_QB_GATE - 0.1, Y_LATCH_NODE + 0.145, 0.2)
    pen.hline(floorplan.METAL2, via - 0.145, mirror(QI_X) + 0.1, Y_QB_ROUTE, 0.2)
    pen.via1(via, Y_QB_ROUTE, lower=None, upper=None)
    pen.rect(floorplan.METAL1, via - 0.105, Y_QB_ROUTE - 0.145, via + 0.105, Y_QB_LANE + 0.13)
    pen.rect(floorplan.GATPOLY, qb - 0.065, Y_QB_LANE, qb + 0.065, Y_QN)
    pen.rect(floorplan.GATPOLY, qb - 0.065, Y_QB_LANE - 0.15, via + 0.15, Y_QB_LANE + 0.15)
    pen.contact(via, Y_QB_LANE)

    # wells, implant and ties
    pen.rect(floorplan.NWELL, LEFT, WELL_S[1], RIGHT, WELL_S[0])
    pen.rect(floorplan.PSD, LEFT, Y_QP - 0.8, RIGHT, Y_QP + 0.8)
    for x1, x2 in ((LEFT + 0.25, 2.7), (2.98, 4.22), (4.5, RIGHT - 0.25)):
        pen.tap(x1, x2, Y_RS2, substrate=False)
    pen.rail(Y_RS2)
    pen.vdd_stack(GAP_LEFT, Y_RS2)

    # The right edge and the left strip carry qb and qi here, so the stack to the vss strap stands
    # on its own pad under the strap.
    pen.vss_rail(Y_RBOT, offset=None)
    pen.lift(VSS_STRAP, Y_RBOT)
    pen.vss_stack(VSS_STRAP, Y_RBOT)
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_RBOT, substrate=True)


def draw_output_buffer(pen):
    # output buffer on qb and a dummy on qi, so both latch nodes carry the same load
    for y, width in ((Y_BN, 0.3), (Y_BP, 0.6)):
        buffer = pen.mos(y, [(3.315, 0.13, width), (3.885, 0.13, width)], ["c", "c", "c"])
    for x in (3.315, 3.885):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_BP, x + 0.065, Y_BN)
    for x in (buffer[0], buffer[2]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_BP, x + 0.08, Y_BN)
    pen.rect(floorplan.METAL1, buffer[1] - 0.08, Y_BN, buffer[1] + 0.08, Y_RBOT)
    pen.rect(floorplan.METAL1, buffer[1] - 0.08, Y_RV, buffer[1] + 0.08, Y_BP)

    # qi comes down on metal3 from the latch, qb on metal2
    pen.via2(QI_X, Y_LATCH_NODE, lower=None, upper=None)
    pen.rect(floorplan.METAL3, QI_X - 0.1, Y_QI_GATE - 0.145, QI_X + 0.1, Y_LATCH_NODE + 0.145)
    pen.rect(floorplan.METAL3, QI_X - 0.1, Y_QI_GATE - 0.145, 3.45 + 0.1, Y_QI_GATE + 0.145)
    pen.rect(floorplan.GATPOLY, 3.25, Y_QI_GATE - 0.065, 3.45, Y_QI_GATE + 0.065)
    pen.poly_contact(3.45, Y_QI_GATE, metal=(0.26, 0.36))
    pen.lift(3.45, Y_QI_GATE)
    pen.hline(floorplan.METAL2, 3.65, mirror(QI_X) + 0.1, Y_QB_GATE, 0.29)
    pen.rect(floorplan.GATPOLY, 3.75, Y_QB_GATE - 0.065, 3.95, Y_QB_GATE + 0.065)
    pen.poly_contact(3.75, Y_QB_GATE, metal=(0.26, 0.36))
    pen.via1(3.75, Y_QB_GATE, upper=None)

    # q to its pin
    pen.rect(floorplan.METAL1, buffer[2] - 0.08, Y_Q - 0.08, Q_X + 0.105, Y_Q + 0.08)
    pen.via1(Q_X, Y_Q, upper=None)

    # wells, implant and ties
    pen.rect(floorplan.NWELL, LEFT, WELL_B[1], RIGHT, WELL_B[0])
    pen.rect(floorplan.PSD, 2.73, Y_BP - 0.6, 4.47, Y_BP + 0.6)
    pen.rail(Y_RV)
    pen.tap(LEFT + 0.25, RIGHT - 0.25, Y_RV, substrate=False)
    pen.vdd_stack(VDD_STRAP, Y_RV)


def draw_tracks(pen):
    bottom = BOTTOM + DROP + AMP
    bitline_end = Y_BITLINE_END + DROP + AMP

    # vss at the edges, halves shared with the neighbours
    pen.rect(floorplan.METAL2, LEFT, bottom, LEFT + floorplan.M2_VSS_LEFT[1] / 2, 0.0)
    pen.rect(floorplan.METAL2, RIGHT - floorplan.M2_VSS_RIGHT[1] / 2, bottom, RIGHT, 0.0)

    # bitlines between vss lines down to the pair, each brought over from its array track
    array = {name: LEFT + track[0] for name, track in (("bl", floorplan.M2_BL), ("mid", floorplan.M2_VSS_MID),
                                                        ("rbl", floorplan.M2_RBL))}
    for x, jog, name in ((BL_X, Y_JOG_BL, "bl"), (MID_X, Y_JOG_MID, "mid"), (RBL_X, Y_JOG_RBL, "rbl")):
        width = 0.3
        pen.vline(floorplan.METAL2, array[name], jog, 0.0, width)
        pen.hline(floorplan.METAL2, min(x, array[name]) - width / 2, max(x, array[name]) + width / 2, jog, width)
        pen.vline(floorplan.METAL2, x, bitline_end, jog, width)

    # d from its pin up to the write logic on metal4, q down to its pin
    y_stack = Y_Q + DROP + AMP
    pen.vline(floorplan.METAL2, D_X, bottom, y_stack + 0.19, 0.2)
    pen.via2(D_X, y_stack, lower=(0.2, 0.38), upper=(0.2, 0.75))
    pen.via3(D_X, y_stack, lower=None)
    pen.vline(floorplan.METAL4, D_X, y_stack - 0.145, Y_D + 0.145, 0.2)
    pen.vline(floorplan.METAL2, Q_X, bottom, y_stack + 0.145, 0.2)

    # control lines and supply straps run the full width and height
    for y in (Y_PRE + DROP, Y_W, Y_SAE + DROP + AMP):
        pen.hline(floorplan.METAL3, LEFT, RIGHT, y, floorplan.M3_WIDTH)
    for x, width in ((VDD_STRAP, floorplan.M4_VDD[0][1]), (VSS_STRAP, floorplan.M4_VSS[1])):
        pen.vline(floorplan.METAL4, x, bottom, 0.0, width)


def draw(layout):
    cell = layout.create_cell(CELL)
    upper = Pen(cell)
    driver = Pen(cell, dy=DROP)
    amplifier = Pen(cell, dy=DROP + AMP)
    draw_line_load(upper)
    draw_write_logic(upper)
    draw_driver_and_precharge(driver)
    draw_bleeds(driver)
    draw_sense_amplifier(amplifier)
    draw_q_latch(amplifier)
    draw_output_buffer(amplifier)
    draw_tracks(upper)

    def port(layer, x1, y1, x2, y2):
        return layer, round(x1 - LEFT, 4), round(y1, 4), round(x2 - LEFT, 4), round(y2, 4)

    bottom = BOTTOM + DROP + AMP
    ports = {
        "bl": port(floorplan.METAL2, LEFT + 2.25, -0.3, LEFT + 2.55, 0.0),
        "rbl": port(floorplan.METAL2, LEFT + 3.51, -0.3, LEFT + 3.81, 0.0),
        "pre_b": port(floorplan.METAL3, LEFT, Y_PRE + DROP - 0.1, LEFT + 0.3, Y_PRE + DROP + 0.1),
        "wden": port(floorplan.METAL3, LEFT, Y_W - 0.1, LEFT + 0.3, Y_W + 0.1),
        "sae": port(floorplan.METAL3, LEFT, Y_SAE + DROP + AMP - 0.1, LEFT + 0.3, Y_SAE + DROP + AMP + 0.1),
        "d": port(floorplan.METAL2, D_X - 0.1, bottom, D_X + 0.1, bottom + 0.3),
        "q": port(floorplan.METAL2, Q_X - 0.1, bottom, Q_X + 0.1, bottom + 0.3),
        "vdd": port(floorplan.METAL4, VDD_STRAP - 0.3, -1.0, VDD_STRAP + 0.3, -0.4),
        "vss": port(floorplan.METAL4, VSS_STRAP - 0.3, -1.0, VSS_STRAP + 0.3, -0.4),
    }
    return cell, ports


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    for name, (layer, x1, y1, x2, y2) in ports.items():
        floorplan.label(cell, layer, x1, y1, x2, y2, name)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: periphery.py OUT.gds")
    main(sys.argv[1])
