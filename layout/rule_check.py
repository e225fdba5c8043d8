#!/usr/bin/env python3
import math
import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
TIE_REACH = 20.0

# the polygon has its corners on the circle, so it reaches at most 1.5 nm short of
# 20 um and errs towards a violation
CIRCLE_POINTS = 256

# rule, layer, wider than, parallel run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for level in range(2, 6):
    SPACING_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_LAYERS = ["Activ", "Cont", "pSD", "NWell"]


class CheckError(Exception):
    pass


def kit_layers(names):
    pdk = os.environ.get("PDK") or KIT
    if pdk != KIT:
        raise CheckError(f"these rules belong to {KIT}, but PDK is {pdk}")
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    path = os.path.join(root, KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        table = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's layer table {path}: {error}")

    sources = {}
    for entry in table.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0]
        if name.endswith(".drawing"):
            layer, _, datatype = source.partition("/")
            sources[name[: -len(".drawing")]] = (int(layer), int(datatype))

    missing = [name for name in names if name not in sources]
    if missing:
        raise CheckError(f"{path} has no drawing layer for {', '.join(missing)}")
    return {name: sources[name] for name in names}


def read_top(path):
    if not os.path.isfile(path):
        raise CheckError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        named = [cell for cell in tops if cell.name == stem]
        if not named:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{path} has {len(tops)} top cells ({names}) and none named {stem}")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"top cell {top.name} of {path} holds no shapes")
    return layout, top


def flat_region(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value, what):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{what} of {value} um is off the {layout.dbu} um grid")
    return int(round(steps))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def latchup(layout, top, layers):
    activ, cont, psd, nwell = (flat_region(layout, top, layers[name]) for name in LATCHUP_LAYERS)

    # N+ and ties
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)

    radius = to_dbu(layout, TIE_REACH, "LU.b reach")
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged()

    found = []
    for polygon in (nplus - reach).merged().each():
        area = polygon.area() * layout.dbu ** 2
        found.append((polygon.bbox(), f"LU.b Activ at {place(layout, polygon.bbox())}, "
                      f"{area:.4f} um2 farther than {TIE_REACH:g} um from a substrate tie"))
    return found


def wide_spacing(layout, top, layers, rule):
    name, layer, width, run, space = rule
    metal = flat_region(layout, top, layers[layer])
    if metal.is_empty():
        return []

    width_dbu = to_dbu(layout, width, f"{name} width")
    run_dbu = to_dbu(layout, run, f"{name} run")
    space_dbu = to_dbu(layout, space, f"{name} space")

    # sizing by an odd half width would move the threshold by a grid step
    if width_dbu % 2:
        raise CheckError(f"{name} width of {width} um is an odd number of grid steps")
    wide = metal.sized(-width_dbu // 2).sized(width_dbu // 2)
    if wide.is_empty():
        return []
    boundary = wide.edges()

    # every short space, kept where one side runs along a wide line
    pairs = metal.space_check(space_dbu, False, db.Metrics.Projection, None, run_dbu + 1, None)
    kept = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & boundary).length() > run_dbu for edge in (pair.first, pair.second)):
            kept.append(pair)

    # touching pairs along one space are one violation
    areas = db.Region([pair.normalized().polygon(1) for pair in kept])
    found = []
    for polygon in areas.merged().each():
        box = polygon.bbox()
        least = min(pair.distance() for pair in kept if polygon.inside(pair.first.p1))
        found.append((box, f"{name} {layer} at {place(layout, box)}, "
                      f"space {least * layout.dbu:.3f} um beside a line wider than {width:g} um"))
    return found


def check(path):
    names = LATCHUP_LAYERS + sorted({rule[1] for rule in SPACING_RULES})
    layers = kit_layers(names)
    layout, top = read_top(path)

    lines = []
    groups = [latchup(layout, top, layers)]
    groups += [wide_spacing(layout, top, layers, rule) for rule in SPACING_RULES]
    for group in groups:
        group.sort(key=lambda item: (item[0].center().y, item[0].center().x))
        lines += [text for _, text in group]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: rule_check.py FILE.gds", file=sys.stderr)
        return 2
    try:
        lines = check(argv[1])
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    except Exception:
        # an uncaught exception would exit 1, which reads as a count of violations
        traceback.print_exc()
        print("rule_check: stopped on an internal error", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    print(f"violations = {len(lines)}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
