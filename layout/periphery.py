"""Drawn periphery of one column: line load, precharge, write driver, sense amplifier and Q latch."""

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

# metal2 tracks left of bl (centre x), mirrored right of rbl
D_TRACK = 0.56
PAD_TRACK = 0.97
STACK_TRACK = 1.38
SHIELD_TRACK = 1.79

# metal2 vias between bl and the middle vss line, as far from bl as the rules allow
INNER_TRACK = 3.14

# rail and row heights (centre y), top to bottom
Y_LOAD = -1.05
Y_LOAD_GATE = -2.03
Y_LOAD_BOTTOM = -2.2
Y_WDENB_LANE = -2.6
Y_N1 = -3.55
Y_C1 = -4.35
Y_P1 = -5.35
Y_RA = -6.25
Y_HOLD = -6.66
Y_P2 = -7.25
Y_BAR = -7.775
Y_WDEN = -7.65
Y_PRE = -8.3
Y_WDEN_CONTACT = -8.2
Y_N2 = -8.65
Y_D_CONTACT = -9.1
Y_D_VIA = -9.45
Y_RB = -9.95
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
BOTTOM = -31.05

# nwell bands (top, bottom)
WELL_P = (-4.5, -7.9)
WELL_S = (-24.60, -28.70)

# line load, two fingers each side of the axis
LOAD_GATES = (1.02, 2.4)
LOAD_LENGTH = 1.0
LOAD_FINGER = 0.65

# bleed switches under the precharge bar, their gate hanging from its middle
SWITCH_X = 3.255
Y_SWITCH = -9.1
Y_SWITCH_TOP = Y_SWITCH + 0.285
Y_SWITCH_BOTTOM = Y_SWITCH - 0.285
WELL_SWITCH = (2.795, Y_SWITCH - 0.745)

# the switch node passes under the bitline on poly, clear of the nand gates
BRIDGE = (1.45, 2.69)
Y_BRIDGE = -9.4
BRIDGE_CONTACT = (2.85, -8.7)

# long bleed devices beside the pair, channel running down from the switch node
BLEED_LENGTH = 4.0
BLEED_WIDTH = 0.15
Y_BLEED_NODE = -10.8
Y_BLEED_GATE = -14.87
Y_BLEED_SOURCE = -15.24
Y_BLEED_TIE = -15.76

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
    return round(floorplan.WIDTH - x, 4)


