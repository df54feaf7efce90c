#!/usr/bin/env python3
"""Series metal of each first-group leg of the CMFF core, from the drawn geometry of an IHP SG13G2 GDS.

A leg's series metal is the resistance from its node label (S17, S3, S5, S18, S4, S6, on the text purpose of
the strap metal at the resistor end) to all the source contacts of that net tied together, through the
net's metal, vias and contacts. The track from a leg's fourth resistor section to its bypass switch is
measured the same way, from its label (T17_3, T3_3, T5_3, T18_3, T4_3, T6_3, on the drop from the section's
head) to the switch's drain contacts. The mismatch is the largest difference between legs that must match:
S17 with S3 and S18 with S4 within each side's unity mirror, and S17 with S18, S3 with S4 and S5 with S6
across sides, and the same three pairs of switch tracks.

The contacts at the far end are the Cont shapes of the label's net that sit over Activ, so the contact
resistance is included. The network comes from klayout.pex (RNetExtractor with square counting), which is exact for straight
straps with ports across their width. It assumes uniform current across every rectangle, so it leaves out the
crowding at bends and T-junctions and the spreading from a narrow label or via into a wide strap. The values
are typical at 27 C and are applied to the drawn widths, without the kit's line width deltas.
"""

import sys
from collections import defaultdict

import klayout.db as db
import klayout.pex as pex

from rules import LAYERS, LayoutError, arguments, load_top, netlist_nets, region

LEGS = ["S17", "S3", "S5", "S18", "S4", "S6", "T17_3", "T3_3", "T5_3", "T18_3", "T4_3", "T6_3"]
MATCHED = [("S17", "S3"), ("S18", "S4"), ("S17", "S18"), ("S3", "S4"), ("S5", "S6"),
           ("T17_3", "T18_3"), ("T3_3", "T4_3"), ("T5_3", "T6_3")]
TEXT_DATATYPE = 25

# typical sheet resistance in Ohm per square, SG13G2 Process Specification Rev. 1.2, section 2.13
SHEET_OHM = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# cut, lower, upper, typical Ohm per cut (same document, section 2.14) and the kit's cut size in um
# (Cnt_a, V1_a, Vn_a, TV1_a and TV2_a of the kit's default rule set)
CUTS = [
    ("Cont", "source", "Metal1", 17.0, 0.16),
    ("Via1", "Metal1", "Metal2", 9.0, 0.19),
    ("Via2", "Metal2", "Metal3", 9.0, 0.19),
    ("Via3", "Metal3", "Metal4", 9.0, 0.19),
    ("Via4", "Metal4", "Metal5", 9.0, 0.19),
    ("TopVia1", "Metal5", "TopMetal1", 2.2, 0.42),
    ("TopVia2", "TopMetal1", "TopMetal2", 1.1, 0.9),
]
# every source contact is a port of its own, so this sheet carries no current
SOURCE_OHM = 1e-6


def labels(layout, top):
    found = defaultdict(list)
    for name in SHEET_OHM:
        index = layout.find_layer(LAYERS[name][0], TEXT_DATATYPE)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found[text.string].append((name, db.Point(text.x, text.y)))
            shapes.next()
    for leg in LEGS:
        if not found[leg]:
            raise LayoutError(f"no label {leg} on the text purpose of a metal layer")
        if len(found[leg]) > 1:
            raise LayoutError(f"label {leg} is placed {len(found[leg])} times")
    return {leg: found[leg][0] for leg in LEGS}


def trace(shapes, leg, layer, point):
    net = {name: db.Region() for name in SHEET_OHM}
    net[layer] = db.Region([p for p in shapes[layer].each() if p.inside(point)])
    if net[layer].is_empty():
        raise LayoutError(f"label {leg} is not on {layer}")

    size = 0
    while size != sum(found.count() for found in net.values()):
        size = sum(found.count() for found in net.values())
        for cut, lower, upper, _, _ in CUTS[1:]:
            net[upper] += shapes[upper].overlapping(shapes[cut].overlapping(net[lower]))
            net[lower] += shapes[lower].overlapping(shapes[cut].overlapping(net[upper]))
            net[upper].merge()
            net[lower].merge()
    return net


