import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_enable"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

# DEVICES
# The header's gate contacts alternate between the top and bottom ends of its twelve fingers.
DEVICES = {
    "enable_mh": ("sky130_fd_pr__pfet_01v8", {"w": 10, "l": 0.25, "nf": 12, "guard": 1}),
    "enable_mip": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1, "guard": 1, "topc": 0}),
    "enable_min": ("sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 20, "nf": 1, "guard": 1}),
    "enable_mpd": ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 1.4, "nf": 1, "guard": 1}),
    "enable_cm": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22, "l": 22}),
}

# PLACEMENT
# Device origins in um. XMIN1 sits on XMIN2 with the shared side of their guard rings overlapping.
# XMPD takes the lower left corner, so pd reaches the left edge on a stub about 1 um long.
PLACEMENT = {
    "xmpd": ("enable_mpd", 0.5, 0.5),
    "xmin2": ("enable_min", 4.3, 0.5),
    "xmin1": ("enable_min", 4.3, 2.57),
    "xmip": ("enable_mip", 27.0, 0.5),
    "xmh": ("enable_mh", 26.5, 7.2),
    "xcm": ("enable_cm", 0.5, 7.2),
}

# TRACKS
# hg runs on met2 about 2 um below the capacitor's bottom plate. The supplies cross XMH
# on met2, vdda over the lower half of the fingers and vdd over the upper half, and leave at the
# right edge. vdd from XMIP climbs on met3 at VDD_RISER.
HG_Y = 5.0
VDDA_STRAP = (8.5, 12.5)
VDD_STRAP = (13.5, 17.5)
VIA_PITCH = 0.5
RIGHT = 35.0
EN_X = 15.0
VSS_X = 8.0
CAP_TAP_X = 12.0
VDD_RISER = 29.2


def origin(instance):
    return db.DVector(*PLACEMENT[instance][1:])


def placed(layout, instance, name):
    device = PLACEMENT[instance][0]
    return sorted({box.moved(origin(instance)) for box in kit.shapes(layout, device, name)},
                  key=lambda box: (box.left, box.bottom))


def terminals(layout, instance):
    """Source and drain strips left to right, and the gate pads below and above them."""
    metal = placed(layout, instance, "met1")
    strips = [box for box in metal if box.height() > box.width()]
    middle = strips[0].center().y
    pads = [box for box in metal if box.height() <= box.width()]
    return strips, [pad for pad in pads if pad.top < middle], [pad for pad in pads if pad.bottom > middle]


def ring(layout, instance, side):
    """One side of a generated guard ring, from its tap boxes."""
    taps = placed(layout, instance, "tap")
    upright = [box for box in taps if box.height() > box.width()]
    across = [box for box in taps if box.height() < box.width()]
    return {"left": lambda: min(upright, key=lambda box: box.left),
            "right": lambda: max(upright, key=lambda box: box.right),
            "bottom": lambda: min(across, key=lambda box: box.bottom),
            "top": lambda: max(across, key=lambda box: box.top)}[side]()


def tie(cell, side, strip, bottom, top):
    """An li box from a guard ring side to a source strip."""
    left, right = (side.left, strip.right - 0.03) if side.left < strip.left else (strip.left + 0.03, side.right)
    kit.box(cell, "li", left, bottom, right, top)


def column(cell, strip, bottom, top):
    """via1 up a strip every VIA_PITCH between bottom and top."""
    y = bottom + 0.3
    while y <= top - 0.3:
        kit.via1(cell, strip.center().x, y)
        y += VIA_PITCH