class Pen:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        floorplan.box(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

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
        self.hline(floorplan.METAL1, 0.0, floorplan.WIDTH, y, width)

    def vss_rail(self, y, shields=False, middle=False, offset=-0.45):
        self.rail(y)
        self.rect(floorplan.METAL2, 0.0, y - 0.15, 0.25, y + 0.15)
        self.via1(0.125, y, lower=None, upper=None)

        # The right edge line is shared with the next column's left one, whose via sits on this
        # rail, so this column's via is moved off the rail to keep the two apart.
        right = floorplan.WIDTH - 0.125
        self.rect(floorplan.METAL1, floorplan.WIDTH - 0.25, min(y, y + offset - 0.145),
                  floorplan.WIDTH, max(y, y + offset + 0.145))
        self.rect(floorplan.METAL2, floorplan.WIDTH - 0.25, y + offset - 0.145, floorplan.WIDTH, y + offset + 0.145)
        self.via1(right, y + offset, lower=None, upper=None)
        if shields:
            for x in (SHIELD_TRACK, mirror(SHIELD_TRACK)):
                self.via1(x, y, lower=None, upper=None)
        if middle:
            self.via1(floorplan.M2_VSS_MID[0], y, lower=None, upper=None)

    def vss_stack(self, y, x=None):
        """Via stack from the rail to the vss strap, over a metal3 bar where the rail's via lies elsewhere."""
        strap = floorplan.M4_VSS[0]
        x = strap if x is None else x
        if x == strap:
            # a pad upright, clear of the switch nodes beside it, with the area that metal3 needs
            self.via2(x, y, lower=None, upper=(0.2, 0.75))
        else:
            self.via2(x, y, lower=None, upper=None)
            self.rect(floorplan.METAL3, x - 0.1, y - 0.145, strap + 0.1, y + 0.145)
        self.via3(strap, y, lower=None)

    def vdd_stack(self, x, y, vertical_pad):
        # a flat metal2 pad would reach the shield, so upright ones are used beside it
        strap = min(floorplan.M4_VDD, key=lambda item: abs(item[0] - x))[0]
        if vertical_pad:
            self.via1(x, y, lower=None, upper=(0.2, 0.76))
        else:
            self.via1(x, y, lower=None, upper=None)
            left = x - 0.51 if x < floorplan.WIDTH / 2 else x - 0.12
            self.rect(floorplan.METAL2, left, y - 0.145, left + 0.63, y + 0.145)
        self.via2(x, y, lower=None, upper=None)
        self.rect(floorplan.METAL3, strap - 0.3, y - 0.145, strap + 0.3, y + 0.145)
        self.via3(x, y, lower=None)


def draw_precharge_and_driver(pen):
    # boundary rail, shared with the array above, whose vias sit on its half
    pen.rail(-0.15)
    pen.rect(floorplan.METAL1, 3.455, -0.545, 3.745, -0.3)
    pen.via1(floorplan.M2_VSS_MID[0], -0.4, lower=None, upper=None)

    # nmos row: nor, write pull-down, rbl balance, enable inverter
    nor_n = pen.mos(Y_N1, [(1.035, 0.13, 0.15), (1.605, 0.13, 0.15)], ["c", "c", "c"])
    pull = pen.mos(Y_N1, [(2.655, 0.13, 1.0)], [2.4, "c"])
    balance_n = pen.mos(Y_N1, [(4.545, 0.13, 0.85)], ["c", 4.8])
    inverter_n = pen.mos(Y_N1, [(5.785, 0.13, 0.15)], ["c", "c"])

    # pmos row: nor, hold, rbl balance, enable inverter
    nor_p = pen.mos(Y_P1, [(1.035, 0.13, 0.6), (1.605, 0.13, 0.6)], ["c", None, "c"])
    hold = pen.mos(Y_P1, [(2.655, 0.13, 0.8)], [2.4, "c"])
    balance_p = pen.mos(Y_P1, [(4.545, 0.13, 0.8)], ["c", 4.8])
    inverter_p = pen.mos(Y_P1, [(5.785, 0.13, 0.3)], ["c", "c"])

    # pmos row: hold nand, precharge, equaliser
    nand_p = pen.mos(Y_P2, [(1.035, 0.13, 0.15), (1.605, 0.13, 0.15), (2.145, 0.13, 0.6), (3.6, 0.13, 0.3),
                         (5.055, 0.13, 0.6)], ["c", "c", "c", 2.4, 4.8, "c"])

    # nmos row: hold nand
    nand_n = pen.mos(Y_N2, [(1.035, 0.13, 0.4), (1.605, 0.13, 0.4)], ["c", None, "c"])

    # wells, implant and ties
    pen.rect(floorplan.NWELL, 0.0, WELL_P[1], floorplan.WIDTH, WELL_P[0])
    pen.rect(floorplan.PSD, 0.45, Y_P1 - 0.7, 6.37, Y_P1 + 0.7)
    pen.rect(floorplan.PSD, 0.42, Y_P2 - 0.6, 5.64, Y_P2 + 0.6)
    for x1, x2 in ((0.3, 1.1), (2.8, 4.3), (4.8, 6.9)):
        pen.tap(x1, x2, Y_RA, substrate=False)
    # the switch well below the bar splits the tie
    for x1, x2 in ((0.3, 2.5), (mirror(2.5), 6.9)):
        pen.tap(x1, x2, Y_RB, substrate=True)

    # supplies
    pen.rail(Y_RA)
    pen.vss_rail(Y_RB, shields=True, middle=True)
    pen.vss_stack(Y_RB)
    for x in (STACK_TRACK, mirror(STACK_TRACK)):
        pen.vdd_stack(x, Y_RA, vertical_pad=True)
    straps = [nor_n[0], nor_n[2], pull[1], balance_n[0], inverter_n[1]]
    for x in straps:
        pen.rect(floorplan.METAL1, x - 0.08, Y_N1, x + 0.08, -0.15)
    for x in (nor_p[0], hold[1], balance_p[0], inverter_p[1]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RA, x + 0.08, Y_P1)
    for x in (nand_p[0], nand_p[2], nand_p[5]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_P2, x + 0.08, Y_RA)
    pen.rect(floorplan.METAL1, nand_n[2] - 0.08, Y_RB, nand_n[2] + 0.08, Y_N2)

    # vss beside rbl, matching the nand's strap and the ngate route beside bl
    x = mirror(nand_n[2])
    pen.rect(floorplan.METAL1, x - 0.08, Y_RB, x + 0.08, Y_N2 + 0.13)

    # bitlines on the drains
    for y in (Y_N1, Y_P1):
        pen.via1(floorplan.M2_BL[0], y, upper=None)
        pen.via1(floorplan.M2_RBL[0], y, upper=None)
    for x in (floorplan.M2_BL[0], floorplan.M2_RBL[0]):
        pen.via1(x, Y_P2, lower=(0.21, 0.7), upper=None)

    # rbl balance gates, vss in the channel and vdd under the rail
    pen.poly_contact(4.545, Y_C1)
    pen.rect(floorplan.GATPOLY, 4.48, Y_C1, 4.61, Y_N1)
    pen.rect(floorplan.METAL1, balance_n[0] - 0.08, Y_C1 - 0.08, balance_n[0] + 0.08, Y_N1)
    pen.rect(floorplan.METAL1, balance_n[0] - 0.08, Y_C1 - 0.08, mirror(2.215), Y_C1 + 0.08)
    pen.rect(floorplan.GATPOLY, 4.48, Y_RA, 4.61, Y_P1)
    pen.centred(floorplan.GATPOLY, 4.545, Y_RA, 0.30, 0.30)
    pen.contact(4.545, Y_RA)

    # nor: d from the left, wdenb over the top lane, ngate to the pull-down
    pen.rect(floorplan.GATPOLY, 0.97, Y_P1, 1.10, Y_N1)
    pen.rect(floorplan.GATPOLY, 0.70, Y_C1 - 0.15, 1.10, Y_C1 + 0.15)
    pen.contact(0.85, Y_C1)
    pen.via1(D_TRACK, Y_C1, upper=None)
    pen.rect(floorplan.METAL1, D_TRACK - 0.105, Y_C1 - 0.08, 0.98, Y_C1 + 0.08)
    pen.rect(floorplan.GATPOLY, 1.54, Y_P1, 1.67, Y_WDENB_LANE)
    pen.rect(floorplan.GATPOLY, 1.54, Y_WDENB_LANE - 0.075, 5.65, Y_WDENB_LANE + 0.075)
    pen.poly_contact(inverter_n[0], Y_WDENB_LANE)
    pen.rect(floorplan.METAL1, inverter_n[0] - 0.08, Y_N1, inverter_n[0] + 0.08, Y_WDENB_LANE)
    pen.rect(floorplan.METAL1, nor_n[1] - 0.08, Y_C1, nor_n[1] + 0.08, Y_N1)
    pen.rect(floorplan.METAL1, nor_p[2] - 0.08, Y_P1, nor_p[2] + 0.08, Y_C1)
    pen.rect(floorplan.METAL1, nor_n[1] - 0.08, Y_C1 - 0.08, 2.785, Y_C1 + 0.08)
    pen.rect(floorplan.GATPOLY, 2.59, Y_C1, 2.72, Y_N1)
    pen.poly_contact(2.655, Y_C1, metal=(0.16, 0.16))

    # enable inverter: wden from the right pad track, wdenb between the rows
    pen.rect(floorplan.METAL1, inverter_n[0] - 0.08, Y_P1, inverter_p[0] + 0.08, Y_N1)
    pen.rect(floorplan.GATPOLY, 5.72, Y_P1, 5.85, Y_N1)
    pen.rect(floorplan.GATPOLY, 5.72, Y_C1 - 0.15, 6.20, Y_C1 + 0.15)
    pen.contact(6.05, Y_C1)
    pen.rect(floorplan.METAL1, 5.92, Y_C1 - 0.08, mirror(PAD_TRACK) + 0.105, Y_C1 + 0.08)
    pen.via1(mirror(PAD_TRACK), Y_C1, upper=None)
    pen.vline(floorplan.METAL2, mirror(PAD_TRACK), Y_WDEN - 0.145, Y_C1 + 0.145, 0.2)
    pen.via2(mirror(PAD_TRACK), Y_WDEN, lower=None, upper=None)

    # hold gate under the vdd rail to the nand output
    pen.rect(floorplan.GATPOLY, 2.59, Y_RA - 0.075, 2.72, Y_P1)
    pen.rect(floorplan.GATPOLY, 1.245, Y_RA - 0.075, 2.72, Y_RA + 0.075)
    pen.rect(floorplan.GATPOLY, 1.245, Y_HOLD, 1.395, Y_RA + 0.075)
    pen.poly_contact(1.32, Y_HOLD)
    pen.rect(floorplan.METAL1, 1.24, Y_BAR - 0.08, 1.40, Y_HOLD)
    pen.rect(floorplan.METAL1, nand_n[0] - 0.08, Y_BAR - 0.08, 1.40, Y_BAR + 0.08)
    pen.rect(floorplan.METAL1, nand_n[0] - 0.08, Y_N2, nand_n[0] + 0.08, Y_BAR)

    # nand wden from the left pad track
    pen.rect(floorplan.GATPOLY, 1.54, Y_N2, 1.67, Y_P2)
    pen.centred(floorplan.GATPOLY, 1.605, Y_WDEN_CONTACT, 0.30, 0.30)
    pen.contact(1.605, Y_WDEN_CONTACT)
    pen.rect(floorplan.METAL1, STACK_TRACK - 0.145, Y_WDEN_CONTACT - 0.105, 1.735, Y_WDEN_CONTACT + 0.105)
    pen.via1(STACK_TRACK, Y_WDEN_CONTACT, lower=None, upper=None)
    pen.vline(floorplan.METAL2, STACK_TRACK, Y_WDEN_CONTACT - 0.145, Y_WDEN + 0.145, 0.2)
    pen.via2(STACK_TRACK, Y_WDEN, lower=None, upper=None)

    # nand d over the lane below the nmos row
    pen.rect(floorplan.GATPOLY, 0.97, Y_D_CONTACT, 1.10, Y_P2)
    pen.rect(floorplan.GATPOLY, 0.41, Y_D_CONTACT - 0.075, 1.10, Y_D_CONTACT + 0.075)
    pen.centred(floorplan.GATPOLY, D_TRACK, Y_D_CONTACT, 0.30, 0.30)
    pen.contact(D_TRACK, Y_D_CONTACT)
    pen.rect(floorplan.METAL1, D_TRACK - 0.105, Y_D_VIA - 0.145, D_TRACK + 0.105, Y_D_CONTACT + 0.13)
    pen.via1(D_TRACK, Y_D_VIA, lower=None, upper=None)

    # pre_b: the three precharge gates meet in a bar, fed from both sides of the axis
    for x in (2.145, 3.6, 5.055):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_BAR, x + 0.065, Y_P2)
    pen.rect(floorplan.GATPOLY, 2.08, Y_BAR - 0.075, 5.12, Y_BAR + 0.075)
    for x, fx in ((3.0, lambda x: x), (mirror(3.0), mirror)):
        pen.centred(floorplan.GATPOLY, x, Y_BAR, 0.30, 0.30)
        pen.contact(x, Y_BAR)
        pen.rect(floorplan.METAL1, fx(2.87), Y_BAR - 0.16, fx(INNER_TRACK + 0.15), Y_BAR + 0.16)
        pen.via1(fx(INNER_TRACK), Y_BAR, lower=None, upper=None)
        pen.rect(floorplan.METAL2, fx(INNER_TRACK - 0.1), Y_PRE - 0.145, fx(INNER_TRACK + 0.1), Y_BAR + 0.145)
        pen.via2(fx(INNER_TRACK), Y_PRE, lower=None, upper=None)
    return straps