def network(net, shapes, leg, layer, point, dbu):
    tech = pex.RExtractorTech()
    ids = {name: index for index, name in enumerate(["source", *SHEET_OHM, *(cut[0] for cut in CUTS)])}
    for name, sheet in [("source", SOURCE_OHM), *SHEET_OHM.items()]:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    for cut, lower, upper, ohm, side in CUTS:
        via = pex.RExtractorTechVia()
        via.cut_layer = ids[cut]
        via.bottom_conductor = ids[lower]
        via.top_conductor = ids[upper]
        via.resistance = ohm * side * side
        tech.add_via(via)

    sources = shapes["Cont"].overlapping(net["Metal1"]).overlapping(shapes["Activ"])
    if sources.is_empty():
        raise LayoutError(f"the net of {leg} reaches no Cont over Activ")
    geometry = {ids[name]: found for name, found in net.items()}
    geometry[ids["source"]] = sources
    geometry[ids["Cont"]] = sources
    for cut, lower, upper, _, _ in CUTS[1:]:
        geometry[ids[cut]] = shapes[cut].overlapping(net[lower]).overlapping(net[upper])
    extractor = pex.RNetExtractor(dbu)
    return extractor.extract(tech, geometry, {ids[layer]: [point]},
                             {ids["source"]: list(sources.each())})


def resistance(rnetwork, leg):
    merged = {}

    def find(key):
        while merged.get(key, key) != key:
            key = merged[key]
        return key

    names = {}
    for node in rnetwork.each_node():
        kind = node.type()
        if kind == pex.RNodeType.VertexPort:
            names[node.object_id()] = "start"
        elif kind == pex.RNodeType.PolygonPort:
            names[node.object_id()] = "sources"
        else:
            names[node.object_id()] = node.object_id()
    elements = [(names[element.a().object_id()], names[element.b().object_id()], element.resistance())
                for element in rnetwork.each_element()]
    for a, b, ohm in elements:
        if ohm == 0:
            merged[find(a)] = find(b)
    if find("start") == find("sources"):
        return 0.0

    graph = defaultdict(lambda: defaultdict(float))
    for a, b, ohm in elements:
        a, b = find(a), find(b)
        if a != b:
            graph[a][b] += 1 / ohm
            graph[b][a] += 1 / ohm
    ends = {find("start"), find("sources")}

    # eliminate the inner nodes, fewest neighbours first
    inner = [key for key in graph if key not in ends]
    while inner:
        inner.sort(key=lambda key: len(graph[key]))
        node = inner.pop(0)
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for a in neighbours:
            del graph[a][node]
        for a, ga in neighbours.items():
            for b, gb in neighbours.items():
                if a != b:
                    graph[a][b] += ga * gb / total
    conductance = graph[find("start")].get(find("sources"), 0.0)
    if conductance <= 0:
        raise LayoutError(f"no path from {leg} to its source contacts")
    return 1 / conductance


def mismatch(values):
    return max(abs(values[a] - values[b]) for a, b in MATCHED)


def check_legs(nets):
    """Every leg's node must be a net of the extracted netlist, flat names ending in the label."""
    for leg in LEGS:
        name = leg.lower()
        if not any(net == name or net.endswith("_" + name) for net in nets):
            raise LayoutError(f"the extracted netlist has no net {leg}")


def measure(path, cell_name=None, netlist=None):
    layout, top = load_top(path, cell_name)
    if netlist:
        check_legs(netlist_nets(netlist, top.name))
    shapes = {name: region(layout, top, name) for name in ["Activ", *SHEET_OHM, *(cut[0] for cut in CUTS)]}
    for found in shapes.values():
        found.merge()
    places = labels(layout, top)

    values = {}
    for leg, (layer, point) in places.items():
        net = trace(shapes, leg, layer, point)
        for other, (other_layer, other_point) in places.items():
            if other != leg and any(p.inside(other_point) for p in net[other_layer].each()):
                raise LayoutError(f"{leg} and {other} are one net")
        values[leg] = resistance(network(net, shapes, leg, layer, point, layout.dbu), leg)
    return values


def main(argv=None):
    args = arguments(__doc__.splitlines()[0], argv)
    try:
        values = measure(args.gds, args.cell, args.netlist)
    except LayoutError as error:
        print(f"leg_metal: {error}", file=sys.stderr)
        return 2
    for leg in LEGS:
        print(f"leg_ohm_{leg} = {values[leg]:.4f}")
    print(f"leg_mismatch_ohm = {mismatch(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