def bar(cell, pads, left, right):
    """A met1 bar over a row of gate pads."""
    kit.box(cell, "met1", left, pads[0].bottom, right, pads[0].top)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    for instance, (device, x, y) in PLACEMENT.items():
        kit.place(top, device, x, y)

    header, header_low, header_high = terminals(layout, "xmh")
    pullup, pullup_low, pullup_high = terminals(layout, "xmip")
    lower, lower_low, lower_high = terminals(layout, "xmin2")
    upper, upper_low, upper_high = terminals(layout, "xmin1")
    pulldown, pulldown_low, pulldown_high = terminals(layout, "xmpd")

    # BODIES AND SOURCES ON THEIR RINGS
    # XMH and XMIP have their sources on vdd beside the n-tap ring, XMIN2 and XMPD on vss beside the
    # p-tap ring.
    middle = header[0].center().y
    tie(top, ring(layout, "xmh", "left"), header[0], middle - 3.0, middle + 3.0)
    tie(top, ring(layout, "xmip", "right"), pullup[1], pullup[1].bottom + 0.07, pullup[1].top - 0.13)
    tie(top, ring(layout, "xmin2", "left"), lower[0], lower[0].bottom, lower[0].top)
    tie(top, ring(layout, "xmpd", "right"), pulldown[1], pulldown[1].bottom + 0.12, pulldown[1].top - 0.12)

    # VSS RAIL
    # mcon and met1 along the bottom of XMPD's and XMIN2's rings.
    rail_y = ring(layout, "xmin2", "bottom").center().y
    for instance in ("xmpd", "xmin2"):
        side = ring(layout, instance, "bottom")
        kit.cuts(top, "mcon", 0.17, 0.19, side.left + 0.3, side.right - 0.3, rail_y, True)
    left = ring(layout, "xmpd", "bottom").left + 0.25
    right = ring(layout, "xmin2", "bottom").right - 0.25
    kit.box(top, "met1", left, rail_y - 0.145, right, rail_y + 0.145)

    # HEADER
    # Sources on the even strips to vdd, drains on the odd strips to vdda, each through a column of
    # via1 under its strap. The straps run on to the right edge, 4 um wide for the supply current.
    for index, strip in enumerate(header):
        strap = VDD_STRAP if index % 2 == 0 else VDDA_STRAP
        column(top, strip, *strap)
    cap = placed(layout, "xcm", "met3")[0]
    kit.box(top, "met2", cap.right - 1.6, VDDA_STRAP[0], RIGHT, VDDA_STRAP[1])
    kit.box(top, "met2", header[0].left - 0.2, VDD_STRAP[0], RIGHT, VDD_STRAP[1])

    # vdda reaches the capacitor's bottom plate by via2 at its right side, clear of the top plate.
    x = cap.right - 1.3
    while x <= cap.right - 0.3:
        y = VDDA_STRAP[0] + 0.3
        while y <= VDDA_STRAP[1] - 0.3:
            kit.via2(top, x, y)
            y += 0.6
        x += 0.6

    # The gate pads at both ends are joined by a met1 column beside the last strip. The lower bar
    # runs on left past the ring, where the gate comes down to the hg track.
    reach = ring(layout, "xmh", "right").right - 0.05
    gate_x = ring(layout, "xmh", "left").left - 0.25
    bar(top, header_low, gate_x - 0.13, reach)
    bar(top, header_high, header_high[0].left, reach)
    kit.box(top, "met1", reach - 0.3, header_low[0].bottom, reach, header_high[0].top)

    # EN
    # Gates of XMIN1 and XMIN2 on a met2 column down to the bottom edge, and along to XMIP's gate.
    for pads in (lower_high, upper_high):
        kit.via1(top, EN_X, pads[0].center().y)
    en_y = pullup_low[0].center().y
    kit.via1(top, pullup_low[0].center().x, en_y)
    kit.line(top, "met2", [(EN_X, 0.16), (EN_X, upper_high[0].center().y)], 0.32)
    kit.line(top, "met2", [(EN_X, en_y), (pullup_low[0].center().x, en_y)], 0.32)

    # HG
    # The pull-up's and upper pull-down's drains, XMPD's gate and the capacitor's top plate come
    # onto the hg track on met2, the header's gate on met1.
    drops = [
        (upper[0].center().x, upper[0].center().y),
        (pullup[0].center().x, pullup[0].top - 0.16),
        (pulldown_high[0].center().x + 0.3, pulldown_high[0].center().y),
    ]
    for x, y in drops:
        kit.via1(top, x, y)
        kit.line(top, "met2", [(x, y), (x, HG_Y)], 0.32)
    kit.box(top, "met1", gate_x - 0.13, HG_Y - 0.16, gate_x + 0.13, header_low[0].top)
    kit.via1(top, gate_x, HG_Y)
    xs = [x for x, _ in drops] + [CAP_TAP_X, gate_x]
    kit.line(top, "met2", [(min(xs), HG_Y), (max(xs), HG_Y)], 0.32)
    plate = max(placed(layout, "xcm", "met4"), key=lambda box: box.width())
    for x in (CAP_TAP_X - 0.6, CAP_TAP_X):
        kit.via2(top, x, HG_Y)
        kit.via3(top, x, HG_Y)
    kit.box(top, "met3", CAP_TAP_X - 0.85, HG_Y - 0.25, CAP_TAP_X + 0.25, HG_Y + 0.25)
    kit.box(top, "met4", CAP_TAP_X - 0.85, HG_Y - 0.25, CAP_TAP_X + 0.25, plate.bottom + 0.5)

    # MN
    for strip in (lower[1], upper[1]):
        kit.via1(top, strip.center().x, strip.center().y)
    ends = [(strip.center().x, strip.center().y) for strip in (lower[1], upper[1])]
    kit.line(top, "met2", ends, 0.32)

    # VDD FROM THE PULL-UP
    source = pullup[1]
    y = source.bottom + 0.16
    kit.via1(top, source.center().x, y)
    kit.line(top, "met2", [(source.center().x, y), (VDD_RISER, y)], 0.32)
    kit.via2(top, VDD_RISER, y)
    kit.via2(top, VDD_RISER, sum(VDD_STRAP) / 2)
    kit.line(top, "met3", [(VDD_RISER, y), (VDD_RISER, sum(VDD_STRAP) / 2)], 0.5)

    # PORTS
    # Every port ends at an edge of the cell on met2, with no met3 over it.
    drain = pulldown[0]
    y = drain.center().y
    kit.via1(top, drain.center().x, y)
    kit.box(top, "met2", 0.0, y - 0.2, drain.center().x + 0.16, y + 0.2)
    kit.label(top, "met2_label", "pd", 0.2, y)

    kit.via1(top, VSS_X, rail_y)
    kit.box(top, "met2", VSS_X - 0.3, 0.0, VSS_X + 0.3, rail_y + 0.16)
    kit.label(top, "met2_label", "vss", VSS_X, 0.2)

    kit.box(top, "met2", EN_X - 0.3, 0.0, EN_X + 0.3, 0.6)
    kit.label(top, "met2_label", "en", EN_X, 0.2)

    kit.label(top, "met2_label", "vdda", RIGHT - 0.5, sum(VDDA_STRAP) / 2)
    kit.label(top, "met2_label", "vdd", RIGHT - 0.5, sum(VDD_STRAP) / 2)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
