import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "cmff_first"

# unit rows of the VNW well, bottom row first
# D is a dummy, A17, A3 and A5 are units of M17, M3 and M5, and B18, B4 and B6 of M18, M4 and M6
UNITS = [
    "D A17 B18 A3 B4 A5 B6 A3 B4 A17 B18 B18 A17 B4 A3 B6 A5 B4 A3 B18 A17 D",
    "D B4 A3 B18 A17 B6 A5 B18 A17 B4 A3 A3 B4 A17 B18 A5 B6 A17 B18 A3 B4 D",
    "D B4 A3 B18 A17 B6 A5 B18 A17 B4 A3 A3 B4 A17 B18 A5 B6 A17 B18 A3 B4 D",
    "D A17 B18 A3 B4 A5 B6 A3 B4 A17 B18 B18 A17 B4 A3 B6 A5 B4 A3 B18 A17 D",
]

# unit: side, leg
LEGS = {"A17": ("a", "17"), "A3": ("a", "3"), "A5": ("a", "5"),
        "B18": ("b", "18"), "B4": ("b", "4"), "B6": ("b", "6")}
SIDE = {"17": "a", "3": "a", "5": "a", "18": "b", "4": "b", "6": "b"}
SOURCE_ORDER = ["17", "3", "5", "6", "4", "18"]
DRAIN_ORDER = ["17", "3", "5", "6", "4", "18"]

# resistor columns, left to right, as leg:section
LOWER = ["4:1", "3:4", "18:1", "17:4", "6:1", "5:4", "5:1", "6:4", "17:1", "18:4", "3:1", "4:4"]
UPPER = ["17:3", "18:2", "4:2", "3:3", "5:3", "6:2", "6:3", "5:2", "3:2", "4:3", "18:3", "17:2"]

# source strap trunks over the unit array
TRUNKS = {"3": -2.9, "17": 2.9, "5": -14.5, "6": -8.7, "18": 8.7, "4": 14.5}

# source track levels, lowest first. The order keeps the drop of a lower level clear of the
# Metal2 run of every higher level, which lies under that level's trunk.
LEVELS = ["3", "17", "5", "18", "6", "4"]

# every source track has this many squares, so its width follows its length and the legs of
# one mirror see the same series metal.
STRAP_SQUARES = 8.0

# node tracks between the resistor rows, from the lowest
MIDDLE = ["1:17", "1:3", "1:5", "1:18", "1:4", "1:6", "3:17", "3:3", "3:18", "3:4", "3:5", "3:6"]

# node tracks above the upper row, from the lowest
ROOF = ["17", "3", "5", "18", "4", "6"]

# bypass switches, nearest the resistor array first
SWITCHES = {"a": [("5", 10.0), ("3", 20.0), ("17", 20.0)],
            "b": [("6", 10.0), ("4", 20.0), ("18", 20.0)]}

# band of the tracks from the T*_3 nodes to the bypass switches; the longer track of a
# matched pair fills it, and the shorter one is narrowed to the same squares
SWITCH_TRACK = 3.0

# side a cascodes from the left edge inwards, as name, source leg, drain and fingers
CASCODES = [("M52", "17", "DA", 20), ("M19", "3", "OUTA", 20), ("M54", "5", "GN", 10)]
CASCODE_X = [-52.5, -31.5, -11.6]

