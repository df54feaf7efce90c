import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "Via3": 49,
    "Metal4": 50,
    "NWell": 31,
    "ThickGateOx": 44,
}
DRAWING = 0
TEXT = 25

# cut size, cut space, enclosure by the lower and by the upper layer
CUTS = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


def layer(layout, name, purpose=DRAWING):
    return layout.layer(LAYERS[name], purpose)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def load_library():
    # plain python has no autorun macro, so the kit's PCell library is registered here
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [root, os.path.join(root, "pycell4klayout-api", "source", "python")]

    # the kit's loader writes every PCell module to the temporary folder under a fixed name and
    # deletes it after the import, so two builds at once race on one file. each build gets its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="pycells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared


def device(layout, name, **params):
    load_library()
    values = {key: value if isinstance(value, str) else str(value)
              for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {name}")
    return cell


def place(cell, child, x, y, rotate=False):
    if rotate:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    return cell.insert(db.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, box, purpose=DRAWING):
    layout = cell.layout()
    if not isinstance(box, db.DBox):
        box = db.DBox(*box)
    cell.shapes(layer(layout, name, purpose)).insert(box)
    return box


def cut_array(cell, cut, box):
    size, space, _, _ = CUTS[cut]
    if not isinstance(box, db.DBox):
        box = db.DBox(*box)
    pitch = size + space
    columns = max(1, int(math.floor((box.width() + space) / pitch + 1e-6)))
    rows = max(1, int(math.floor((box.height() + space) / pitch + 1e-6)))
    x0 = snap(box.center().x - (columns * pitch - space) / 2)
    y0 = snap(box.center().y - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            rect(cell, cut, (x, y, x + size, y + size))
    return columns * rows


def via(cell, lower, upper, box):
    if not isinstance(box, db.DBox):
        box = db.DBox(*box)
    first = STACK.index(lower)
    last = STACK.index(upper)
    count = None
    for index in range(first, last, 2):
        cut = STACK[index + 1]
        _, _, below, above = CUTS[cut]
        margin = max(below, above)
        inner = box.enlarged(-margin, -margin)
        n = cut_array(cell, cut, inner)
        count = n if count is None else min(count, n)
        rect(cell, STACK[index], box)
        rect(cell, STACK[index + 2], box)
    return count


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name, TEXT)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pin(cell, name, text, box):
    if not isinstance(box, db.DBox):
        box = db.DBox(*box)
    rect(cell, name, box)
    label(cell, name, text, box.center().x, box.center().y)
    layout = cell.layout()
    return (layer(layout, name), box.to_itype(layout.dbu))


def tap(cell, kind, box):
    """ntap1 or ptap1 over the active area given in um"""
    if not isinstance(box, db.DBox):
        box = db.DBox(*box)
    layout = cell.layout()
    tie = device(layout, kind, w=f"{snap(box.width()):.3f}u", l=f"{snap(box.height()):.3f}u")
    place(cell, tie, box.left, box.bottom)
    return box


def strap(cell, name, x1, y1, x2, y2, width):
    """straight strap of one metal between two points on a common axis"""
    half = width / 2
    if abs(x1 - x2) < 1e-9:
        return rect(cell, name, (x1 - half, min(y1, y2), x1 + half, max(y1, y2)))
    if abs(y1 - y2) < 1e-9:
        return rect(cell, name, (min(x1, x2), y1 - half, max(x1, x2), y1 + half))
    raise ValueError("a strap runs along x or along y")


def write(draw, target):
    """draws one cell into a new layout and writes it as GDS"""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, ports = draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
    size = cell.dbbox()
    print(f"wrote {target}: {size.width():.2f} x {size.height():.2f} um, ports {' '.join(sorted(ports))}")
