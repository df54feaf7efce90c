import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# unit table, top row first
UNITS = """
D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
D  13 12 11 13 12 11 13 12 11 13 12 11 13 D
D  12 11 13 D  12 11 13 12 11 D  13 11 12 D
D  11 13 12 D  11 13 D  12 13 D  11 12 13 D
D  12 13 11 12 13 11 12 11 13 12 11 13 12 D
D  D  D  D  T0 T2 T4 T3 T4 T1 D  D  D  D  D
D  12 13 11 12 13 11 12 11 13 12 11 13 12 D
D  13 12 11 D  13 12 D  13 11 D  12 13 11 D
D  12 11 13 D  11 12 13 11 12 D  13 11 12 D
D  13 11 12 13 11 12 13 11 12 13 11 12 13 D
D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
"""

# drain net of each entry
SEGMENTS = {
    "13": "D13",
    "12": "XB",
    "11": "XA",
    "T4": "B4",
    "T3": "B3",
    "T2": "B2",
    "T1": "B1",
    "T0": "B0",
}

# low-weight segments are single narrow devices at the unit's length, as in the trim netlist
NARROW = {"T2": "2.58u", "T1": "1.35u", "T0": "0.7u"}

UNIT = {"w": "5u", "l": "7.5u", "ng": "1"}
BYPASS = {"w": "40u", "l": "0.45u", "ng": "4"}
CASCODE = {"w": "80u", "l": "0.5u", "ng": "8"}
SECTION = {"w": "4u", "l": "21.5u", "b": "0"}
SWITCHES = [
    ("B4", "TRIM4", "8u"),
    ("B3", "TRIM3", "4u"),
    ("B2", "TRIM2", "2u"),
    ("B1", "TRIM1", "1u"),
    ("B0", "TRIM0", "1u"),
]

COLUMN_PITCH = 9.0
ROW_PITCH = 10.0
TIE_GAP = 2.5
TIES_AFTER = (3, 6)
TIE_OFFSET = 9.35
STRIP_SPAN = (-1.55, 7.95)
GATE_TRACK = 5.6
TRACK_WIDTH = 0.3
CHANNEL_TOP = -4.4
CHANNEL_PITCH = 0.8

# metal2 slots of a row, XA and XB mirrored about the gate centre
# quiet slots are filled only when a row runs out of free ones
FIXED_SLOTS = (1.0, 4.0)
FREE_SLOTS = (2.2, 2.8, -0.8, -1.4, 6.2, 6.8, 7.4)
QUIET_SLOTS = (-0.2, 0.4, 1.6, 3.4, 4.6)
# in the trim row VSS takes the slot beside the gate track and shields GN from the trim nets
GATE_SHIELD_SLOT = 6.2

# trunk offsets from the array centre
TRUNKS = {
    "GN": 0.0, "XA": -6.0, "XB": 6.0, "OUTA": -12.0, "OUTB": 12.0, "VSS": 18.0,
    "B4": -18.0, "B3": -24.0, "B2": -30.0, "B1": -36.0, "B0": -42.0, "D13": -48.0,
}
SPARE_TRUNKS = (24.0, 30.0, 36.0, 42.0, 48.0, 54.0, 60.0, -54.0, -60.0)
WIDE_TRUNKS = ("GN", "VSS", "OUTA", "OUTB")
TOP_PORTS = ("GN", "OUTA", "OUTB", "VSS")
CHANNEL_ORDER = ("XA", "XB", "OUTA", "OUTB", "GN", "D13", "T13_1", "B4", "B3", "B2", "B1", "B0")


def um(value):
    return int(round(value * 1000))