PITCH = 2.0
# room for a well tie in the middle of each row, which keeps every unit within 20 um of a tie
CENTRE_TAP = 1.8
UNIT_W = 4.5
UNIT_L = 0.5
ACTIVE_X = 1.18
S_WIDTH = 2.0
D_WIDTH = 1.0
BUS_SPACE = 0.4
GATE_BUS = (0.22, 0.62)
TRUNK_W = 5.0
BIG = (20.0, 76.68)
SMALL = (4.0, 30.58)
COLUMN_GAP = 1.4
HEAD_PAD = 1.9
FINGER_PITCH = 0.88
SWITCH_PITCH = 0.78
SWITCH_FINGERS = 8
CASCODE_Y = -24.0
CASCODE_W = 10.0
BOTTOM = -29.4
EDGE = 129.0
VDD_X = 124.5
D_TRUNK_X = [26.0, 28.0, 30.0]
GATE_TRUNK_X = 33.0


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (kit.snap(v) for v in (x1, y1, x2, y2))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Block:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.ports = {}

    def rect(self, name, b):
        return kit.rect(self.cell, name, b)

    def via(self, lower, upper, b):
        return kit.via(self.cell, lower, upper, b)

    def port(self, name, metal, b):
        self.ports[name] = kit.pin(self.cell, metal, name, b)


def mirror(side, x):
    return x if side == "b" else -x


# unit array

def rows_and_channels():
    s_channel = 6 * S_WIDTH + 5 * BUS_SPACE
    d_channel = 6 * D_WIDTH + 5 * BUS_SPACE
    edge = GATE_BUS[1] + BUS_SPACE
    rows = []
    channels = [(-edge - d_channel, "d")]
    y = 0.0
    for index in range(len(UNITS)):
        turned = index % 2 == 1
        rows.append((y, turned))
        channels.append((y + UNIT_W + edge, "d" if turned else "s"))
        y += UNIT_W + 2 * edge + (d_channel if turned else s_channel)
    return rows, channels


def bus_levels(start, kind):
    width = S_WIDTH if kind == "s" else D_WIDTH
    order = SOURCE_ORDER if kind == "s" else DRAIN_ORDER
    return {leg: (start + i * (width + BUS_SPACE), start + i * (width + BUS_SPACE) + width)
            for i, leg in enumerate(order)}


# turned rows are rotated in place, so the extensions of the two rows that share a channel
# fall in alternate halves of each slot.
def unit_trans(x, y, turned):
    if turned:
        return db.DTrans(db.DTrans.R180, db.DVector(x + ACTIVE_X, y + UNIT_W))
    return db.DTrans(db.DVector(x, y))


def gate_pad(block, trans, top):
    if top:
        pieces = [("GatPoly", box(0.34, UNIT_W, 0.84, UNIT_W + 0.64)),
                  ("Cont", box(0.51, UNIT_W + 0.34, 0.67, UNIT_W + 0.50)),
                  ("Metal1", box(0.46, UNIT_W + 0.24, 0.72, UNIT_W + 0.60))]
    else:
        pieces = [("GatPoly", box(0.34, 0, 0.84, -0.64)),
                  ("Cont", box(0.51, -0.34, 0.67, -0.50)),
                  ("Metal1", box(0.46, -0.24, 0.72, -0.60))]
    for name, piece in pieces:
        block.rect(name, trans * piece)


def extension(block, xs, start, bus, upward):
    low, high = bus
    if upward:
        block.rect("Metal1", box(xs.left, start - 0.2, xs.right, high))
    else:
        block.rect("Metal1", box(xs.left, start + 0.2, xs.right, low))
    block.via("Metal1", "Metal2", box(xs.left, low, xs.right, high))