def draw_line_load(pen, straps):
    # gate capacitors on vss, bl left of the axis and rbl mirrored, each fed straight from its track
    columns = []
    for x_line, gates in ((floorplan.M2_BL[0], LOAD_GATES), (floorplan.M2_RBL[0], sorted(map(mirror, LOAD_GATES)))):
        columns += pen.mos(Y_LOAD, [(x, LOAD_LENGTH, LOAD_FINGER) for x in gates], ["c"] * (len(gates) + 1))
        pen.rect(floorplan.GATPOLY, gates[0] - LOAD_LENGTH / 2, Y_LOAD_GATE - 0.15, gates[-1] + LOAD_LENGTH / 2,
                 Y_LOAD - LOAD_FINGER / 2 - 0.18)
        pen.contact(x_line, Y_LOAD_GATE)
        pen.via1(x_line, Y_LOAD_GATE, lower=(0.32, 0.3), upper=None)

    # The driver's vss straps cross the band to the rail. Each gets a mirrored copy there, and a
    # contact column next to a strap is widened to meet it, so both gates lie under the same metal1.
    straps = sorted(set(straps) | set(map(mirror, straps)))
    for x in columns:
        near = [strap for strap in straps if abs(strap - x) < 0.34]
        x1, x2 = min([x] + near) - 0.08, max([x] + near) + 0.08
        pen.rect(floorplan.METAL1, x1, Y_LOAD_BOTTOM if near else Y_LOAD, x2, -0.15)
    for x in straps:
        pen.rect(floorplan.METAL1, x - 0.08, Y_LOAD_BOTTOM, x + 0.08, -0.15)


