#!/usr/bin/env python3
"""Own measurement of LU.b and the wide-line spacing rules on the flattened top cell of an IHP SG13G2 GDS.

The layers and derivations follow the kit's KLayout rule deck (its latch-up, Metal1, Metaln and TopMetal2
sections) and the values of its default rule set. LU.b is held strictly, so an N+ region fails when any part
of it lies beyond the reach of a tie, where the kit's deck only asks that the region touch the reach. A wide-metal violation is a
connected region of markers, so a gap between two wide lines counts once even though both lines flag it.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 128
WORST_STEP_UM = 0.01

# layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

CHECKED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class LayoutError(Exception):
    pass


def load_top(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from error
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, distance):
    if distance <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(distance)).merged()


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    wells = region(layout, top, "NWell") + region(layout, top, "PWell.block")
    nplus = activ - psd - region(layout, top, "nSD.block") - wells
    ties = (activ & psd) - wells
    nplus.merge()

    if nplus.is_empty():
        return 0, 0.0, []
    if ties.is_empty():
        return nplus.count(), math.inf, [p.bbox().center() for p in nplus.each()]

    outside = nplus - reach(ties, TIE_REACH_UM / dbu)
    failing = nplus.overlapping(outside)
    places = [p.bbox().center() for p in failing.each()]

    # bisect the distance at which every N+ point is covered
    low, high = 0.0, (nplus.bbox() + ties.bbox()).perimeter() / 2
    while high - low > WORST_STEP_UM / dbu:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return failing.count(), high * dbu, places


def wide_metal(layout, top):
    dbu = layout.dbu
    markers = {}
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        lines = metal - region(layout, top, "IND") if name == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        # no shielding, because every wide line is also in metal and would shield itself
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round((run + 0.001) / dbu), None, False)
        markers.setdefault(name, db.Region())
        markers[name] += pairs.polygons()
    places = [(name, p.bbox().center()) for name, found in markers.items() for p in found.merged().each()]
    return len(places), places


def netlist_nets(path, cell_name):
    """Net names of the extracted subcircuit that the sign-off hands over, which must be the GDS's top cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"no netlist at {path}: {error}") from None
    nets = set()
    found = False
    for line in text.splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", cell_name.lower()]:
            found = True
            nets.update(fields[2:])
        if fields and fields[0][0] in "cmrx" and found:
            nets.update(field for field in fields[1:] if "=" not in field)
    if not found:
        raise LayoutError(f"{path} holds no subcircuit {cell_name}, so the GDS is not the circuit handed over")
    return nets


def arguments(description, argv):
    """GDS, top cell and the extracted netlist of that cell, which the sign-off hands over."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same cell, checked against the GDS (default: $SIGNOFF_NETLIST)")
    return parser.parse_args(argv)


def measure(path, cell_name=None, netlist=None):
    layout, top = load_top(path, cell_name)
    if netlist:
        netlist_nets(netlist, top.name)
    if all(region(layout, top, name).is_empty() for name in CHECKED):
        raise LayoutError(f"{path}: cell {top.name} holds no Activ or metal to check")
    return layout, latchup(layout, top), wide_metal(layout, top)


def main(argv=None):
    args = arguments(__doc__.splitlines()[0], argv)
    try:
        layout, latchup_found, wide_found = measure(args.gds, args.cell, args.netlist)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    latchup_count, worst, latchup_places = latchup_found
    wide_count, wide_places = wide_found

    dbu = layout.dbu
    for place in latchup_places:
        print(f"rules: LU.b: N+ region at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um "
              f"has parts beyond {TIE_REACH_UM:g} um of a substrate tie", file=sys.stderr)
    for name, place in wide_places:
        print(f"rules: {name} wide-line space violated at ({place.x * dbu:.3f}, {place.y * dbu:.3f}) um",
              file=sys.stderr)
    print(f"latchup_violations = {latchup_count}")
    if math.isfinite(worst):
        print(f"latchup_worst_um = {worst:.2f}")
    else:
        print("rules: N+ diffusion with no substrate tie anywhere", file=sys.stderr)
    print(f"wide_metal_violations = {wide_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