def draw_units(block):
    layout = block.layout
    unit = kit.device(layout, "pmosHV", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1)
    rows, channels = rows_and_channels()
    levels = [bus_levels(start, kind) for start, kind in channels]
    count = len(UNITS[0].split())
    left = -(count * PITCH + CENTRE_TAP) / 2 + (PITCH - ACTIVE_X) / 2
    span = left + PITCH - 0.45
    gates = {"a": [], "b": []}

    for index, (y, turned) in enumerate(rows):
        entries = UNITS[index].split()
        if len(entries) != count:
            raise ValueError(f"unit row {index} has {len(entries)} entries, not {count}")
        below, above = levels[index], levels[index + 1]
        sources, drains = (below, above) if turned else (above, below)
        low = (y - GATE_BUS[1], y - GATE_BUS[0])
        high = (y + UNIT_W + GATE_BUS[0], y + UNIT_W + GATE_BUS[1])
        # a gate pad sits beside the extension of the strip at its end of the unit. Side a takes
        # the drain end in the lower half of the rows and the source end in the upper half, and
        # side b the other, so DA and DB couple alike to drains and to sources.
        drain_end, source_end = (high, low) if turned else (low, high)
        swap = 2 * index >= len(UNITS)
        band = {"a": source_end if swap else drain_end, "b": drain_end if swap else source_end}
        source_edge = y if turned else y + UNIT_W
        drain_edge = y + UNIT_W if turned else y

        for slot, entry in enumerate(entries):
            x = left + slot * PITCH + (CENTRE_TAP if 2 * slot >= count else 0.0)
            trans = unit_trans(x, y, turned)
            block.cell.insert(db.DCellInstArray(unit.cell_index(), trans))
            if entry == "D":
                gate_pad(block, trans, top=False)
                block.rect("Metal1", trans * box(0.07, 0.3, 1.11, UNIT_W - 0.3))
                block.rect("Metal1", trans * box(0.46, -0.3, 0.72, 0.4))
                continue
            side, leg = LEGS[entry]
            gate_pad(block, trans, top=(band[side] == high) != turned)
            extension(block, trans * box(-0.29, 0, 0.23, 1), source_edge, sources[leg], not turned)
            extension(block, trans * box(0.95, 0, 1.47, 1), drain_edge, drains[leg], turned)
            cut = trans * box(0.495, 0, 0.685, 1)
            bottom = band[side][0] + 0.105
            block.rect("Via1", box(cut.left, bottom, cut.right, bottom + 0.19))

        block.rect("Metal2", box(-GATE_TRUNK_X - 0.5, band["a"][0], -span, band["a"][1]))
        block.rect("Metal2", box(span, band["b"][0], GATE_TRUNK_X + 0.5, band["b"][1]))
        gates["a"].append(band["a"])
        gates["b"].append(band["b"])

        # well ties and dummies on VNW
        for end in (left - 2.2, -0.5, -left + 1.2):
            kit.tap(block.cell, "ntap1", box(end, y, end + 1.0, y + UNIT_W))
        block.rect("Metal1", box(left - 1.4, y + 1.0, left + 0.6, y + 3.5))
        block.rect("Metal1", box(-left - 0.6, y + 1.0, -left + 1.4, y + 3.5))

    for buses in levels:
        for low, high in buses.values():
            block.rect("Metal2", box(span, low, -span, high))

    top = rows[-1][0] + UNIT_W
    for end in (left - 2.2, -left + 1.2):
        block.rect("Metal1", box(end + 0.08, 0.0, end + 0.92, top))
    block.rect("NWell", box(left - 2.9, channels[0][0] - 0.5, -left + 2.9, channels[-1][0] + 8.5))
    block.rect("ThickGateOx", box(left - 0.7, -1.0, -left + 0.7, top + 1.0))

    return {"rows": rows, "channels": channels, "levels": levels, "span": span,
            "left": left, "gates": gates, "top": channels[-1][0] + 6 * D_WIDTH + 5 * BUS_SPACE}