def draw_switch(pen, fx):
    # channel running down across the shared gate
    pen.rect(floorplan.ACTIV, fx(SWITCH_X - 0.075), Y_SWITCH_BOTTOM, fx(SWITCH_X + 0.075), Y_SWITCH_TOP)
    for y in (Y_SWITCH_TOP, Y_SWITCH_BOTTOM):
        pen.centred(floorplan.ACTIV, fx(SWITCH_X), y, 0.30, 0.30)
        pen.contact(fx(SWITCH_X), y)

    # node to the long device, under the bitline on poly
    left, right = BRIDGE
    pen.rect(floorplan.METAL1, fx(BRIDGE_CONTACT[0] - 0.08), Y_SWITCH_TOP - 0.13, fx(SWITCH_X + 0.08),
             BRIDGE_CONTACT[1] + 0.13)
    pen.centred(floorplan.GATPOLY, fx(BRIDGE_CONTACT[0]), BRIDGE_CONTACT[1], 0.30, 0.30)
    pen.contact(fx(BRIDGE_CONTACT[0]), BRIDGE_CONTACT[1])
    pen.rect(floorplan.GATPOLY, fx(right - 0.065), BRIDGE_CONTACT[1] - 0.065, fx(BRIDGE_CONTACT[0]),
             BRIDGE_CONTACT[1] + 0.065)
    pen.rect(floorplan.GATPOLY, fx(right - 0.065), Y_BRIDGE - 0.065, fx(right + 0.065), BRIDGE_CONTACT[1] + 0.065)
    pen.rect(floorplan.GATPOLY, fx(left), Y_BRIDGE - 0.065, fx(right + 0.065), Y_BRIDGE + 0.065)
    pen.centred(floorplan.GATPOLY, fx(left), Y_BRIDGE, 0.30, 0.30)
    pen.contact(fx(left), Y_BRIDGE)
    pen.rect(floorplan.METAL1, fx(STACK_TRACK - 0.105), Y_BRIDGE - 0.15, fx(left + 0.13), Y_BRIDGE + 0.15)
    pen.via1(fx(STACK_TRACK), Y_BRIDGE, lower=None, upper=None)

    # pair node down to the pair's top drain on metal3, away from the bitline
    y_drain = pair_rows()[0][PAIR_NETS.index("db")]
    pen.rect(floorplan.METAL1, fx(INNER_TRACK - 0.105), Y_SWITCH_BOTTOM - 0.155, fx(SWITCH_X + 0.08),
             Y_SWITCH_BOTTOM + 0.155)
    pen.via1(fx(INNER_TRACK), Y_SWITCH_BOTTOM, lower=None, upper=(0.2, 0.76))
    pen.via2(fx(INNER_TRACK), Y_SWITCH_BOTTOM, lower=None, upper=None)
    pen.rect(floorplan.METAL3, fx(3.04), y_drain - 0.145, fx(3.28), Y_SWITCH_BOTTOM + 0.145)
    pen.via2(fx(3.18), y_drain, lower=None, upper=None)


