"""Latch-up and wide-metal rule check"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

# SG13G2 drawing layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0
CIRCLE_VERTICES = 256

# Wide-metal rules: name, layer, space, wider than, run above (um)
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

RULE_NAMES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load_top_cell(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no such GDS file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell named {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"ambiguous top cell in {path} ({names}): name one")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def reach_polygon(layout):
    # Use an inscribed 256-gon with vertices truncated toward the centre, so the reach never exceeds 20 um (3 nm short at most).
    radius = to_dbu(layout, LATCHUP_REACH_UM)
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_markers(layout, cell):
    activ = flat_region(layout, cell, ACTIV)

    # A layout with no Activ at all is a wrong file or layer map, not a layout free of latch-up, so it fails.
    if activ.is_empty():
        raise RuleError("no Activ (1/0) in the layout, so LU.b cannot be decided")

    # Derive the wells and implants as the kit's deck does
    nwell = flat_region(layout, cell, NWELL)
    digisub = flat_region(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - flat_region(layout, cell, PWELL_BLOCK) - nwell - digisub_edge
    psd = flat_region(layout, cell, PSD)
    nactiv = activ - (psd + flat_region(layout, cell, NSD_BLOCK))
    nfet = nactiv & pwell
    ptap = activ & psd & pwell

    reach = ptap.minkowski_sum(reach_polygon(layout)).merged()
    return nfet - reach


def wide_metal_markers(layout, cell, layer_name, space, width, run):
    metal = flat_region(layout, cell, METALS[layer_name])
    if metal.is_empty():
        return None
    wide_source = metal - flat_region(layout, cell, IND) if layer_name == "TopMetal2" else metal

    # Keep only parts wider than the limit
    half = to_dbu(layout, width / 2)
    wide = wide_source.sized(-half).sized(half)

    # Check without shielding, because the wide part's own edge otherwise hides a notch to a narrow arm of the same
    # shape. A line seen through a nearer one adds a marker only where the nearer one already violates.
    pairs = metal.separation_check(
        wide,
        to_dbu(layout, space),
        metrics=db.Region.Projection,
        min_projection=to_dbu(layout, run) + 1,
        shielded=False,
    )
    return pairs.polygons()


def report(name, title, markers, layout, show):
    boxes = sorted((polygon.bbox() for polygon in markers.merged().each()), key=lambda box: (box.bottom, box.left))
    print(f"{name}: {title}: {len(boxes)} {'violation' if len(boxes) == 1 else 'violations'}", flush=True)
    for box in boxes[:show]:
        area = box.to_dtype(layout.dbu)
        print(f"  at ({area.left:.3f}, {area.bottom:.3f}) to ({area.right:.3f}, {area.top:.3f}) um")
    if len(boxes) > show:
        print(f"  and {len(boxes) - show} more")
    return len(boxes)


def check(path, top_name, rules, show):
    print(f"reading {path}", flush=True)
    layout, cell = load_top_cell(path, top_name)
    print(f"top cell {cell.name}, database unit {layout.dbu:g} um", flush=True)
    total = 0

    # Measure LU.b
    if "LU.b" in rules:
        title = f"N+ active outside NWell farther than {LATCHUP_REACH_UM:g} um from a substrate tie"
        total += report("LU.b", title, latchup_markers(layout, cell), layout, show)

    # Measure the wide-metal spacing
    measured_layers = set()
    asked_layers = set()
    for name, layer_name, space, width, run in WIDE_RULES:
        if name not in rules:
            continue
        asked_layers.add(layer_name)
        title = f"{layer_name} space under {space:g} um beside a line wider than {width:g} um, run above {run:g} um"
        markers = wide_metal_markers(layout, cell, layer_name, space, width, run)
        if markers is None:
            print(f"{name}: {title}: no {layer_name} shapes, 0 violations", flush=True)
            continue
        measured_layers.add(layer_name)
        total += report(name, title, markers, layout, show)

    # A layout with no metal on any asked level is a wrong file or layer map, so it fails.
    if asked_layers and not measured_layers:
        raise RuleError(f"no shapes on {', '.join(sorted(asked_layers))}, so the wide-metal rules cannot be decided")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS layout.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--rule", action="append", choices=RULE_NAMES, help="rule to measure (default: every rule)")
    parser.add_argument("--show", type=int, default=5, help="locations printed for each rule (default 5)")
    args = parser.parse_intermixed_args(argv)
    rules = list(dict.fromkeys(args.rule)) if args.rule else RULE_NAMES

    try:
        violations = check(args.gds, args.top, rules, args.show)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        print("rules check FAILED: not every rule was measured")
        return 2

    if violations:
        print(f"rules check FAILED: {violations} violations in {len(rules)} rules")
        return 1
    print(f"rules check PASSED: {len(rules)} rules measured, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