def draw_unit_trunks(block, array):
    levels = array["levels"]
    channels = array["channels"]
    span = array["span"]

    # drain trunks beside the array
    for side in ("a", "b"):
        legs = [leg for leg in DRAIN_ORDER if SIDE[leg] == side]
        for leg, x in zip(legs, D_TRUNK_X):
            x = mirror(side, x)
            ends = []
            for (start, kind), buses in zip(channels, levels):
                if kind != "d":
                    continue
                low, high = buses[leg]
                outer = x - 0.6 if side == "a" else x + 0.6
                block.rect("Metal2", box(outer, low, -span if side == "a" else span, high))
                block.via("Metal2", "Metal3", box(x - 0.6, low, x + 0.6, high))
                ends += [low, high]
            block.rect("Metal3", box(x - 0.6, min(ends), x + 0.6, max(ends)))

    # gate trunks, DA on the left and DB on the right
    for side, name in (("a", "DA"), ("b", "DB")):
        x = mirror(side, GATE_TRUNK_X)
        for low, high in array["gates"][side]:
            block.via("Metal2", "Metal3", box(x - 0.5, low, x + 0.5, high))
        top = max(high for _, high in array["gates"][side])
        kit.strap(block.cell, "Metal3", x, BOTTOM, x, top, 1.0)
        block.port(name, "Metal3", box(x - 0.5, BOTTOM, x + 0.5, BOTTOM + 1.0))

    # source trunks over the array
    joint = array["top"] + 1.0
    for leg, x in TRUNKS.items():
        lows = []
        for (start, kind), buses in zip(channels, levels):
            if kind != "s":
                continue
            low, high = buses[leg]
            block.via("Metal2", "Metal3", box(x - TRUNK_W / 2, low, x + TRUNK_W / 2, high))
            lows.append(low)
        block.rect("Metal3", box(x - TRUNK_W / 2, min(lows), x + TRUNK_W / 2, joint + 3.0))
        block.via("Metal2", "Metal3", box(x - TRUNK_W / 2, joint, x + TRUNK_W / 2, joint + 3.0))

    # VNW out to the left edge
    left = array["left"]
    block.via("Metal1", "Metal2", box(left - 2.12, 1.5, left - 1.28, 3.0))
    block.rect("Metal2", box(-EDGE, 1.5, left - 1.28, 3.0))
    block.port("VNW", "Metal2", box(-EDGE, 1.5, -EDGE + 1.0, 3.0))
    return joint


# cascodes below the array

def draw_cascode(block, x, fingers, gate_line):
    layout = block.layout
    width = fingers * FINGER_PITCH + 0.3
    device = kit.device(layout, "pmosHV", w=f"{fingers * CASCODE_W:g}u", l="0.5u", ng=fingers)
    kit.place(block.cell, device, x, CASCODE_Y)
    y = CASCODE_Y
    top = y + CASCODE_W
    block.rect("GatPoly", box(x + 0.34, top + 0.1, x + width - 0.34, top + 0.8))
    kit.cut_array(block.cell, "Cont", box(x + 0.5, top + 0.37, x + width - 0.5, top + 0.53))
    block.rect("Metal1", box(x + 0.3, top + 0.25, x + width - 0.3, top + 0.7))
    block.via("Metal1", "Metal2", box(x + 0.4, gate_line[0], x + width - 0.4, gate_line[1]))
    for column in range(fingers + 1):
        c = x + 0.15 + column * FINGER_PITCH
        if column % 2 == 0:
            block.via("Metal1", "Metal3", box(c - 0.125, y + 5.3, c + 0.125, y + 9.8))
        else:
            block.via("Metal1", "Metal2", box(c - 0.125, y + 0.2, c + 0.125, y + 4.7))
    block.rect("Metal2", box(x, y + 0.2, x + width, y + 4.7))
    block.via("Metal2", "Metal3", box(x, y + 0.2, x + width, y + 4.7))
    block.rect("Metal3", box(x, y + 5.3, x + width, y + 9.8))
    return width


