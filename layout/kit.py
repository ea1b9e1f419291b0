import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}

MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"


def generate(devices, workdir):
    """Draws each device with Magic's generator and reads them into one layout.

    devices maps a name to (kit device, {parameter: value}); the layout holds a cell of that name
    for each, with the device centred on the origin as Magic drew it.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (device, parameters) in devices.items():
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        script += [f"load {name}", "box 0 0 0 0",
                   f"magic::gencell sky130::{device} {name} {words}",
                   f"gds write {name}.gds"]
    script.append("quit -noprompt")
    (workdir / "devices.tcl").write_text("\n".join(script) + "\n")

    rcfile = os.path.expandvars(MAGICRC)
    if "$" in rcfile or not Path(rcfile).is_file():
        sys.exit(f"layout: no Magic start-up file at {rcfile} (is PDK_ROOT set?)")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "devices.tcl"],
                                cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=120)
    except FileNotFoundError:
        sys.exit("layout: magic is not on the PATH")
    (workdir / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"layout: magic exited {result.returncode}, see {workdir / 'magic.log'}")

    layout = db.Layout()
    layout.dbu = 0.001
    for name in devices:
        path = workdir / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"layout: magic wrote no {path}, see {workdir / 'magic.log'}")
        layout.read(str(path))
        if layout.cell(name) is None:
            sys.exit(f"layout: {path} holds no cell {name}")
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """A rectangle in um on a named layer."""
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))


def label(cell, name, text, x, y):
    """A port label in um, on the label purpose of a metal layer."""
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(top, device, x, y, rotation=0, mirror=False):
    """Places a generated device cell with its origin at (x, y) um."""
    layout = top.layout()
    trans = db.DCplxTrans(1, rotation, mirror, db.DVector(x, y))
    return top.insert(db.DCellInstArray(layout.cell(device).cell_index(), trans))


def write(layout, top, path):
    """Writes only the top cell and what it uses."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(cell.cell_index())
    layout.write(str(path))


def line(cell, name, points, width):
    """A wire of the given width through the points, as one box a segment."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def square(cell, name, x, y, size):
    """A square of the given size in um, centred on (x, y)."""
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via2(cell, x, y):
    """A met2 to met3 via with its landing pads."""
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.4)
    square(cell, "met3", x, y, 0.5)


def via3(cell, x, y):
    """A met3 to met4 via with its landing pads."""
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.5)


# SHARED BY THE DRAWN CELLS

def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    square(cell, "met1", x, y, 0.32)
    square(cell, "met2", x, y, 0.32)


def cuts(cell, layer, size, space, start, stop, centre, horizontal):
    """A row of contact cuts centred between start and stop along one axis."""
    count = int((stop - start + space) // (size + space))
    first = (start + stop) / 2 - (count * (size + space) - space) / 2 + size / 2
    first = round(first / 0.005) * 0.005
    for index in range(count):
        along = first + index * (size + space)
        x, y = (along, centre) if horizontal else (centre, along)
        square(cell, layer, x, y, size)


def tap_strip(cell, left, bottom, right, top, implant, margin=0.12):
    """A tap with licon, li, mcon and met1 along its length; margin keeps the cuts off its ends."""
    box(cell, "tap", left, bottom, right, top)
    box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    horizontal = right - left > top - bottom
    if horizontal:
        centre, start, stop = (bottom + top) / 2, left, right
    else:
        centre, start, stop = (left + right) / 2, bottom, top
    cuts(cell, "licon", 0.17, 0.17, start + margin, stop - margin, centre, horizontal)
    cuts(cell, "mcon", 0.17, 0.19, start + margin, stop - margin, centre, horizontal)
    for layer, half, inset in (("li", 0.085, 0.04), ("met1", 0.145, 0.06)):
        if horizontal:
            box(cell, layer, start + inset, centre - half, stop - inset, centre + half)
        else:
            box(cell, layer, centre - half, start + inset, centre + half, stop - inset)


def shapes(layout, device, name):
    """Boxes of one named layer in a generated device, in its own coordinates."""
    boxes = []
    iterator = layout.cell(device).begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def stack(cell, x, y, top="met4"):
    """Vias from met1 up to met3 or met4 at one point."""
    via1(cell, x, y)
    via2(cell, x, y)
    if top == "met4":
        via3(cell, x, y)
