import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

WORKDIR = "build/layout/kontia_core"
GDS = "build/gds/kontia_core.gds"

# DEVICES
# Gate contacts sit only on the side that faces the device's own gate strap.
DEVICES = {
    "mn1": ("sky130_fd_pr__nfet_01v8", {"w": 26, "l": 4, "nf": 2, "guard": 0, "botc": 0}),
    "mp1": ("sky130_fd_pr__pfet_01v8", {"w": 15, "l": 1.6, "nf": 4, "guard": 0, "topc": 0}),
    "mn2": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 10, "l": 1, "nf": 4, "guard": 0, "topc": 0}),
    "mp2": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 20, "l": 0.35, "nf": 8, "guard": 0, "botc": 0}),
    "cc": ("sky130_fd_pr__cap_mim_m3_1", {"w": 24, "l": 24, "nx": 4, "ny": 4}),
}

# FLOORPLAN
WIDTH, HEIGHT = 124.6, 107.2
RING = 0.6                          # ptap ring and ntap strip width
NWELL = (1.8, 40.3, 13.9, 79.8)
ROUTE_X = (14.0, 14.6)              # x on met3, 1.4 um clear of the MIM plates (capm.11)
CAP_ORIGIN = (97.18, 79.2)

# The column runs vdd to vss from the top, so MP1 and MN1 meet in the middle with their
# gates facing each other across one short in strap. Every device is centred on x = 8.
# MP1 sits higher than the nwell alone needs, for poly and npc spacing to the gate heads of MN1.
PLACEMENT = {
    "mp2": (5.115, 57.2),
    "mp1": (3.895, 40.5),
    "mn1": (3.565, 13.6),
    "mn2": (5.275, 2.0),
}


def shapes(layout, device, layername):
    cell = layout.cell(device)
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, layername)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def terminals(layout, device, x, y):
    """Source and drain strips (left to right) and gate pads of a placed device, in top-cell um."""
    strips, pads = [], []
    for shape in shapes(layout, device, "met1"):
        shape = shape.moved(x, y)
        (strips if shape.height() > 4 * shape.width() else pads).append(shape)
    return sorted(strips, key=lambda strip: strip.left), pads


def via1(cell, x, y):
    kit.square(cell, "via1", x, y, 0.15)
    kit.box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    kit.square(cell, "met2", x, y, 0.32)