def draw_cascodes(block, array):
    y = CASCODE_Y
    gate_line = (y + CASCODE_W + 0.25, y + CASCODE_W + 0.7)
    bottom_buses = array["levels"][0]
    span = array["span"]
    for side, gate in (("a", "VBPCA"), ("b", "VBPCB")):
        edges = []
        for (_, leg, drain, fingers), x in zip(CASCODES, CASCODE_X):
            width = fingers * FINGER_PITCH + 0.3
            left = x if side == "a" else -x - width
            draw_cascode(block, left, fingers, gate_line)
            edges += [left, left + width]
            centre = left + width / 2
            low, high = bottom_buses[leg if side == "a" else partner(leg)]
            if side == "a":
                block.rect("Metal2", box(min(centre - 1.5, span), low, span, high))
            else:
                block.rect("Metal2", box(-span, low, max(centre + 1.5, -span), high))
            block.via("Metal2", "Metal3", box(centre - 1.5, low, centre + 1.5, high))
            block.rect("Metal3", box(centre - 1.5, y + 5.3, centre + 1.5, high))
            if drain == "DA":
                trunk = mirror(side, GATE_TRUNK_X)
                block.rect("Metal3", box(left + width, y + 0.2, trunk, y + 4.7) if side == "a"
                           else box(trunk, y + 0.2, left, y + 4.7))
            elif drain == "OUTA":
                output = "OUTA" if side == "a" else "OUTB"
                kit.strap(block.cell, "Metal3", centre, BOTTOM, centre, y + 0.2, 3.0)
                block.port(output, "Metal3", box(centre - 1.5, BOTTOM, centre + 1.5, BOTTOM + 1.0))
        outer = -EDGE if side == "a" else EDGE
        block.rect("Metal2", box(outer, gate_line[0], min(edges) if side == "b" else max(edges),
                                 gate_line[1]))
        block.port(gate, "Metal2", box(outer, gate_line[0], outer + mirror(side, -1.0), gate_line[1]))

    inner = -CASCODE_X[-1] - (CASCODES[-1][3] * FINGER_PITCH + 0.3)
    block.rect("Metal3", box(-inner - 0.01, y + 0.2, inner + 0.01, y + 4.7))
    kit.strap(block.cell, "Metal3", 0.0, BOTTOM, 0.0, y + 0.2, 3.0)
    block.port("GN", "Metal3", box(-1.5, BOTTOM, 1.5, BOTTOM + 1.0))

    reach = -CASCODE_X[0] + 1.0
    block.rect("NWell", box(-reach, y - 2.9, reach, y + CASCODE_W + 1.5))
    block.rect("ThickGateOx", box(-reach + 0.3, y - 0.62, reach - 0.3, y + CASCODE_W + 1.0))
    kit.tap(block.cell, "ntap1", box(-reach + 1.0, y - 2.4, reach - 1.0, y - 1.4))
    block.rect("Metal1", box(-VDD_X - 3.0, y - 2.37, -reach + 3.0, y - 1.43))
    block.rect("Metal1", box(reach - 3.0, y - 2.37, VDD_X + 3.0, y - 1.43))
    for x in (-VDD_X - 1.5, VDD_X + 1.5):
        block.via("Metal1", "Metal3", box(x - 1.5, y - 2.37, x + 1.5, y - 1.43))

    kit.tap(block.cell, "ptap1", box(-reach + 1.0, BOTTOM + 0.2, reach - 1.0, BOTTOM + 1.2))
    block.port("VSS", "Metal1", box(-reach + 1.1, BOTTOM + 0.25, reach - 1.1, BOTTOM + 1.15))


def partner(leg):
    return {"17": "18", "3": "4", "5": "6"}[leg]


# resistor array

def columns():
    result = []
    x = -(8 * (BIG[0] + COLUMN_GAP) + 4 * (SMALL[0] + COLUMN_GAP) - COLUMN_GAP) / 2
    for lower, upper in zip(LOWER, UPPER):
        leg = lower.split(":")[0]
        size = SMALL if leg in ("5", "6") else BIG
        result.append((x, size, lower, upper))
        x += size[0] + COLUMN_GAP
    return result


def resistor(block, x, y, size):
    cell = kit.device(block.layout, "rppd", w=f"{size[0]:g}u", l=f"{size[1]:g}u", b=0)
    kit.place(block.cell, cell, x, y)
    width = size[0]
    block.rect("Metal1", box(x + 0.02, y - 0.13 - HEAD_PAD, x + width - 0.02, y - 0.13))
    block.rect("Metal1", box(x + 0.02, y + size[1] + 0.13, x + width - 0.02, y + size[1] + 0.13 + HEAD_PAD))