def rect(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Layers:
    def __init__(self, layout):
        get = layout.layer
        self.activ = get(1, 0)
        self.poly = get(5, 0)
        self.cont = get(6, 0)
        self.m1 = get(8, 0)
        self.via1 = get(19, 0)
        self.m2 = get(10, 0)
        self.via2 = get(29, 0)
        self.m3 = get(30, 0)
        self.tgo = get(44, 0)
        self.text = {self.m1: get(8, 25), self.m2: get(10, 25), self.m3: get(30, 25)}


def add(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(rect(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    add(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(parent, child, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def pcell(layout, name, params):
    kit.load_library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s, the layout's technology must be sg13g2" % name)
    return cell


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted((poly.bbox() for poly in region.each()), key=lambda b: (b.left, b.bottom))


def mos(layout, lay, params):
    device = pcell(layout, "nmosHV", params)
    strips = [b.center().x / 1000 for b in boxes(device, lay.m1)]
    gates = [(b.left / 1000, b.right / 1000) for b in boxes(device, lay.poly)]
    active = device.bbox_per_layer(lay.activ)
    return device, strips, gates, active.width() / 1000, active.height() / 1000


def riser(cell, lay, x, y_from, y_to):
    add(cell, lay.m1, x - 0.18, min(y_from, y_to) - 0.25, x + 0.18, max(y_from, y_to) + 0.25)


def read_table(text):
    rows = [line.split() for line in text.strip().splitlines()]
    for row in rows:
        if len(row) != len(rows[0]):
            raise ValueError("unit table rows differ in length")
        for entry in row:
            if entry != "D" and entry not in SEGMENTS:
                raise ValueError("unknown unit %r" % entry)
    return rows[::-1]


# every unit runs from its entry's drain net to VSS
def assign_nets(rows):
    nets = {}
    for r, row in enumerate(rows):
        for c, entry in enumerate(row):
            if entry != "D":
                nets[(r, c)] = (SEGMENTS[entry], "VSS")
    return nets


# XA and XB trade slots from row to row, so both see the same neighbours
def row_slots(pins, swap):
    fixed = dict(zip(("XB", "XA") if swap else ("XA", "XB"), FIXED_SLOTS))
    slots = {}
    others = []
    for net in pins:
        if net in fixed:
            slots[net] = fixed[net]
        else:
            others.append(net)
    rank = list(TRUNKS)
    others.sort(key=lambda n: (rank.index(n) if n in rank else len(rank), n))
    free = list(FREE_SLOTS) + list(QUIET_SLOTS)
    if "VSS" in others and not set(fixed) & set(pins):
        free.remove(GATE_SHIELD_SLOT)
        free.insert(others.index("VSS"), GATE_SHIELD_SLOT)
    if len(others) > len(free):
        raise ValueError("a row needs %d tracks, it has %d" % (len(others), len(free)))
    slots.update(zip(others, free))
    return slots


def unit_cells(layout, lay):
    device, strips, gates, width, height = mos(layout, lay, UNIT)
    gate_x = 0.5 * (gates[0][0] + gates[0][1])
    cells = []
    for name in ("cmff_second_unit", "cmff_second_dummy"):
        cells.append(unit_cell(layout, lay, name, device, strips, gate_x, height))

    # dummies hold gate, source and drain on one strap
    add(cells[1], lay.m1, strips[0], GATE_TRACK - 0.2, strips[-1], GATE_TRACK + 0.2)
    return cells, strips, gate_x, width, height


def unit_cell(layout, lay, name, device, strips, gate_x, height):
    cell = layout.create_cell(name)
    place(cell, device, 0, 0)
    for x in strips:
        add(cell, lay.m1, x - 0.18, STRIP_SPAN[0], x + 0.18, STRIP_SPAN[1])
    add(cell, lay.poly, gate_x - 0.3, height, gate_x + 0.3, GATE_TRACK + 0.3)
    square(cell, lay.cont, gate_x, GATE_TRACK, 0.16)
    square(cell, lay.m1, gate_x, GATE_TRACK, 0.4)
    return cell


# a narrow segment sits in a unit's place with the unit's strips and gate track
def narrow_cells(layout, lay, strips, gate_x):
    cells = {}
    for entry, width in NARROW.items():
        device, found, gates, _, height = mos(layout, lay, dict(UNIT, w=width))
        centre = 0.5 * (gates[0][0] + gates[0][1])
        if any(abs(a - b) > 1e-6 for a, b in zip(found, strips)) or abs(centre - gate_x) > 1e-6:
            raise ValueError("segment %s does not line up with the unit" % entry)
        name = "cmff_second_%s" % entry.lower()
        cells[entry] = unit_cell(layout, lay, name, device, strips, gate_x, height)
    return cells


class Routes:
    def __init__(self, cell, lay, trunk_x):
        self.cell = cell
        self.lay = lay
        self.trunk_x = trunk_x
        self.reach = {}

    def track(self, net, y, xs, height=TRACK_WIDTH):
        xs = list(xs)
        if net in self.trunk_x:
            x = self.trunk_x[net]
            xs.append(x)
            self.reach.setdefault(net, []).append(y)
            for dx in self.via_offsets(net):
                square(self.cell, self.lay.via2, x + dx, y, 0.19)
        end = 0.5 if net in WIDE_TRUNKS else 0.3
        add(self.cell, self.lay.m2, min(xs) - end, y - height / 2, max(xs) + end, y + height / 2)

    def pins(self, net, y, xs):
        for x in xs:
            square(self.cell, self.lay.via1, x, y, 0.19)
        self.track(net, y, xs)

    def tie(self, y):
        x = self.trunk_x["VSS"]
        for dx in self.via_offsets("VSS"):
            square(self.cell, self.lay.via1, x + dx, y, 0.19)
        self.track("VSS", y, [x], height=0.7)

    def via_offsets(self, net):
        return (-0.3, 0.3) if net in WIDE_TRUNKS else (0.0,)

    def trunks(self, top_y):
        ports = {}
        for net, x in self.trunk_x.items():
            ys = self.reach.get(net)
            if not ys:
                continue
            half = 1.0 if net in WIDE_TRUNKS else 0.5
            high = top_y if net in TOP_PORTS else max(ys) + 0.3
            add(self.cell, self.lay.m3, x - half, min(ys) - 0.3, x + half, high)
            if net in TOP_PORTS:
                ports[net] = (self.lay.m3, rect(x - half, top_y - 2.0, x + half, top_y))
        return ports


def transistor(layout, cell, lay, params, x, top_y, nets, mirror=False):
    device, strips, gates, width, height = mos(layout, lay, params)
    y = top_y - height
    if mirror:
        place(cell, device, x + width, y, mirror=True)
        strips = [width - s for s in reversed(strips)]
        gates = [(width - b, width - a) for a, b in reversed(gates)]
    else:
        place(cell, device, x, y)
    pins = {net: [] for net in nets}
    for k, s in enumerate(strips):
        pins[nets[k % 2]].append(x + s)

    # gate bar below the fingers
    add(cell, lay.poly, x + gates[0][0], y - 0.9, x + gates[-1][1], y - 0.18)
    centres = [x + 0.5 * (a + b) for a, b in gates]
    for xc in centres:
        square(cell, lay.cont, xc, y - 0.54, 0.16)
    add(cell, lay.m1, centres[0] - 0.2, y - 0.74, centres[-1] + 0.2, y - 0.34)
    return pins, (0.5 * (centres[0] + centres[-1]), y - 0.54)


def channel_slots(spans):
    taken = []
    slots = {}
    for net in CHANNEL_ORDER:
        low, high = spans[net]
        k = 0
        while any(j == k and low < b + 1.0 and a - 1.0 < high for j, a, b in taken):
            k += 1
        taken.append((k, low, high))
        slots[net] = k
    return slots


def draw(layout):
    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError("the layout must use a 1 nm database unit")
    lay = Layers(layout)
    top = layout.create_cell("cmff_second")
    rows = read_table(UNITS)
    nets = assign_nets(rows)
    (unit, dummy), strips, gate_x, unit_w, unit_h = unit_cells(layout, lay)
    narrow = narrow_cells(layout, lay, strips, gate_x)
    source_x, drain_x = strips[0], strips[-1]

    # row origins, tie rows between groups
    base = []
    y = 0.0
    for r in range(len(rows)):
        base.append(y)
        y += ROW_PITCH + (TIE_GAP if r in TIES_AFTER else 0.0)
    array_right = (len(rows[0]) - 1) * COLUMN_PITCH + unit_w
    centre = 0.5 * array_right

    # trunks for every outside net and every string that changes row
    rows_of = {}
    for (r, c), pair in nets.items():
        for net in pair:
            rows_of.setdefault(net, set()).add(r)
    trunk_x = {net: centre + dx for net, dx in TRUNKS.items()}
    spare = list(SPARE_TRUNKS)
    for net in sorted(rows_of):
        if net not in trunk_x and len(rows_of[net]) > 1:
            if not spare:
                raise ValueError("no trunk left for %s" % net)
            trunk_x[net] = centre + spare.pop(0)
    routes = Routes(top, lay, trunk_x)

    # unit array
    for r, row in enumerate(rows):
        pins = {}
        gate_pins = []
        for c, entry in enumerate(row):
            x0 = c * COLUMN_PITCH
            if entry == "D":
                place(top, dummy, x0, base[r])
                pins.setdefault("VSS", []).append(x0 + source_x)
                continue
            place(top, narrow.get(entry, unit), x0, base[r])
            drain, source = nets[(r, c)]
            pins.setdefault(drain, []).append(x0 + drain_x)
            pins.setdefault(source, []).append(x0 + source_x)
            gate_pins.append(x0 + gate_x)
        for net, slot in row_slots(pins, r % 2).items():
            routes.pins(net, base[r] + slot, pins[net])
        if gate_pins:
            routes.pins("GN", base[r] + GATE_TRACK, gate_pins)

    # thick oxide is drawn per group of rows and kept off the ties, because TGO.a flags a tie inside it
    edges = [0] + [r + 1 for r in TIES_AFTER] + [len(rows)]
    for first, last in zip(edges, edges[1:]):
        add(top, lay.tgo, -0.6, base[first] - 0.6, array_right + 0.6, base[last - 1] + unit_h + 0.6)

    # substrate ties
    tie_rows = [-3.2] + [base[r] + TIE_OFFSET for r in TIES_AFTER] + [base[-1] + TIE_OFFSET]
    tie_strip = pcell(layout, "ptap1", {"w": "%gu" % (array_right + 1.0), "l": "1u"})
    for y in tie_rows:
        place(top, tie_strip, -0.5, y - 0.5)
        routes.tie(y)
    block_top = tie_rows[-1] + 1.5

    # periphery, active tops on one line below the channel
    device_top = CHANNEL_TOP - CHANNEL_PITCH * (len(CHANNEL_ORDER) - 1) - 1.5
    pins = {net: [] for net in CHANNEL_ORDER}
    gates = {}

    # level shift sections
    res = pcell(layout, "rppd", SECTION)
    low_pin, high_pin = boxes(res, lay.m1)
    left = centre - 66.0
    y = device_top - high_pin.top / 1000
    for k in range(3):
        place(top, res, left + 6.0 * k, y)
    low = (y + low_pin.bottom / 1000, y + low_pin.top / 1000)
    high = (y + high_pin.bottom / 1000, y + high_pin.top / 1000)
    add(top, lay.m1, left - 1.0, low[0], left + 10.0, low[1])
    add(top, lay.m1, left + 6.0, high[0], left + 16.0, high[1])
    add(top, lay.m1, left + 12.0, low[0], left + 17.0, low[1])
    pins["T13_1"].append(left - 0.8)
    pins["D13"].append(left + 16.8)
    pins["GN"].append(left + 2.0)
    res_bottom = y + res.bbox().bottom / 1000
    risers = [(left - 0.8, low[0], "T13_1"), (left + 16.8, low[0], "D13"), (left + 2.0, high[0], "GN")]

    # bypass, trim switches and cascodes
    found, pin = transistor(layout, top, lay, BYPASS, left + 20.0, device_top, ["T13_1", "D13"])
    gates["HS"] = [pin]
    strips_of = [found]
    x = left + 27.0
    for net, gate, w in SWITCHES:
        found, pin = transistor(layout, top, lay, {"w": w, "l": "0.45u", "ng": "1"}, x, device_top, ["XA", net])
        strips_of.append(found)
        gates[gate] = [pin]
        x += 3.0
    cascode_w = mos(layout, lay, CASCODE)[3]
    found_a, gate_a = transistor(layout, top, lay, CASCODE, centre - 4.0 - cascode_w, device_top, ["XA", "OUTA"])
    found_b, gate_b = transistor(layout, top, lay, CASCODE, centre + 4.0, device_top, ["XB", "OUTB"], mirror=True)
    strips_of += [found_a, found_b]
    gates["VBNC2"] = [gate_a, gate_b]
    for found in strips_of:
        for net, xs in found.items():
            pins[net] += xs
            risers += [(xp, device_top - 0.3, net) for xp in xs]
    lowest = min(pin[1] for group in gates.values() for pin in group) - 0.4
    add(top, lay.tgo, left + 19.4, lowest - 0.6, centre + 4.6 + cascode_w, device_top + 0.6)

    # channel tracks
    spans = {}
    for net in CHANNEL_ORDER:
        xs = pins[net] + ([trunk_x[net]] if net in trunk_x else [])
        spans[net] = (min(xs), max(xs))
    slot = channel_slots(spans)
    track_y = {net: CHANNEL_TOP - CHANNEL_PITCH * slot[net] for net in CHANNEL_ORDER}
    for xr, y0, net in risers:
        riser(top, lay, xr, y0, track_y[net])
    for net in CHANNEL_ORDER:
        routes.pins(net, track_y[net], pins[net])

    # bottom tie and gate ports
    tie_y = min(lowest, res_bottom) - 1.2
    block_bottom = tie_y - 1.5
    place(top, tie_strip, -0.5, tie_y - 0.5)
    routes.tie(tie_y)
    ports = {}
    for gate, found in gates.items():
        xs = [p[0] for p in found]
        yg = found[0][1]
        for xp in xs:
            square(top, lay.via1, xp, yg, 0.19)
        xp = 0.5 * (min(xs) + max(xs))
        add(top, lay.m2, min(xs) - 0.5, yg - 0.5, max(xs) + 0.5, yg + 0.5)
        add(top, lay.m2, xp - 0.5, block_bottom, xp + 0.5, yg)
        ports[gate] = (lay.m2, rect(xp - 0.5, block_bottom, xp + 0.5, block_bottom + 1.0))

    ports.update(routes.trunks(block_top))
    for name, (layer, box) in ports.items():
        top.shapes(lay.text[layer]).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))

    # lower left corner to the origin
    corner = top.bbox()
    shift = db.Trans(-corner.left, -corner.bottom)
    top.transform(shift)
    return top, {name: (layer, box.transformed(shift)) for name, (layer, box) in ports.items()}


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit.write(draw, globals().get("out") or os.path.join(root, "build", "gds", "cmff_second.gds"))
