"""Measure latch-up tie reach (LU.b) and wide-metal spacing on a GDS with the kit's rule values."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_PROPERTIES = TECH / "sg13g2.lyp"
RULE_VALUES = TECH / "drc/rule_decks/sg13g2_tech_default.json"

# rule name, metal, key of the value in the kit's rule table
WIDE_RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
WIDE_RULES += [(f"M{n}.{r}", f"Metal{n}", f"Mn_{r}") for n in range(2, 6) for r in "ef"]
WIDE_RULES += [("TM2.bR", "TopMetal2", "TM2_bR")]

# the tie reach is grown with a polygon inside the circle, so a reported point may be up to
# 0.4 nm inside the limit but no point beyond it is missed
CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


def kit_layers():
    try:
        root = ElementTree.parse(LAYER_PROPERTIES).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer properties {LAYER_PROPERTIES}: {error}")
    layers = {}
    for node in root.iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    needed = ["nSD.block", "PWell.block", "DigiSub.drawing", "IND.drawing"]
    needed += [f"{rule[1]}.drawing" for rule in WIDE_RULES]
    missing = sorted(set(needed) - set(layers))
    if missing:
        raise RuleError(f"{LAYER_PROPERTIES} has no layer {', '.join(missing)}")
    return layers


def kit_rules():
    try:
        rules = json.loads(RULE_VALUES.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the kit's rule values {RULE_VALUES}: {error}")
    needed = ["LU_b"] + [key + suffix for key in {rule[2] for rule in WIDE_RULES} for suffix in ("", "_w", "_cr")]
    missing = sorted(set(needed) - set(rules))
    if missing:
        raise RuleError(f"{RULE_VALUES} has no value {', '.join(missing)}")
    return rules


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: top cell is ambiguous ({names}), give --top")
    return layout, tops[0]


def region(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(top, layers, rules):
    dbu = top.layout().dbu
    active = region(top, floorplan.ACTIV)
    psd = region(top, floorplan.PSD)

    # pwell as the kit derives it
    digisub = region(top, layers["DigiSub.drawing"])
    no_pwell = region(top, floorplan.NWELL) + region(top, layers["PWell.block"])
    no_pwell += digisub - digisub.sized(-1)
    nplus = (active - psd - region(top, layers["nSD.block"])) - no_pwell
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell to judge for LU.b")

    # Every part of an N+ area is measured and only a contacted tie counts. The kit's deck flags
    # an N+ area only when no part of it is in reach, and takes any P+ Activ as a tie.
    ties = ((active & psd) - no_pwell).overlapping(region(top, floorplan.CONT))
    limit = rules["LU_b"]
    reach = ties.minkowski_sum(circle(limit / dbu)).merged() if not ties.is_empty() else db.Region()
    lines = []
    for polygon in (nplus - reach).each():
        lines.append(f"LU.b N+ Activ beyond {limit:g} um of a contacted substrate tie at {box_text(polygon.bbox(), dbu)}")
    return lines


def wide_space(top, layers, rules):
    dbu = top.layout().dbu
    metals = {name: region(top, layers[f"{name}.drawing"]) for name in {rule[1] for rule in WIDE_RULES}}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError("no shapes on Metal1 to Metal5 or TopMetal2 to judge for wide spacing")
    inductor = region(top, layers["IND.drawing"])
    lines = []
    for rule, name, key in WIDE_RULES:
        space, width, run = rules[key], rules[f"{key}_w"], rules[f"{key}_cr"]
        metal = metals[name]
        half = round(width / 2 / dbu)
        wide = metal - inductor if rule.startswith("TM2") else metal
        wide = wide.sized(-half).sized(half)
        limits = dict(min_projection=round(run / dbu) + 1)

        # The wide part of a line shields its own edge in the separation check, so a gap between
        # two wide lines is found by a space check of the wide parts alone.
        pairs = metal.separation_check(wide, round(space / dbu), **limits)
        pairs += wide.space_check(round(space / dbu), **limits)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            lines.append(f"{rule} space {pair.distance() * dbu:.3f} um < {space:g} um beside {name} "
                         f"wider than {width:g} um at {box_text(box, dbu)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()
    try:
        layers = kit_layers()
        rules = kit_rules()
        # the cell is valid only while its layout is referenced
        layout, top = load(args.gds, args.top)
        lu_lines = lu_b(top, layers, rules)
        wide_lines = wide_space(top, layers, rules)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in lu_lines + wide_lines:
        print(line)
    print(f"lu_b_violations {len(lu_lines)}")
    print(f"wide_space_violations {len(wide_lines)}")
    return 0 if not lu_lines and not wide_lines else 1


if __name__ == "__main__":
    sys.exit(main())
