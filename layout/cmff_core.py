import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import first_group  # noqa: E402
import kit  # noqa: E402
import second_group  # noqa: E402

CELL = "cmff_core"
PORTS = ["VDD", "VSS", "DA", "DB", "OUTA", "OUTB", "HS", "HSB", "VNW", "VBPCA", "VBPCB", "VBNC2",
         "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]

# space between the groups, where the joins run
GAP = 20.0
JOIN_Y = 10.0
VSS_Y = 4.0
STUB = 3.0


def um(layout, box):
    return box.to_dtype(layout.dbu)


def moved(layout, ports, shift):
    return {name: (layer, um(layout, box).moved(shift)) for name, (layer, box) in ports.items()}


def column(cell, name, box, low, high):
    """vertical strap of one metal at the width of a port, between two heights"""
    return kit.rect(cell, name, (box.left, low, box.right, high))


def join_output(cell, upper, lower, level):
    """metal3 drops from both ports to one metal4 bar"""
    column(cell, "Metal3", upper, level - STUB / 2, upper.bottom)
    column(cell, "Metal3", lower, lower.top, level + STUB / 2)
    left = min(upper.left, lower.left)
    right = max(upper.right, lower.right)
    kit.rect(cell, "Metal4", (left, level - STUB / 2, right, level + STUB / 2))
    for box in (upper, lower):
        kit.via(cell, "Metal3", "Metal4", (box.left, level - STUB / 2, box.right, level + STUB / 2))


def draw(layout):
    top = layout.create_cell(CELL)
    first, first_ports = first_group.draw(layout)
    second, second_ports = second_group.draw(layout)
    first_ports = moved(layout, first_ports, db.DVector(0, 0))
    second_ports = moved(layout, second_ports, db.DVector(0, 0))

    # second group below, its gn under the first group's gn
    first_box = first.dbbox()
    second_box = second.dbbox()
    shift = db.DVector(first_ports["GN"][1].center().x - second_ports["GN"][1].center().x,
                       first_box.bottom - GAP - second_box.top)
    kit.place(top, first, 0, 0)
    kit.place(top, second, shift.x, shift.y)
    second_ports = {name: (layer, box.moved(shift)) for name, (layer, box) in second_ports.items()}
    bottom = first_box.bottom

    # gn lines up, so one straight metal3 strap
    upper, lower = first_ports["GN"][1], second_ports["GN"][1]
    width = min(upper.width(), lower.width())
    centre = lower.center().x
    kit.rect(top, "Metal3", (centre - width / 2, lower.top, centre + width / 2, upper.bottom))

    for name in ("OUTA", "OUTB"):
        join_output(top, first_ports[name][1], second_ports[name][1], bottom - JOIN_Y)

    # vss: the first group's tie strip comes down on metal1 to a stack over the second group's stub
    strip = first_ports["VSS"][1]
    stub = second_ports["VSS"][1]
    stack = db.DBox(stub.left, bottom - VSS_Y - STUB / 2, stub.right, bottom - VSS_Y + STUB / 2)
    if not (strip.left <= stub.left and stub.right <= strip.right):
        raise RuntimeError("the vss stub of the second group is not under the first group's tie strip")
    kit.rect(top, "Metal1", (stub.left, stack.bottom, stub.right, strip.top))
    kit.via(top, "Metal1", "Metal3", stack)
    column(top, "Metal3", stub, stub.top, stack.top)

    ports = {}
    for name in PORTS:
        layer, box = first_ports[name] if name in first_ports else second_ports[name]
        info = layout.get_info(layer)
        top.shapes(layout.layer(info.layer, kit.TEXT)).insert(
            db.DText(name, db.DTrans(db.DVector(box.center().x, box.center().y))))
        ports[name] = (layer, box.to_itype(layout.dbu))
    return top, ports


if __name__ == "__main__":
    default = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds")
    kit.write(draw, globals().get("out") or default)