def head(y, size, top):
    """y range of the head pad"""
    if top:
        return (y + size[1] + 0.13, y + size[1] + 0.13 + HEAD_PAD)
    return (y - 0.13 - HEAD_PAD, y - 0.13)


def drop(block, xs, pad, level, width_cut=None):
    """M2 drop from a head pad to a M3 track level"""
    x1, x2 = xs
    cut = width_cut or (x1, x2)
    block.via("Metal1", "Metal2", box(cut[0], pad[0] + 0.05, cut[1], pad[1] - 0.05))
    low, high = level
    block.rect("Metal2", box(x1, min(pad[0], low), x2, max(pad[1], high)))
    block.via("Metal2", "Metal3", box(x1, low, x2, high))


def switch_places(cols):
    """x and width of each leg's bypass switch"""
    width = SWITCH_FINGERS * SWITCH_PITCH + 0.3
    places = {}
    for side in ("a", "b"):
        edge = cols[0][0] - 2.6 if side == "a" else cols[-1][0] + cols[-1][1][0] + 2.6
        for leg, _ in SWITCHES[side]:
            x = edge - width if side == "a" else edge
            places[leg] = (x, width)
            edge = x - 2.0 if side == "a" else x + width + 2.0
    return places


def lower_drop(x, size):
    """x range of the drop from a lower-row resistor's upper head"""
    return (x + size[0] / 2 + 0.2, x + size[0] - 0.2)


def upper_drop(x, size):
    """x range of the drop from an upper-row resistor's lower head"""
    return (x + 0.2, x + size[0] / 2 - 0.2)


def switch_stretches(cols, middle, y_lower):
    """Each leg's stretch of track from its fourth section's drop to its switch, and its width.

    The current of the high-speed range runs from the switch along this stretch
    and down the drop, in series with the switch. Both metals have the same sheet
    resistance, so the legs of a matched pair are given the same squares: the
    longer leg keeps the full band, and the other is narrowed. The via rows at
    the switch, at the drop and at a third section's drop on the way keep the
    full band, and are alike for both legs of a pair."""
    places = switch_places(cols)
    stretches = {}
    fixed = {}
    for x, size, lower, _ in cols:
        leg, section = lower.split(":")
        if section != "4":
            continue
        near, far = lower_drop(x, size)
        start, width = places[leg]
        stretch = (start + width, near) if SIDE[leg] == "a" else (far, start)
        low, _ = middle["3:" + leg]
        pad = head(y_lower, size, top=True)
        fixed[leg] = (low - pad[1]) / (far - near)
        stretches[leg] = stretch
    crossing = {leg: 0.0 for leg in stretches}
    for x, size, _, upper in cols:
        leg, section = upper.split(":")
        xs = upper_drop(x, size)
        if section == "3" and stretches[leg][0] <= xs[0] and xs[1] <= stretches[leg][1]:
            crossing[leg] = xs[1] - xs[0]
            fixed[leg] += crossing[leg] / SWITCH_TRACK

    def squares(leg, width):
        start, end = stretches[leg]
        return fixed[leg] + (end - start - crossing[leg]) / width

    widths = {}
    for leg in ("17", "3", "5"):
        pair = (leg, partner(leg))
        budget = max(squares(name, SWITCH_TRACK) for name in pair)
        for name in pair:
            start, end = stretches[name]
            widths[name] = (end - start - crossing[name]) / (budget - fixed[name])
    return {leg: (stretches[leg], widths[leg]) for leg in stretches}


