import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_follower"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

DEVICES = {
    "mf": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 15, "l": 0.5, "nf": 8, "guard": 1}),
    "ms": ("sky130_fd_pr__nfet_01v8", {"w": 20, "l": 1, "nf": 8, "guard": 1}),
}

# PLACEMENT
# Device origins in um. XMS stays well clear of the deep n-well around XMF.
PLACEMENT = {"mf": (3.0, 3.0), "ms": (19.0, 0.7)}

# ISOLATED P-WELL
# Deep n-well 2 um outside XMF's guard ring. The n-well ring reaches 0.4 um beyond the deep
# n-well and 1.05 um inside it, so it encloses the deep n-well edge and the p-well hole alike.
DNWELL = (64, 18)
DNWELL_MARGIN = 2.0
RING_OUT, RING_IN = 0.4, 1.05

# TRACKS
# Horizontal met2 straps, heights in um.
TRACK = {"out": 8.0, "vdd": 12.0, "vss": 16.0}


def placed(layout, device, name):
    x, y = PLACEMENT[device]
    return [box.moved(x, y) for box in kit.shapes(layout, device, name)]


def terminals(layout, device):
    """Source and drain strips left to right, and the gate pads above the device."""
    metal = placed(layout, device, "met1")
    strips = sorted((box for box in metal if box.height() > 5), key=lambda box: box.left)
    middle = (strips[0].bottom + strips[0].top) / 2
    pads = [box for box in metal if box.height() < 1 and box.bottom > middle]
    return strips, pads


def body_tie(cell, layout, device, strip):
    """An li box from the left side of a guard ring to the first source strip."""
    ring = min((box for box in placed(layout, device, "tap") if box.height() > box.width()),
               key=lambda box: box.left)
    y = (strip.bottom + strip.top) / 2
    kit.box(cell, "li", ring.left, y - 0.5, strip.right - 0.03, y + 0.5)


def strap(cell, strips, net, reach=()):
    """A met2 strap on a track with a via1 on each strip."""
    y = TRACK[net]
    xs = [strip.center().x for strip in strips] + list(reach)
    for strip in strips:
        kit.via1(cell, strip.center().x, y)
    kit.box(cell, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    for device, (x, y) in PLACEMENT.items():
        kit.place(top, device, x, y)

    follower, follower_gates = terminals(layout, "mf")
    sink, sink_gates = terminals(layout, "ms")

    # DEEP N-WELL AND RING
    guard = db.DBox()
    for box in placed(layout, "mf", "tap"):
        guard += box
    deep = guard.enlarged(DNWELL_MARGIN, DNWELL_MARGIN)
    top.shapes(layout.layer(*DNWELL)).insert(deep)
    outer = deep.enlarged(RING_OUT, RING_OUT)
    inner = deep.enlarged(-RING_IN, -RING_IN)
    kit.box(top, "nwell", outer.left, outer.bottom, inner.left, outer.top)
    kit.box(top, "nwell", inner.right, outer.bottom, outer.right, outer.top)
    kit.box(top, "nwell", outer.left, outer.bottom, outer.right, inner.bottom)
    kit.box(top, "nwell", outer.left, inner.top, outer.right, outer.top)

    # The well ring's tap runs down its left side, mid-way across the ring.
    tap_x = (outer.left + inner.left) / 2
    kit.tap_strip(top, tap_x - 0.205, inner.bottom, tap_x + 0.205, inner.top, "nsdm")

    # BODIES
    # XMF's p-well is out through its guard ring and first source strip; XMS's ring is vss.
    body_tie(top, layout, "mf", follower[0])
    body_tie(top, layout, "ms", sink[0])

    # GATES
    for pads in (follower_gates, sink_gates):
        kit.box(top, "met1", min(pad.left for pad in pads), pads[0].bottom,
                max(pad.right for pad in pads), pads[0].top)

    # SOURCES AND DRAINS
    # XMF: sources on even strips (out), drains on odd strips (vdd).
    # XMS: drains on odd strips (out), sources on even strips (vss).
    strap(top, follower[0::2] + sink[1::2], "out")
    strap(top, follower[1::2], "vdd", reach=[tap_x])
    kit.via1(top, tap_x, TRACK["vdd"])
    strap(top, sink[0::2], "vss")

    # PORTS
    gate = follower_gates[len(follower_gates) // 2]
    kit.label(top, "met1_label", "x", gate.center().x, gate.center().y)
    gate = sink_gates[len(sink_gates) // 2]
    kit.label(top, "met1_label", "nbias", gate.center().x, gate.center().y)
    between = (follower[-1].center().x + sink[1].center().x) / 2
    kit.label(top, "met2_label", "out", between, TRACK["out"])
    kit.label(top, "met2_label", "vdd", follower[3].center().x, TRACK["vdd"])
    kit.label(top, "met2_label", "vss", sink[4].center().x, TRACK["vss"])

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