def draw_bleed(pen, fx):
    x = fx(STACK_TRACK)
    gate_x = fx(PAD_TRACK)
    vss_x = fx(SHIELD_TRACK)
    side = 1 if vss_x > x else -1
    top = Y_BLEED_NODE - CUT / 2 - 0.14
    bottom = top - BLEED_LENGTH
    assert abs(bottom - 0.14 - CUT / 2 - Y_BLEED_SOURCE) < 1e-6

    # channel running down from the switch node, gate contacted beside it
    for y in (Y_BLEED_NODE, Y_BLEED_SOURCE):
        pen.centred(floorplan.ACTIV, x, y, 0.30, 0.30)
        pen.contact(x, y)
    pen.rect(floorplan.ACTIV, x - BLEED_WIDTH / 2, Y_BLEED_SOURCE, x + BLEED_WIDTH / 2, Y_BLEED_NODE)
    pen.rect(floorplan.GATPOLY, x - BLEED_WIDTH / 2 - 0.18, bottom, x + BLEED_WIDTH / 2 + 0.18, top)
    pen.rect(floorplan.GATPOLY, gate_x - side * 0.15, Y_BLEED_GATE - 0.15, x, Y_BLEED_GATE + 0.15)
    pen.rect(floorplan.PSD, x - 0.375, Y_BLEED_SOURCE - 0.33, x + 0.375, Y_BLEED_NODE + 0.33)

    # nwell tie to the vdd strap
    pen.centred(floorplan.ACTIV, x, Y_BLEED_TIE, 0.44, 0.30)
    pen.contact(x, Y_BLEED_TIE)
    pen.centred(floorplan.METAL1, x, Y_BLEED_TIE, 0.44, 0.23)
    pen.vdd_stack(x, Y_BLEED_TIE, vertical_pad=True)

    # The well runs on past the lower fingers, symmetric about the pair's middle, so every finger
    # of both devices lies beside it alike.
    well_top = Y_BLEED_NODE + 0.46
    pen.rect(floorplan.NWELL, x - 0.47, Y_PAIR + pair_rows()[2] - well_top, x + 0.47, well_top)

    # gate and source to the shield, node up to the crossing
    pen.contact(gate_x, Y_BLEED_GATE)
    pen.rect(floorplan.METAL1, gate_x - 0.105, Y_BLEED_SOURCE - 0.105, gate_x + 0.105, Y_BLEED_GATE + 0.13)
    pen.hline(floorplan.METAL1, gate_x - side * 0.105, vss_x, Y_BLEED_SOURCE, 0.21)
    pen.via1(vss_x, Y_BLEED_SOURCE, upper=None)
    pen.via1(x, Y_BLEED_NODE, lower=(0.21, 0.45), upper=None)
    pen.vline(floorplan.METAL2, x, Y_BLEED_NODE - 0.145, Y_BRIDGE + 0.145, 0.2)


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
    left = floorplan.M2_BL[0]
    right = floorplan.M2_RBL[0]
    centre = floorplan.M2_VSS_MID[0]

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

    # outer strips to vss: the top one to the middle line, the bottom one out to the shields, since
    # the tail line runs down the middle there
    pen.via1(centre, diffusions[0], lower=None, upper=None)
    pen.rect(floorplan.METAL1, SHIELD_TRACK - 0.145, diffusions[-1] - 0.105, mirror(SHIELD_TRACK) + 0.145,
             diffusions[-1] + 0.105)
    for x in (SHIELD_TRACK, mirror(SHIELD_TRACK)):
        pen.via1(x, diffusions[-1], lower=None, upper=None)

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
    tail = pen.mos(Y_S2, [(3.23, 0.3, 0.2), (3.97, 0.3, 0.2)], ["c", centre, "c"])
    pen.rect(floorplan.METAL1, centre - 0.18, Y_S2 - 0.15, centre + 0.18, Y_S2 + 0.15)
    pen.via1(centre, Y_S2, lower=None, upper=None)
    for x in (tail[0], tail[2]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_S2, x + 0.08, Y_RS1)
    for x in (3.23, 3.97):
        pen.rect(floorplan.GATPOLY, x - 0.15, Y_TAIL_BAR, x + 0.15, Y_S2)
    pen.rect(floorplan.GATPOLY, 3.08, Y_TAIL_BAR - 0.07, 4.12, Y_TAIL_BAR + 0.15)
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
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_QN - 0.33, x + 0.065, Y_S4)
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

    # bleeds: switches under the precharge bar, long devices beside the pair
    for fx in (lambda x: x, mirror):
        draw_switch(pen, fx)
        draw_bleed(pen, fx)
    pen.rect(floorplan.GATPOLY, centre - 0.065, Y_SWITCH, centre + 0.065, Y_BAR)
    pen.rect(floorplan.GATPOLY, SWITCH_X - 0.255, Y_SWITCH - 0.065, mirror(SWITCH_X - 0.255), Y_SWITCH + 0.065)
    pen.rect(floorplan.NWELL, WELL_SWITCH[0], WELL_SWITCH[1], mirror(WELL_SWITCH[0]), WELL_P[1])
    pen.rect(floorplan.PSD, SWITCH_X - 0.405, Y_SWITCH_BOTTOM - 0.33, mirror(SWITCH_X - 0.405), Y_SWITCH_TOP + 0.33)

    # wells, implant and ties
    pen.rect(floorplan.PSD, 1.685, Y_S4 - 0.45, 5.515, Y_S4 + 0.45)
    pen.vss_rail(Y_RS1)
    pen.vss_stack(Y_RS1, x=0.125)
    pen.tap(0.3, 6.9, Y_RS1, substrate=True)


