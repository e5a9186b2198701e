"""Drawn row decoder: one row slice per array row, the replica rows, their loads and the predecode below them."""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import floorplan  # noqa: E402
from floorplan import box  # noqa: E402

ROWS = 16
PITCH = 2.17
RAIL = 0.3
PR_BOUNDARY = (189, 0)

# Rows are drawn with their gates running along the row, so a device's width lies along x and
# only its fingers stack up the 2.17 um pitch. Heights from the row's VSS rail.
S0, G1, S1, G2, S2, G3 = 0.41, 0.665, 0.92, 1.175, 1.43, 1.685
NAND3_GATES = (0.665, 0.975, 1.285)
NAND3_TOP = 1.54
WELL_LOW, WELL_HIGH = -0.05, PITCH + 0.46
STRIP = (0.3, 1.87)

# bus of vertical metal2 lines at the left edge
BUS_X0 = 0.4
BUS_PITCH = 0.41


class Row:
    """Pen for one row, from local heights (VSS rail at 0, VDD rail at PITCH) to the cell's."""

    def __init__(self, cell, origin, flip):
        self.cell = cell
        self.origin = origin
        self.sign = -1 if flip else 1

    def y(self, local):
        return self.origin + self.sign * local

    def local(self, y):
        return (y - self.origin) * self.sign

    def rect(self, layer, x1, y1, x2, y2):
        ya, yb = self.y(y1), self.y(y2)
        box(self.cell, layer, min(x1, x2), min(ya, yb), max(x1, x2), max(ya, yb))

    def hline(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x1, x2, y):
        """Contacts along an active strip from x1 to x2, and the metal1 over them; returns the metal's ends."""
        count = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34 + 1e-6))
        first = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            self.cut(floorplan.CONT, first + index * 0.34, y, 0.16)
        left, right = first - 0.13, first + (count - 1) * 0.34 + 0.13
        self.hline(floorplan.METAL1, left, right, y, 0.16)
        return left, right

    def pad(self, x, y):
        self.cut(floorplan.GATPOLY, x, y, 0.30)
        self.cut(floorplan.CONT, x, y, 0.16)
        self.rect(floorplan.METAL1, x - 0.155, y - 0.15, x + 0.155, y + 0.15)

    def via1(self, x, y):
        self.cut(floorplan.VIA1, x, y, 0.19)
        self.rect(floorplan.METAL1, x - 0.155, y - 0.15, x + 0.155, y + 0.15)
        self.rect(floorplan.METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.cut(floorplan.VIA2, x, y, 0.19)
        self.rect(floorplan.METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.rect(floorplan.METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def stack(self, x, y):
        """Via1 and via2 on one spot, with a metal2 landing large enough to stand alone."""
        self.via1(x, y)
        self.via2(x, y)
        self.rect(floorplan.METAL2, x - 0.36, y - 0.1, x + 0.36, y + 0.1)

    def pmos_zone(self, x0, x1, bottom, top):
        """Implant and well round a pmos active, and the nwell tie under the VDD rail to its right."""
        self.rect(floorplan.PSD, x0 - 0.3, bottom - 0.3, x1 + 0.3, top + 0.3)
        self.rect(floorplan.NWELL, x0 - 0.32, WELL_LOW, x1 + 0.95, WELL_HIGH)
        self.cut(floorplan.ACTIV, x1 + 0.52, PITCH, 0.36)
        self.cut(floorplan.CONT, x1 + 0.52, PITCH, 0.16)
        return x1 + 0.95

    def ptap(self, x):
        self.rect(floorplan.ACTIV, x - 0.22, -0.15, x + 0.22, 0.15)
        self.rect(floorplan.PSD, x - 0.25, -0.27, x + 0.25, 0.27)
        self.cut(floorplan.CONT, x, 0, 0.16)

    def jog(self, x, low, high):
        """Via1 at low and via2 at high joined on metal2, long enough for its minimum area."""
        self.via1(x, low)
        self.via2(x, high)
        bottom, top = min(low, high) - 0.145, max(low, high) + 0.145
        if top - bottom < 0.72:
            top = bottom + 0.72
        self.vline(floorplan.METAL2, x, bottom, top, 0.2)

    def strip(self, x, track, low=STRIP[0], high=STRIP[1]):
        """Output strip on metal2 from the metal1 at S1 up or down to a metal3 track."""
        self.vline(floorplan.METAL2, x, min(low, track - 0.145), max(high, track + 0.145), 0.2)
        self.via1(x, S1)
        self.via2(x, track)

    def track(self, x1, x2, y):
        self.hline(floorplan.METAL3, min(x1, x2) - 0.145, max(x1, x2) + 0.145, y, 0.2)


def nmos_stack(row, n0, wn, n1, top):
    """Series nmos from vss at S0 to the output at top, which a metal1 line at the gap carries down; returns the gap x."""
    row.rect(floorplan.ACTIV, n0, 0.26, n0 + wn, top + 0.15)
    left, right = row.contacts(n0, n0 + wn, S0)
    row.rect(floorplan.METAL1, left, 0, right, S0 + 0.08)
    gap = n1 + 0.32
    left, _ = row.contacts(n0, n0 + wn, top)
    row.hline(floorplan.METAL1, left, gap + 0.08, top, 0.16)
    row.vline(floorplan.METAL1, gap, S0 - 0.08, top + 0.08, 0.16)
    return gap


def pmos_supply(row, p0, wp, p1):
    """The shared source of parallel pmos at S1, taken to the vdd rail right of the zone."""
    left, _ = row.contacts(p0, p0 + wp, S1)
    supply = p1 + 0.3
    row.hline(floorplan.METAL1, left, supply + 0.08, S1, 0.16)
    row.vline(floorplan.METAL1, supply, S1 - 0.08, PITCH, 0.16)


def nand3(row, x, wn, wp, zone):
    """Inputs c, b, a bottom to top at the pads; returns (gap metal x, right end, pad x)."""
    pad = x + 0.15
    for y in (G1, G2, G3):
        row.pad(pad, y)

    # The nmos stack needs no contacts between its gates and runs at a tighter pitch than the
    # parallel pmos, so b and a step down before it and back up after it.
    xb, xa = x + 0.56, x + 0.88
    n0 = x + 1.02
    n1 = n0 + zone[0]
    xa2, xb2 = n1 + 0.15, n1 + 0.46
    p0 = n1 + 0.65
    p1 = p0 + zone[1]
    end = p1 + 0.18
    poly, width = floorplan.GATPOLY, 0.13
    row.hline(poly, x, end, G1, width)
    row.hline(poly, x, xb, G2, width)
    row.vline(poly, xb, NAND3_GATES[1] - 0.065, G2 + 0.065, width)
    row.hline(poly, xb, xb2, NAND3_GATES[1], width)
    row.vline(poly, xb2, NAND3_GATES[1] - 0.065, G2 + 0.065, width)
    row.hline(poly, xb2, end, G2, width)
    row.hline(poly, x, xa, G3, width)
    row.vline(poly, xa, NAND3_GATES[2] - 0.065, G3 + 0.065, width)
    row.hline(poly, xa, xa2, NAND3_GATES[2], width)
    row.vline(poly, xa2, NAND3_GATES[2] - 0.065, G3 + 0.065, width)
    row.hline(poly, xa2, end, G3, width)

    # nmos: vss below c, output above a
    gap = nmos_stack(row, n0, wn, n1, NAND3_TOP)

    # pmos: output, c, vdd, b, output, a, vdd under the rail
    row.rect(floorplan.ACTIV, p0, 0.26, p0 + wp, PITCH + 0.15)
    _, right = row.contacts(p0, p0 + wp, S0)
    row.hline(floorplan.METAL1, gap - 0.08, right, S0, 0.16)
    _, right = row.contacts(p0, p0 + wp, S2)
    row.hline(floorplan.METAL1, gap - 0.08, right, S2, 0.16)
    pmos_supply(row, p0, wp, p1)
    # one contact at a fixed place under the rail, since the row across it shares this diffusion
    row.cut(floorplan.CONT, p0 + 0.15, PITCH, 0.16)
    return gap, row.pmos_zone(p0, p1, 0.26, PITCH + 0.15), pad


def inverter(row, x, wn, wp, zone, out_to):
    """Input at the pad on G1, output on metal1 at S1 carried to out_to; returns (right end, pad x, gap x)."""
    pad = x + 0.15
    row.pad(pad, G1)
    n0 = x + 0.55
    n1 = n0 + zone[0]
    jog = n1 + 0.2
    p0 = n1 + 0.65
    p1 = p0 + zone[1]
    row.hline(floorplan.GATPOLY, x, jog, G1, 0.13)
    row.vline(floorplan.GATPOLY, jog, G1 - 0.065, G2 + 0.065, 0.13)
    row.hline(floorplan.GATPOLY, jog, p1 + 0.18, G2, 0.13)

    row.rect(floorplan.ACTIV, n0, 0.26, n0 + wn, S1 + 0.15)
    left, right = row.contacts(n0, n0 + wn, S0)
    row.rect(floorplan.METAL1, left, 0, right, S0 + 0.08)
    left, _ = row.contacts(n0, n0 + wn, S1)

    row.rect(floorplan.ACTIV, p0, S1 - 0.15, p0 + wp, S2 + 0.15)
    row.contacts(p0, p0 + wp, S1)
    row.hline(floorplan.METAL1, left, out_to, S1, 0.16)
    left, right = row.contacts(p0, p0 + wp, S2)
    row.rect(floorplan.METAL1, left, S2 - 0.08, right, PITCH)
    return row.pmos_zone(p0, p1, S1 - 0.15, S2 + 0.15), pad, n1 + 0.33


def inverter_end(x, zone):
    return x + 0.55 + zone[0] + 0.65 + zone[1] + 0.95


def nand2(row, x, wn, wp, zone):
    """First input on G2 next to the output, second on G1; returns (gap metal x, right end, pad x)."""
    pad = x + 0.15
    row.pad(pad, G1)
    row.pad(pad, G2)
    n0 = x + 0.55
    n1 = n0 + zone[0]
    p0 = n1 + 0.65
    p1 = p0 + zone[1]
    for y in (G1, G2):
        row.hline(floorplan.GATPOLY, x, p1 + 0.18, y, 0.13)

    gap = nmos_stack(row, n0, wn, n1, S2)

    row.rect(floorplan.ACTIV, p0, 0.26, p0 + wp, S2 + 0.15)
    for y in (S0, S2):
        _, right = row.contacts(p0, p0 + wp, y)
        row.hline(floorplan.METAL1, gap - 0.08, right, y, 0.16)
    pmos_supply(row, p0, wp, p1)
    return gap, row.pmos_zone(p0, p1, 0.26, S2 + 0.15), pad


LOAD_CONTACT = 0.3
LOAD_GATE = 0.49


def nmos_load(row, x, width, length):
    """Gate load with both diffusions on VSS, its lower contacts under the rail; returns the pad."""
    pad = (x + 0.15, LOAD_GATE + length / 2)
    a0, a1 = x + 0.55, x + 0.55 + width
    high = LOAD_GATE + length + 0.19
    row.rect(floorplan.GATPOLY, x, LOAD_GATE, a1 + 0.18, LOAD_GATE + length)
    row.pad(*pad)
    row.rect(floorplan.ACTIV, a0, LOAD_CONTACT - 0.15, a1, high + 0.15)
    left, right = row.contacts(a0, a1, LOAD_CONTACT)
    row.rect(floorplan.METAL1, left, 0, right, LOAD_CONTACT + 0.08)
    left, right = row.contacts(a0, a1, high)
    row.hline(floorplan.METAL1, left, a1 + 0.34, high, 0.16)
    row.vline(floorplan.METAL1, a1 + 0.26, 0, high + 0.08, 0.16)
    return pad


def pmos_load(row, x, width, length, well):
    """Gate load with both diffusions on VDD, upper contacts merged into the rail; returns the pad.

    well is the nwell column it shares with the row across the VDD rail.
    """
    top = PITCH - 0.41
    gate = top - 0.19 - length
    low = gate - 0.19
    pad = (x + 0.15, gate + length / 2)
    a0, a1 = x + 0.55, x + 0.55 + width
    row.rect(floorplan.GATPOLY, x, gate, a1 + 0.18, gate + length)
    row.pad(*pad)
    row.rect(floorplan.ACTIV, a0, low - 0.15, a1, top + 0.15)
    # the implant runs on up to meet the W driver's across the rail, since a gap would be too narrow
    row.rect(floorplan.PSD, a0 - 0.3, low - 0.45, a1 + 0.3, 2 * PITCH - S2 - 0.45)
    row.rect(floorplan.NWELL, well[0], low - 0.46, well[1], PITCH)
    left, right = row.contacts(a0, a1, top)
    row.rect(floorplan.METAL1, left, top - 0.08, right, PITCH)
    left, right = row.contacts(a0, a1, low)
    row.hline(floorplan.METAL1, left, a1 + 0.34, low, 0.16)
    row.vline(floorplan.METAL1, a1 + 0.26, low - 0.08, PITCH, 0.16)
    return pad


# bus lines over the rows, left to right
BUS = ["row_en", "vss", "wr_b", "vdd", "wr", "low0", "low1", "low2", "low3",
       "high0", "high1", "high2", "high3"]

# device zones of a row slice: the replica rows share them, so wells line up across every rail
NAND3_ZONE = (2.0, 1.35)
INVERTER_ZONE = (2.25, 4.5)
NAND2_ZONE = (1.6, 1.6)


def bus_x(net):
    return BUS_X0 + BUS.index(net) * BUS_PITCH


def column_frame(path):
    """Rails reaching the column's left edge, each with its supply, and the heights of its row labels."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu
    edge = db.Region(db.Box(0, top.dbbox().bottom * 1000 - 1000, 20, top.dbbox().top * 1000 + 1000))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*floorplan.METAL1))) & edge
    well = db.Region(top.begin_shapes_rec(layout.layer(*floorplan.NWELL)))
    rails = []
    for polygon in metal.merged().each():
        bounds = polygon.bbox()
        centre = (bounds.bottom + bounds.top) / 2
        supply = "vdd" if well.interacting(db.Region(db.Box(5, centre - 1, 15, centre + 1))).count() else "vss"
        rails.append((centre * dbu, (bounds.top - bounds.bottom) * dbu, supply))
    labels = {}
    for shape in top.shapes(layout.layer(*floorplan.TEXT[floorplan.METAL3])).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text_pos.y * dbu
    return sorted(rails), labels


def row_frame(rails, y):
    """Origin and flip of the row slice whose row holds height y, anchored on its VDD rail."""
    below = max((rail for rail in rails if rail[0] < y), default=None)
    above = min((rail for rail in rails if rail[0] > y), default=None)
    if below is None or above is None:
        raise ValueError(f"no rails round y = {y:.3f}")
    if above[2] == "vdd":
        return above[0] - PITCH, False
    if below[2] == "vdd":
        return below[0] + PITCH, True
    raise ValueError(f"no VDD rail next to y = {y:.3f}")


def driver_slice(row, inputs, sizes, wordline_y=None, fline_y=None, edge=None):
    """NAND3, W inverter and, unless sizes has no F NAND2, the F NAND2 of one row.

    inputs holds the bus nets of the NAND3 gates c, b, a and of wr; wordline_y and fline_y are the
    heights of the array's W and F lines, which leave on metal3 at the right edge.
    Returns the x of the W strip and of the F strip.
    """
    (n3, p3), (ni, pi), nand = sizes
    low, high, enable, write = inputs
    x = bus_x(BUS[-1]) + 0.6
    row.ptap(x)
    gap, end, pad = nand3(row, x + 0.5, n3, p3, NAND3_ZONE)

    # bus to the NAND3 pads on metal3, wr on its own track below them
    for net, y in ((low, G1), (high, G2), (enable, G3)):
        row.via2(bus_x(net), y)
        row.hline(floorplan.METAL3, bus_x(net), pad, y, 0.2)
        row.stack(pad, y)

    block = end + 1.0
    row.ptap(block - 0.5)
    strip = inverter_end(block, INVERTER_ZONE) + 0.35
    _, inverter_pad, drop = inverter(row, block, ni, pi, INVERTER_ZONE, strip + 0.1)

    # select from the NAND3's gap to the inverter's pad on metal2
    row.via1(gap, S1)
    row.hline(floorplan.METAL2, gap, inverter_pad + 0.1, S1, 0.2)
    row.vline(floorplan.METAL2, inverter_pad, G1, S1 + 0.1, 0.2)
    row.via1(inverter_pad, G1)

    row.vline(floorplan.METAL2, strip, *STRIP, 0.2)
    row.via1(strip, S1)
    if wordline_y is not None:
        local = row.local(wordline_y)
        row.via2(strip, local)
        row.hline(floorplan.METAL3, strip - 0.145, edge, local, 0.2)
    if nand is None:
        return strip, None

    # wr from the bus: metal3 over the NAND3, then metal1 under the W strip to the F NAND2's pad
    row.via2(bus_x(write), 0.25)
    row.hline(floorplan.METAL3, bus_x(write), drop, 0.25, 0.2)
    # the drop sits a little above S0, so its metal1 landing keeps clear of the VSS rail
    row.rect(floorplan.METAL3, drop - 0.145, 0.15, drop + 0.145, S0 + 0.15)
    row.stack(drop, S0 + 0.08)
    block = strip + 0.75
    row.ptap(block - 0.5)
    nand_gap, nand_end, nand_pad = nand2(row, block, nand[0], nand[1], NAND2_ZONE)
    row.hline(floorplan.METAL1, drop, nand_pad + 0.08, S0, 0.16)
    row.rect(floorplan.METAL1, nand_pad - 0.155, S0 - 0.08, nand_pad + 0.155, G1)
    row.rect(floorplan.METAL1, strip - 0.155, S1, strip + 0.155, G2 + 0.08)
    row.hline(floorplan.METAL1, strip, nand_pad, G2, 0.16)

    fstrip = nand_end + 0.35
    row.via1(nand_gap, S1)
    row.hline(floorplan.METAL2, nand_gap, fstrip, S1, 0.2)
    row.vline(floorplan.METAL2, fstrip, *STRIP, 0.2)
    if fline_y is not None:
        local = row.local(fline_y)
        row.via2(fstrip, local)
        row.hline(floorplan.METAL3, fstrip - 0.145, edge, local, 0.2)
    return strip, fstrip


DRIVER = ((0.9, 0.6), (1.0, 2.0), (1.6, 1.6))
READ_REPLICA = ((2.0, 1.35), (2.25, 4.5), None)


def driver_well():
    """The nwell column of a slice's W driver."""
    x = bus_x(BUS[-1]) + 0.6 + 0.5
    x += 1.02 + NAND3_ZONE[0] + 0.65 + NAND3_ZONE[1] + 0.95 + 1.0
    start = x + 0.55 + INVERTER_ZONE[0] + 0.65
    return start - 0.32, start + INVERTER_ZONE[1] + 0.95


def slice_width():
    x = bus_x(BUS[-1]) + 0.6 + 0.5
    x += 1.02 + NAND3_ZONE[0] + 0.65 + NAND3_ZONE[1] + 0.95 + 1.0
    x = inverter_end(x, INVERTER_ZONE) + 0.35 + 0.75
    x += 0.55 + NAND2_ZONE[0] + 0.65 + NAND2_ZONE[1] + 0.95 + 0.35
    return round(x + 0.85, 2)


# predecode rows, each with an address channel and two gate slots for either group
PREDECODE_NAND = ((0.6, 0.45), (0.6, 0.6))
PREDECODE_DRIVER = ((0.6, 1.2), (0.6, 1.2))
ADDRESS_INVERTER = (0.3, 0.6)
WRITE_INVERTER = (0.6, 0.6)
CHANNEL_PITCH = 0.41
GROUPS = (("low", 0, 1, 6.0), ("high", 2, 3, 17.3))
LOAD_GAP = 2.6


def group_frame(channel):
    """Channel lines, the x of both slots and of the output strips of a predecode group."""
    lines = [channel + index * CHANNEL_PITCH for index in range(4)]
    first = lines[-1] + 0.77
    first_end = first + 0.55 + PREDECODE_NAND[1][0] + 0.65 + PREDECODE_NAND[1][1] + 0.95
    second = first_end + 1.0
    second_end = second + 0.55 + PREDECODE_DRIVER[1][0] + 0.65 + PREDECODE_DRIVER[1][1] + 0.95
    return lines, first, first_end + 0.15, second, second_end + 0.35


def channel_nets(low, high):
    return [f"a{low}", f"a{low}_b", f"a{high}", f"a{high}_b"]


def predecode_slots(row, groups):
    for _, _, _, channel in groups:
        _, first, _, second, _ = group_frame(channel)
        row.ptap(first - 0.5)
        row.ptap(second - 0.5)


def predecode_line(row, channel, low, high, code, name):
    """NAND2 and driver of one predecode line, its output carried to the bus on metal3."""
    lines, first, _, second, strip = group_frame(channel)
    nets = channel_nets(low, high)
    gap, _, pad = nand2(row, first, *PREDECODE_NAND[0], PREDECODE_NAND[1])
    inputs = (nets[0] if code & 1 else nets[1], nets[2] if code & 2 else nets[3])
    for net, y in zip(inputs, (G2, G1)):
        x = lines[nets.index(net)]
        row.via2(x, y)
        row.track(x, pad, y)
        row.stack(pad, y)

    _, driver_pad, _ = inverter(row, second, *PREDECODE_DRIVER[0], PREDECODE_DRIVER[1], strip + 0.1)
    row.via1(gap, S1)
    row.hline(floorplan.METAL2, gap, driver_pad + 0.1, S1, 0.2)
    row.vline(floorplan.METAL2, driver_pad, G1, S1 + 0.1, 0.2)
    row.via1(driver_pad, G1)

    # low lines return on G3, high lines below on their own track, since the high ones cross the low group
    track = G3 if name.startswith("low") else 0.25
    row.strip(strip, track, low=min(STRIP[0], track - 0.145))
    row.via2(bus_x(name), track)
    row.track(bus_x(name), strip, track)


def address_inverters(row, channel, low, high):
    """Complements of both address bits of a group, each returned to its channel line."""
    lines, first, first_strip, second, strip = group_frame(channel)
    _, pad, _ = inverter(row, first, *ADDRESS_INVERTER, PREDECODE_NAND[1], first_strip + 0.1)
    row.via2(lines[0], G1)
    row.track(lines[0], pad, G1)
    row.stack(pad, G1)
    row.strip(first_strip, G3, low=S1 - 0.1)
    row.via2(lines[1], G3)
    row.track(lines[1], first_strip, G3)

    # the second input comes in on G2 and steps down at the pad, since G1 carries the first
    _, pad, _ = inverter(row, second, *ADDRESS_INVERTER, PREDECODE_DRIVER[1], strip + 0.1)
    row.via2(lines[2], G2)
    row.track(lines[2], pad, G2)
    row.jog(pad, G1, G2)
    row.strip(strip, 0.25, low=0.105)
    row.via2(lines[3], 0.25)
    row.track(lines[3], strip, 0.25)


def write_inverter(row, channel):
    """wr_b from wr, both on the bus."""
    _, first, first_strip, _, _ = group_frame(channel)
    _, pad, _ = inverter(row, first, *WRITE_INVERTER, PREDECODE_NAND[1], first_strip + 0.1)
    row.via2(bus_x("wr"), G1)
    row.track(bus_x("wr"), pad, G1)
    row.stack(pad, G1)
    row.strip(first_strip, G3, low=S1 - 0.1)
    row.via2(bus_x("wr_b"), G3)
    row.track(bus_x("wr_b"), first_strip, G3)


def replica_loads(upper, lower, strip, fstrip):
    """Gate loads of the F replica in two rows that share a VSS rail below the replica.

    The upper row shares the replica's VDD rail, so its pmos load sits in the W driver's nwell column
    and its nmos loads stay short. The long loads go in the lower row, which has no rail of its own.
    """
    # frep: the a3 gates in two fingers either side of the a2 gates
    upper_track = LOAD_GATE + 0.065
    well = driver_well()
    right = strip + 0.56
    pads = [nmos_load(upper, 6.0, 8.0, 0.13), nmos_load(upper, right, 3.2, 0.13)]
    x, y = pmos_load(upper, well[0] - 0.23, 3.2, 0.13, well)
    upper.jog(x, y, upper_track)
    for x, y in pads:
        upper.stack(x, y)
    upper.track(pads[0][0], fstrip, upper_track)
    upper.via2(fstrip, upper_track)
    for x in (well[0] - 1.02, well[1] + 0.51):
        upper.ptap(x)

    # w_replica: the a1 gates and the W wire, then the F wire on frep
    lower_track = LOAD_GATE + 0.5
    x, y = nmos_load(lower, 6.0, 2.4, 0.25)
    lower.jog(x, y, lower_track)
    start = x
    x, y = nmos_load(lower, 9.6, 3.1, 1.0)
    lower.stack(x, y)
    lower.track(start, strip, lower_track)
    lower.via2(strip, lower_track)
    x, y = nmos_load(lower, right, 4.0, 1.0)
    lower.stack(x, y)
    lower.track(x, fstrip, lower_track)
    lower.via2(fstrip, lower_track)
    return lower.y(lower_track)


def draw(layout, column):
    rails, labels = column_frame(column)
    top = layout.create_cell("decoder")
    edge = slice_width()
    ports = {}
    frames = []

    # row slices and the read replica beside the reference row
    for index in range(ROWS):
        origin, flip = row_frame(rails, labels[f"w{index}"])
        row = Row(top, origin, flip)
        driver_slice(row, (f"high{index // 4}", f"low{index % 4}", "row_en", "wr"), DRIVER,
                     labels[f"w{index}"], labels[f"f{index}"], edge)
        frames.append((origin, flip, edge))
    origin, flip = row_frame(rails, labels["rwl"])
    if flip:
        raise ValueError("the reference row has its VSS rail on top, so nothing fits below the read replica")
    row = Row(top, origin, flip)
    driver_slice(row, ("wr_b", "vdd", "row_en", "wr"), READ_REPLICA, labels["rwl"], None, edge)
    read_replica_top = origin + PITCH
    frames.append((origin, flip, edge))
    for name in [f"w{index}" for index in range(ROWS)] + [f"f{index}" for index in range(ROWS)] + ["rwl"]:
        y = labels[name]
        ports[name] = (floorplan.METAL3, edge - 0.2, y - 0.1, edge, y + 0.1)

    # F replica mirrored below the read replica, then its loads; these rails stop short of the
    # column's periphery
    inner = edge - 0.6
    replica = Row(top, origin, True)
    strip, fstrip = driver_slice(replica, ("wr", "vdd", "row_en", "wr"), DRIVER)
    frames.append((origin, True, inner))
    upper = Row(top, origin - 2 * PITCH, False)
    lower = Row(top, origin - 2 * PITCH, True)
    frames.append((upper.origin, False, inner))
    load_bottom = replica_loads(upper, lower, strip, fstrip)
    for x in (strip, fstrip):
        box(top, floorplan.METAL2, x - 0.1, load_bottom - 0.145, x + 0.1, replica.y(STRIP[1]))
    ports["frep"] = (floorplan.METAL2, fstrip - 0.1, replica.y(S1) - 0.1, fstrip + 0.1, replica.y(S1) + 0.1)

    # predecode rows, mirrored in pairs below the loads
    start = lower.origin - LOAD_GAP
    predecode = []
    for index in range(6):
        pair_origin = start - 2 * PITCH * ((index + 1) // 2)
        predecode.append(Row(top, pair_origin, index % 2 == 0))
        frames.append((pair_origin, index % 2 == 0, inner))
    for row in predecode:
        predecode_slots(row, GROUPS)
    for code in range(4):
        for group, low, high, channel in GROUPS:
            predecode_line(predecode[code], channel, low, high, code, f"{group}{code}")
    for _, low, high, channel in GROUPS:
        address_inverters(predecode[4], channel, low, high)
    write_inverter(predecode[5], GROUPS[0][3])

    # rails at every row boundary, each tied to its supply line of the bus
    heights = {}
    for origin, flip, end in frames:
        for y, supply in ((origin, "vss"), (origin + (-1 if flip else 1) * PITCH, "vdd")):
            key = round(y, 4)
            heights[key] = (supply, max(end, heights.get(key, (supply, 0))[1]))
    heights[round(lower.origin, 4)] = ("vss", inner)
    for y, (supply, end) in heights.items():
        box(top, floorplan.METAL1, 0, y - RAIL / 2, end, y + RAIL / 2)
        x = bus_x(supply)
        box(top, floorplan.VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # bus and address channels reach the bottom edge, where their pins are
    shapes = top.dbbox()
    bottom, top_y = shapes.bottom, shapes.top
    # wr_b stops at the read replica, its only load, so its weak inverter settles within the setup
    for net in BUS:
        x = bus_x(net)
        reach = read_replica_top if net == "wr_b" else max(heights) + 0.15
        box(top, floorplan.METAL2, x - 0.1, bottom, x + 0.1, reach)
        ports.setdefault(net, (floorplan.METAL2, x - 0.1, bottom, x + 0.1, bottom + 0.3))
    channel_top = max(predecode[0].y(y + side) for y in (G1, G2) for side in (-0.145, 0.145))
    for _, low, high, channel in GROUPS:
        lines = group_frame(channel)[0]
        for net, x in zip(channel_nets(low, high), lines):
            box(top, floorplan.METAL2, x - 0.1, bottom, x + 0.1, channel_top)
            if not net.endswith("_b"):
                ports[net] = (floorplan.METAL2, x - 0.1, bottom, x + 0.1, bottom + 0.3)

    if shapes.left < 0 or shapes.right > edge:
        raise ValueError(f"shapes reach from x = {shapes.left:.3f} to {shapes.right:.3f}, outside 0 to {edge}")
    outline = (0, bottom, edge, top_y)
    box(top, PR_BOUNDARY, *outline)
    return top, ports, outline


PORTS = (["a0", "a1", "a2", "a3", "row_en", "wr"] + [f"w{row}" for row in range(ROWS)]
         + [f"f{row}" for row in range(ROWS)] + ["rwl", "frep", "vdd", "vss"])


def main(column, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, ports, outline = draw(layout, column)
    for name in PORTS:
        floorplan.label(top, *ports[name], name)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    print(f"decoder: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: decoder.py COLUMN.gds OUT.gds")
    main(*sys.argv[1:])