def draw_resistors(block, joint):
    cols = columns()
    half = TRUNK_W / 2
    pad_h = 3.0

    # source track levels above the unit array
    base = joint + pad_h + 0.8
    levels = {}
    widths = {}
    heads = {leg: x + size[0] / 2 for x, size, lower, _ in cols
             for leg, section in [lower.split(":")] if section == "4"}
    for leg in LEVELS:
        length = abs(heads[leg] - TRUNKS[leg]) - TRUNK_W
        widths[leg] = length / STRAP_SQUARES
        band = max(widths[leg], pad_h)
        levels[leg] = base + band / 2
        base += band + 0.8
    rail = (base, base + 4.0)
    y_lower = rail[1] + 1.0 + HEAD_PAD + 0.13

    for x, size, lower, _ in cols:
        resistor(block, x, y_lower, size)
        leg, section = lower.split(":")
        centre = x + size[0] / 2
        pad = head(y_lower, size, top=False)
        xs = (centre - half, centre + half)
        if section == "1":
            drop(block, xs, pad, rail, (max(x + 0.1, centre - 1.95), min(x + size[0] - 0.1, centre + 1.95)))
            continue
        y = levels[leg]
        drop(block, xs, pad, (y - pad_h / 2, y + pad_h / 2), (centre - 1.95, centre + 1.95))
        kit.label(block.cell, "Metal2", "S" + leg, centre, pad[0] + 0.6)
        t = TRUNKS[leg]
        w = widths[leg]
        block.rect("Metal3", box(centre, y - w / 2, t, y + w / 2))
        block.rect("Metal3", box(t - half, y - pad_h / 2, t + half, y + pad_h / 2))
        block.via("Metal2", "Metal3", box(t - half, y - pad_h / 2, t + half, y + pad_h / 2))
        block.rect("Metal2", box(t - half, joint, t + half, y + pad_h / 2))

    block.rect("Metal3", box(-VDD_X - 3.0, rail[0], VDD_X + 3.0, rail[1]))

    # node tracks between the rows
    lower_top = y_lower + BIG[1] + 0.13 + HEAD_PAD
    base = lower_top + 1.0
    middle = {}
    for key in MIDDLE:
        width = SWITCH_TRACK if key.startswith("3") else 1.0
        middle[key] = (base, base + width)
        base += width + 0.6
    middle_top = base + 0.9
    y_upper = middle_top + 1.0 + HEAD_PAD + 0.13

    spans = {key: [] for key in middle}
    for x, size, lower, upper in cols:
        resistor(block, x, y_upper, size)
        w = size[0]
        leg, section = lower.split(":")
        key = ("1:" if section == "1" else "3:") + leg
        xs = lower_drop(x, size)
        pad = head(y_lower, size, top=True)
        drop(block, xs, pad, middle[key])
        spans[key] += list(xs)
        if section == "4":
            kit.label(block.cell, "Metal2", f"T{leg}_3", (xs[0] + xs[1]) / 2, (pad[0] + pad[1]) / 2)
        leg, section = upper.split(":")
        key = ("1:" if section == "2" else "3:") + leg
        xs = upper_drop(x, size)
        drop(block, xs, head(y_upper, size, top=False), middle[key])
        spans[key] += list(xs)

    # switches
    switch_top = middle_top - 0.9
    places = switch_places(cols)
    for side in ("a", "b"):
        xs = []
        for leg, finger in SWITCHES[side]:
            x, width = places[leg]
            draw_switch(block, x, switch_top, finger, switch_top - 21.43)
            low, high = middle["3:" + leg]
            block.via("Metal2", "Metal3", box(x, low, x + width, high))
            spans["3:" + leg] += [x, x + width]
            xs += [x, x + width]
        kit.tap(block.cell, "ntap1", box(min(xs) - 0.5, switch_top - 22.4, max(xs) + 0.5, switch_top - 21.4))
        kit.tap(block.cell, "ntap1", box(min(xs) - 0.5, switch_top + 1.3, max(xs) + 0.5, switch_top + 2.3))
        block.rect("NWell", box(min(xs) - 1.0, switch_top - 23.0, max(xs) + 1.0, switch_top + 2.6))
        block.rect("ThickGateOx", box(min(xs) - 0.7, switch_top - 20.7, max(xs) + 0.7, switch_top + 1.0))
        vdd = -VDD_X - 1.5 if side == "a" else VDD_X + 1.5
        strip = (switch_top - 22.37, switch_top - 21.43)
        block.rect("Metal1", box(vdd, strip[0], min(xs) if side == "a" else max(xs), strip[1]))
        block.via("Metal1", "Metal3", box(vdd - 1.5, strip[0], vdd + 1.5, strip[1]))
        block.rect("Metal3", box(vdd - 1.5, CASCODE_Y - 2.3, vdd + 1.5, strip[1]))

    stretches = switch_stretches(cols, middle, y_lower)
    for key, xs in spans.items():
        low, high = middle[key]
        if key.startswith("1"):
            block.rect("Metal3", box(min(xs), low, max(xs), high))
            continue
        (start, end), width = stretches[key.split(":")[1]]
        inset = (SWITCH_TRACK - width) / 2
        block.rect("Metal3", box(start, low + inset, end, high - inset))
        block.rect("Metal3", box(min(xs), low, start, high))
        block.rect("Metal3", box(end, low, max(xs), high))
        for left, right in zip(xs[::2], xs[1::2]):
            block.rect("Metal3", box(left, low, right, high))

    hsb = (switch_top + 0.25, switch_top + 0.7)
    block.rect("Metal1", box(-EDGE, hsb[0], EDGE - 3.0, hsb[1]))
    block.port("HSB", "Metal1", box(-EDGE, hsb[0], -EDGE + 1.0, hsb[1]))

    # node tracks above the upper row
    upper_top = y_upper + BIG[1] + 0.13 + HEAD_PAD
    base = upper_top + 1.0
    spans = {}
    for x, size, _, upper in cols:
        leg, _ = upper.split(":")
        xs = (x + 0.2, x + size[0] - 0.2)
        index = ROOF.index(leg)
        level = (base + index * 1.6, base + index * 1.6 + 1.0)
        drop(block, xs, head(y_upper, size, top=True), level)
        spans.setdefault(leg, []).extend(xs)
    for index, leg in enumerate(ROOF):
        xs = spans[leg]
        block.rect("Metal3", box(min(xs), base + index * 1.6, max(xs), base + index * 1.6 + 1.0))
    roof = base + 6 * 1.6 + 1.0
    kit.tap(block.cell, "ptap1", box(cols[0][0], roof, cols[-1][0] + cols[-1][1][0], roof + 1.0))