def draw_q_latch(pen):
    # pmos: dummy buffer, nor and reset inverter on the left, mirrored on the right
    dummy_p = pen.mos(Y_QP, [(0.77, 0.13, 0.6)], ["c", "c"])
    nor_pa = pen.mos(Y_QP, [(1.79, 0.13, 0.6), (2.33, 0.13, 0.6), (2.84, 0.13, 0.6)], ["c", None, "c", "c"])
    nor_pb = pen.mos(Y_QP, [(4.36, 0.13, 0.6), (4.87, 0.13, 0.6), (5.41, 0.13, 0.6)], ["c", "c", None, "c"])
    buffer_p = pen.mos(Y_QP, [(6.43, 0.13, 0.6)], ["c", "c"])

    # nmos
    left_n = pen.mos(Y_QN, [(0.77, 0.13, 0.3), (1.79, 0.13, 0.15), (2.33, 0.13, 0.3), (2.84, 0.13, 0.3)],
                   ["c", "c", "c", "c", "c"])
    right_n = pen.mos(Y_QN, [(4.36, 0.13, 0.3), (4.87, 0.13, 0.3), (5.41, 0.13, 0.15), (6.43, 0.13, 0.3)],
                    ["c", "c", "c", "c", "c"])

    # supplies
    for x in (dummy_p[1], nor_pa[2], nor_pb[1], buffer_p[0]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_QP, x + 0.08, Y_RS2)
    for x in (left_n[1], left_n[3], right_n[1], right_n[3]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_RBOT, x + 0.08, Y_QN)

    # gates that run from the p row to the n row
    for x in (0.77, 1.79, 2.33, 4.87, 5.41, 6.43):
        pen.rect(floorplan.GATPOLY, x - 0.065, Y_QN, x + 0.065, Y_QP)

    # outputs of the inverters and dummy buffer, set and reset to their nor gates
    for x in (nor_pa[3], nor_pb[0], dummy_p[0], buffer_p[1]):
        pen.rect(floorplan.METAL1, x - 0.08, Y_QN, x + 0.08, Y_QP)
    for x_gate, x_node in ((2.33, nor_pa[3]), (4.87, nor_pb[0])):
        pen.centred(floorplan.GATPOLY, x_gate, Y_LATCH_RESET, 0.30, 0.30)
        pen.contact(x_gate, Y_LATCH_RESET)
        pen.rect(floorplan.METAL1, min(x_gate, x_node) - 0.13, Y_LATCH_RESET - 0.08, max(x_gate, x_node) + 0.13,
               Y_LATCH_RESET + 0.08)

    # each nor output to its own buffer gate
    for p_node, n_node, gate, flag in ((nor_pa[0], left_n[2], 0.77, 1.0), (nor_pb[3], right_n[2], 6.43, mirror(1.0))):
        pen.rect(floorplan.METAL1, p_node - 0.08, Y_LATCH_NODE, p_node + 0.08, Y_QP)
        pen.rect(floorplan.METAL1, n_node - 0.08, Y_QN, n_node + 0.08, Y_LATCH_NODE)
        pen.rect(floorplan.METAL1, min(p_node, n_node, flag) - 0.13, Y_LATCH_NODE - 0.105,
                 max(p_node, n_node, flag) + 0.13, Y_LATCH_NODE + 0.105)
        pen.rect(floorplan.GATPOLY, min(gate, flag) - 0.15, Y_LATCH_NODE - 0.15, max(gate, flag) + 0.15,
               Y_LATCH_NODE + 0.15)
        pen.contact(flag, Y_LATCH_NODE)

    # qi to the right nor over the lane above the p row
    pen.via1(1.2, Y_LATCH_NODE, lower=None, upper=None)
    pen.vline(floorplan.METAL2, 1.2, Y_LATCH_NODE - 0.145, Y_QI_LANE + 0.1, 0.2)
    pen.hline(floorplan.METAL2, 1.1, 5.845, Y_QI_LANE, 0.2)
    pen.via1(5.7, Y_QI_LANE, lower=None, upper=None)
    pen.rect(floorplan.METAL1, 5.28, Y_QI_LANE - 0.105, 5.845, Y_QI_LANE + 0.105)
    pen.rect(floorplan.GATPOLY, 5.345, Y_QP, 5.475, Y_QI_LANE)
    pen.centred(floorplan.GATPOLY, 5.41, Y_QI_LANE, 0.30, 0.30)
    pen.contact(5.41, Y_QI_LANE)

    # qb to the left nor over the lane below the n row
    pen.via1(6.0, Y_LATCH_NODE, lower=None, upper=None)
    pen.vline(floorplan.METAL2, 6.0, Y_QB_ROUTE - 0.1, Y_LATCH_NODE + 0.145, 0.2)
    pen.hline(floorplan.METAL2, 1.935, 6.1, Y_QB_ROUTE, 0.2)
    pen.via1(2.08, Y_QB_ROUTE, lower=None, upper=None)
    pen.rect(floorplan.METAL1, 1.975, Y_QB_ROUTE - 0.145, 2.185, Y_QB_LANE + 0.13)
    pen.rect(floorplan.GATPOLY, 1.725, Y_QB_LANE, 1.855, Y_QN)
    pen.rect(floorplan.GATPOLY, 1.725, Y_QB_LANE - 0.15, 2.23, Y_QB_LANE + 0.15)
    pen.contact(2.08, Y_QB_LANE)

    # q to its metal2 track
    q_track = mirror(D_TRACK)
    pen.via1(q_track, Y_LATCH_NODE, lower=None, upper=None)
    pen.rect(floorplan.METAL1, q_track - 0.105, Y_LATCH_NODE - 0.145, buffer_p[1] + 0.08, Y_LATCH_NODE + 0.145)

    # wells, implant and ties
    pen.rect(floorplan.NWELL, 0.0, WELL_S[1], floorplan.WIDTH, WELL_S[0])
    pen.rect(floorplan.PSD, 0.185, Y_QP - 0.8, mirror(0.185), Y_QP + 0.8)
    for x1, x2 in ((0.3, 2.7), (2.98, 4.22), (4.5, 6.9)):
        pen.tap(x1, x2, Y_RS2, substrate=False)
    pen.rail(Y_RS2)
    for x in (STACK_TRACK, mirror(STACK_TRACK)):
        pen.vdd_stack(x, Y_RS2, vertical_pad=False)
    pen.vss_rail(Y_RBOT, offset=0.45)
    pen.vss_stack(Y_RBOT, x=0.125)
    pen.tap(0.3, 6.9, Y_RBOT, substrate=True)