def tap(cell, kind, left, bottom, right, top, inset=0.3):
    """A tap strip with licon and mcon every um along its length; inset keeps contacts off its ends."""
    kit.box(cell, "tap", left, bottom, right, top)
    kit.box(cell, "psdm" if kind == "ptap" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    kit.box(cell, "li", left, bottom, right, top)
    kit.box(cell, "met1", left, bottom, right, top)
    vertical = top - bottom > right - left
    start, end = (bottom, top) if vertical else (left, right)
    count = int((end - start - 2 * inset) // 1.0) + 1
    for index in range(count):
        along = start + inset + index * 1.0
        x, y = ((left + right) / 2, along) if vertical else (along, (bottom + top) / 2)
        kit.square(cell, "licon", x, y, 0.17)
        kit.square(cell, "mcon", x, y, 0.17)


def strap(cell, strips, bottom, reach=()):
    """A met2 strap across the given strips at height bottom, with a via1 on each strip.

    reach lists x positions beyond the strips that the strap extends to, for a jog, tap or route.
    """
    centres = [(strip.left + strip.right) / 2 for strip in strips]
    left = min(centres + list(reach)) - 0.2
    right = max(centres + list(reach)) + 0.2
    kit.box(cell, "met2", left, bottom, right, bottom + 0.5)
    for centre in centres:
        via1(cell, centre, bottom + 0.25)


def gate_strap(cell, pads, bottom, top):
    kit.box(cell, "met1", min(pad.left for pad in pads), bottom, max(pad.right for pad in pads), top)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell("kontia_core")

    for device, (x, y) in PLACEMENT.items():
        kit.place(top, device, x, y)
    kit.place(top, "cc", *CAP_ORIGIN)

    strips, pads = {}, {}
    for device, (x, y) in PLACEMENT.items():
        strips[device], pads[device] = terminals(layout, device, x, y)

    # IMPLANTS AND WELL
    # One box a row of devices, since the generated implants of neighbours leave slivers.
    kit.box(top, "nsdm", 3.44, 2.315, 12.56, 39.855)
    kit.box(top, "psdm", 3.95, 40.875, 12.05, 77.635)
    kit.box(top, "nwell", *NWELL)

    # TAPS
    tap(top, "ptap", 0, 0, WIDTH, RING)
    tap(top, "ptap", 0, HEIGHT - RING, WIDTH, HEIGHT)
    tap(top, "ptap", 0, 0, RING, HEIGHT, inset=RING + 0.3)
    tap(top, "ptap", WIDTH - RING, 0, WIDTH, HEIGHT, inset=RING + 0.3)
    tap(top, "ntap", 2.2, 78.8, 13.5, 79.4)
    tap(top, "ntap", 2.2, 40.7, 2.8, 79.4, inset=RING + 0.3)
    tap(top, "ntap", 12.9, 40.7, 13.5, 79.4, inset=RING + 0.3)

    # GATES
    gate_strap(top, pads["mn1"] + pads["mp1"], 39.89, 40.795)
    gate_strap(top, pads["mp2"], 77.715, 78.145)
    gate_strap(top, pads["mn2"], 1.85, 2.28)

    # SOURCES AND DRAINS
    # Even strips take the outer net of each device (vdd, sp, vss, sn), odd strips the inner one.
    route_x = (ROUTE_X[0] + ROUTE_X[1]) / 2

    # pfet column
    strap(top, strips["mp2"][1::2], 76.5, reach=[route_x])
    strap(top, strips["mp2"][0::2], 58.2, reach=[12.8])
    strap(top, strips["mp1"][1::2], 54.8, reach=[12.8])
    strap(top, strips["mp1"][0::2], 41.7, reach=[2.5, 13.2])
    via1(top, 2.5, 41.95)
    via1(top, 13.2, 41.95)
    kit.box(top, "met2", 12.6, 54.8, 13.0, 58.7)

    # nfet column
    strap(top, strips["mn1"][0::2], 38.5, reach=[RING / 2])
    via1(top, RING / 2, 38.75)
    strap(top, strips["mn1"][1::2], 14.5, reach=[13.1])
    strap(top, strips["mn2"][0::2], 11.0, reach=[13.1])
    kit.box(top, "met2", 12.9, 11.0, 13.3, 15.0)
    strap(top, strips["mn2"][1::2], 3.2, reach=[route_x])

    # OUTPUT ROUTE
    kit.box(top, "met3", ROUTE_X[0], 3.0, ROUTE_X[1], 105.6)
    kit.via2(top, route_x, 3.45)
    kit.via2(top, route_x, 76.75)
    kit.via3(top, route_x, 105.3)

    # CAPACITOR STRAPS
    # The generator joins each column of units but not the columns: the wide met4 strips
    # (top plates) are joined above the array and the narrow ones (bottom plates) below it.
    cap_x, cap_y = CAP_ORIGIN
    plates = shapes(layout, "cc", "met4")
    top_plates = [plate.moved(cap_x, cap_y) for plate in plates if plate.width() > 2]
    bottom_plates = [plate.moved(cap_x, cap_y) for plate in plates if plate.width() <= 2]
    kit.box(top, "met4", ROUTE_X[0] - 0.1, 104.6, max(plate.right for plate in top_plates), 106.0)
    for plate in top_plates:
        kit.box(top, "met4", plate.left, plate.top, plate.right, 104.6)
    kit.box(top, "met4", 16.0, 0, max(plate.right for plate in bottom_plates), 1.4)
    for plate in bottom_plates:
        kit.box(top, "met4", plate.left, 1.4, plate.right, plate.bottom)

    # bottom plates to the ring
    for x in (20, 40, 60, 80, 100, 120):
        via1(top, x, RING / 2)
        kit.via2(top, x, RING / 2)
        kit.via3(top, x, RING / 2)

    # PORTS
    kit.label(top, "met1_label", "in", 8.0, 40.3)
    kit.label(top, "met3_label", "x", route_x, 50.0)
    kit.label(top, "met1_label", "gcn", 8.0, 2.1)
    kit.label(top, "met1_label", "gcp", 8.0, 77.9)
    kit.label(top, "met2_label", "sn", 8.0, 11.25)
    kit.label(top, "met2_label", "sp", 8.0, 55.05)
    kit.label(top, "met1_label", "vdd", 2.5, 60.0)
    kit.label(top, "met1_label", "vss", RING / 2, 20.0)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