def draw_switch(block, x, top, finger, tie):
    width = SWITCH_FINGERS * SWITCH_PITCH + 0.3
    device = kit.device(block.layout, "pmosHV", w=f"{SWITCH_FINGERS * finger:g}u", l="0.4u",
                        ng=SWITCH_FINGERS)
    y = top - finger
    kit.place(block.cell, device, x, y)
    block.rect("GatPoly", box(x + 0.34, top + 0.1, x + width - 0.34, top + 0.8))
    kit.cut_array(block.cell, "Cont", box(x + 0.5, top + 0.37, x + width - 0.5, top + 0.53))
    block.rect("Metal1", box(x + 0.3, top + 0.25, x + width - 0.3, top + 0.7))
    for column in range(SWITCH_FINGERS + 1):
        c = x + 0.15 + column * SWITCH_PITCH
        if column % 2 == 0:
            block.rect("Metal1", box(c - 0.08, tie - 0.07, c + 0.08, y + 0.2))
        else:
            block.via("Metal1", "Metal2", box(c - 0.125, y + 0.2, c + 0.125, top - 0.2))
    block.rect("Metal2", box(x, y + 0.2, x + width, top - 0.2))


def draw(layout):
    block = Block(layout)
    array = draw_units(block)
    joint = draw_unit_trunks(block, array)
    draw_cascodes(block, array)
    draw_resistors(block, joint)
    block.port("VDD", "Metal3", box(-VDD_X - 3.0, CASCODE_Y - 2.3, -VDD_X, CASCODE_Y + 2.0))
    return block.cell, block.ports


if __name__ == "__main__":
    kit.write(draw, globals().get("out") or os.path.join("build", "gds", CELL + ".gds"))