def draw_tracks(pen):
    # vss at the edges, halves shared with the neighbours
    pen.rect(floorplan.METAL2, 0.0, BOTTOM, floorplan.M2_VSS_LEFT[1] / 2, 0.0)
    pen.rect(floorplan.METAL2, floorplan.WIDTH - floorplan.M2_VSS_RIGHT[1] / 2, BOTTOM, floorplan.WIDTH, 0.0)

    # bitlines between vss lines down to the pair
    for x, width in (floorplan.M2_BL, floorplan.M2_RBL, floorplan.M2_VSS_MID):
        pen.vline(floorplan.METAL2, x, Y_BITLINE_END, 0.0, width)

    # The outer vss lines run on beside the pair straps, which would otherwise face d. They stop
    # short of the boundary so that nothing of theirs meets the array's metal2.
    for x in (SHIELD_TRACK, mirror(SHIELD_TRACK)):
        pen.vline(floorplan.METAL2, x, pair_rows()[0][-1] - 0.145, -0.21, 0.2)

    # d and q reach the bottom edge
    pen.vline(floorplan.METAL2, D_TRACK, BOTTOM, Y_C1 + 0.145, 0.2)
    pen.vline(floorplan.METAL2, mirror(D_TRACK), BOTTOM, Y_LATCH_NODE + 0.145, 0.2)

    # control lines and vdd straps run the full width and height
    for y in (Y_PRE, Y_WDEN, Y_SAE):
        pen.hline(floorplan.METAL3, 0.0, floorplan.WIDTH, y, floorplan.M3_WIDTH)
    for x, width in floorplan.M4_VDD + (floorplan.M4_VSS,):
        pen.vline(floorplan.METAL4, x, BOTTOM, 0.0, width)


def draw(layout):
    cell = layout.create_cell(CELL)
    pen = Pen(cell)
    straps = draw_precharge_and_driver(pen)
    draw_line_load(pen, straps)
    draw_sense_amplifier(pen)
    draw_q_latch(pen)
    draw_tracks(pen)

    ports = {
        "bl": (floorplan.METAL2, 2.25, -0.3, 2.55, 0.0),
        "rbl": (floorplan.METAL2, 4.65, -0.3, 4.95, 0.0),
        "pre_b": (floorplan.METAL3, 0.0, Y_PRE - 0.1, 0.3, Y_PRE + 0.1),
        "wden": (floorplan.METAL3, 0.0, Y_WDEN - 0.1, 0.3, Y_WDEN + 0.1),
        "sae": (floorplan.METAL3, 0.0, Y_SAE - 0.1, 0.3, Y_SAE + 0.1),
        "d": (floorplan.METAL2, D_TRACK - 0.1, BOTTOM, D_TRACK + 0.1, BOTTOM + 0.3),
        "q": (floorplan.METAL2, mirror(D_TRACK) - 0.1, BOTTOM, mirror(D_TRACK) + 0.1, BOTTOM + 0.3),
        "vdd": (floorplan.METAL4, 0.9, -1.0, 1.5, -0.4),
        "vss": (floorplan.METAL4, 3.3, -1.0, 3.9, -0.4),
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
