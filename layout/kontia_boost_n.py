import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_boost_n"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

DEVICES = {
    "boostn_pair": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "boostn_load": ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "boostn_tail": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "boostn_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 12, "l": 12}),
}

# PLACEMENT
# Lower left corners of the diffusion (of capm for the capacitor), in um from the ring's outer corner.
PAIR_X, PAIR_Y, PAIR_PITCH = 10.75, 7.6, 2.5
LOAD_X, LOAD_Y, LOAD_PITCH = 11.85, 2.3, 3.1
TAIL_X, TAIL_GAP, TAIL_ROW_PITCH, TAIL_UNIT = 2.2, 0.45, 3.0, 2.58
TAIL_RISERS = (3.935, 6.5)          # the channel's bias line lands on the right one
TAIL_LABEL_Y = 11.92
CAP_X, CAP_Y = 28.85, 1.2

# The pair is common-centroid with a dummy at each end, and each device has one finger in each
# orientation. The load is interdigitated the same way.
PAIR_ROW = "DABBAD"
LOAD_ROW = "CDDC"
GATES = {"A": "ref", "B": "sense"}

# Rail of each source and drain strip, left to right.
PAIR_STRIPS = [("tail", "tail"), ("tail", "dref_pair"), ("tail", "out"),
               ("out", "tail"), ("dref_pair", "tail"), ("tail", "tail")]
LOAD_STRIPS = [("vss", "dref_load"), ("vss", "out"), ("out", "vss"), ("dref_load", "vss")]

# TRACKS
# Horizontal met2 rails, centre heights in um.
TRACK = {"vss": 3.9, "dref_load": 4.5, "out": 5.1, "dref_pair": 5.7, "tail": 6.3, "vdd": 6.9,
         "sense": 10.6, "ref": 11.2}
DREF_JOIN_X = 24.53
OUT_VIA_X = 26.8
RING = (0.0, 0.0, 43.92, 14.41)


def put(top, device, left, bottom, mirror=False, layer="diff"):
    """Places a device by the lower left corner of its diffusion; returns its strips and gate pads."""
    layout = top.layout()
    anchor = db.DBox()
    for box in kit.shapes(layout, device, layer):
        anchor += box
    y = bottom + anchor.top if mirror else bottom - anchor.bottom
    trans = db.DCplxTrans(1, 0, mirror, db.DVector(left - anchor.left, y))
    kit.place(top, device, left - anchor.left, y, 0, mirror)
    metal = sorted((box.transformed(trans) for box in kit.shapes(layout, device, "met1")),
                   key=lambda box: box.left)
    strips = [box for box in metal if box.height() > box.width()]
    pads = [box for box in metal if box.height() <= box.width()]
    return strips, pads


def stub(cell, strip, net, wires):
    """Runs a source or drain strip on met1 to its rail and drops a via there."""
    x = strip.center().x
    y = TRACK[net]
    kit.box(cell, "met1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))

    # The load and pair out strips land 0.2 um apart on the out rail, closer than via1 may be,
    # so the later strip joins the earlier via on met1 instead.
    near = [other for other in wires.get(net, []) if abs(other - x) < 0.5]
    if near:
        kit.box(cell, "met1", min(x, near[0]) - 0.16, y - 0.16, max(x, near[0]) + 0.16, y + 0.16)
    else:
        kit.via1(cell, x, y)
    wires.setdefault(net, []).append(x)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    wires = {}

    # INPUT PAIR
    for index, (name, nets) in enumerate(zip(PAIR_ROW, PAIR_STRIPS)):
        strips, pads = put(top, "boostn_pair", PAIR_X + index * PAIR_PITCH, PAIR_Y)
        for strip, net in zip(strips, nets):
            stub(top, strip, net, wires)
        pad = pads[0]
        if name == "D":
            kit.box(top, "met1", strips[0].left, strips[0].top - 0.2, strips[1].right, pad.top)
            continue
        net = GATES[name]
        x = pad.center().x
        kit.box(top, "met1", x - 0.16, pad.bottom, x + 0.16, TRACK[net])
        kit.via1(top, x, TRACK[net])
        wires.setdefault(net, []).append(x)

    # One implant box and one well for the whole row, so the devices' own implants leave no gaps.
    pair_right = PAIR_X + (len(PAIR_ROW) - 1) * PAIR_PITCH + 1.58
    kit.box(top, "psdm", PAIR_X - 0.125, PAIR_Y - 0.125, pair_right + 0.125, PAIR_Y + 2.125)
    for left in (PAIR_X - 1.135, pair_right + 0.725):
        kit.tap_strip(top, left, PAIR_Y, left + 0.41, PAIR_Y + 2.0, "nsdm")
        stub(top, db.DBox(left + 0.09, PAIR_Y + 0.06, left + 0.32, PAIR_Y + 1.94), "tail", wires)
    kit.box(top, "nwell", PAIR_X - 1.435, PAIR_Y - 0.31, pair_right + 1.435, PAIR_Y + 2.5)

    # TAIL
    # Four units of MB4's own size and generator settings, each on its own diffusion and all in one
    # orientation, two by two. The upper row's strips drop to the lower row's on met2 across the
    # gate bar. Two met1 risers join the gate bars: the left one carries the label, the right one
    # takes the channel's bias line.
    tail_right = TAIL_X + 2 * TAIL_UNIT + TAIL_GAP
    tail_top = PAIR_Y + TAIL_ROW_PITCH + 2.0
    bars = []
    for row in range(2):
        bottom = PAIR_Y + row * TAIL_ROW_PITCH
        pads = []
        for column, nets in enumerate((("vdd", "tail"), ("tail", "vdd"))):
            left = TAIL_X + column * (TAIL_UNIT + TAIL_GAP)
            strips, unit_pads = put(top, "boostn_tail", left, bottom)
            pads += unit_pads
            for strip, net in zip(strips, nets):
                if row == 0:
                    stub(top, strip, net, wires)
                    continue
                x = strip.center().x
                lower = strip.bottom - TAIL_ROW_PITCH + 2.0
                kit.via1(top, x, strip.bottom + 0.16)
                kit.via1(top, x, lower - 0.16)
                kit.box(top, "met2", x - 0.16, lower - 0.32, x + 0.16, strip.bottom + 0.32)
        bars.append(db.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top))
        kit.box(top, "met1", bars[-1].left, bars[-1].bottom, bars[-1].right, bars[-1].top)
        kit.box(top, "psdm", TAIL_X - 0.125, bottom - 0.125, tail_right + 0.125, bottom + 2.125)
    for x in TAIL_RISERS:
        kit.box(top, "met1", x - 0.16, bars[0].bottom, x + 0.16, bars[1].top)
    kit.label(top, "met1_label", "bias", TAIL_RISERS[0], TAIL_LABEL_Y)

    kit.tap_strip(top, TAIL_X - 1.135, PAIR_Y, TAIL_X - 0.725, tail_top, "nsdm")
    stub(top, db.DBox(TAIL_X - 1.045, PAIR_Y + 0.06, TAIL_X - 0.815, tail_top - 0.06), "vdd", wires)
    kit.box(top, "nwell", TAIL_X - 1.435, PAIR_Y - 0.31, tail_right + 0.18, tail_top + 0.5)

    # MIRROR LOAD
    # Mirrored so the gates face the ring and every strip rises to the rails between the rows.
    for index, nets in enumerate(LOAD_STRIPS):
        strips, pads = put(top, "boostn_load", LOAD_X + index * LOAD_PITCH, LOAD_Y, mirror=True)
        for strip, net in zip(strips, nets):
            stub(top, strip, net, wires)
    gate = pads[0]
    load_right = LOAD_X + (len(LOAD_ROW) - 1) * LOAD_PITCH + 2.58
    kit.box(top, "nsdm", LOAD_X - 0.125, LOAD_Y - 0.125, load_right + 0.125, LOAD_Y + 1.125)
    kit.box(top, "met1", LOAD_X + 0.31, gate.bottom, DREF_JOIN_X + 0.16, gate.top)

    # The gate bar and both dref rails meet in one met1 riser beyond the load.
    kit.box(top, "met1", DREF_JOIN_X - 0.16, gate.bottom, DREF_JOIN_X + 0.16, TRACK["dref_pair"])
    for net in ("dref_load", "dref_pair"):
        kit.via1(top, DREF_JOIN_X, TRACK[net])
        wires[net].append(DREF_JOIN_X)

    # RAILS
    wires["vss"].append(RING[0] + 0.205)
    kit.via1(top, RING[0] + 0.205, TRACK["vss"])
    wires["out"].append(OUT_VIA_X)
    for net, xs in wires.items():
        y = TRACK[net]
        kit.box(top, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    # CAPACITOR
    # Top plate (out) reached from the left on met4; bottom plate dropped to the ring on met3.
    put(top, "boostn_cap", CAP_X, CAP_Y, layer="capm")
    kit.via2(top, OUT_VIA_X, TRACK["out"])
    kit.box(top, "met3", OUT_VIA_X - 0.25, TRACK["out"] - 0.25, OUT_VIA_X + 0.25, TRACK["out"] + 0.85)
    kit.via3(top, OUT_VIA_X, TRACK["out"] + 0.6)
    kit.box(top, "met4", OUT_VIA_X - 0.25, TRACK["out"] + 0.35, CAP_X + 1.0, TRACK["out"] + 0.85)
    kit.box(top, "met3", CAP_X + 2.0, RING[1], CAP_X + 6.0, CAP_Y)
    for x in (CAP_X + 2.5, CAP_X + 3.5, CAP_X + 4.5):
        kit.via2(top, x, RING[1] + 0.25)
        kit.via1(top, x + 0.5, RING[1] + 0.25)
    kit.box(top, "met2", CAP_X + 2.315, RING[1] + 0.065, CAP_X + 5.16, RING[1] + 0.435)

    # SUBSTRATE RING
    left, bottom, right, ring_top = RING
    kit.tap_strip(top, left, bottom, right, bottom + 0.41, "psdm")
    kit.tap_strip(top, left, ring_top - 0.41, right, ring_top, "psdm")

    # The side strips keep their cuts 0.53 um from the ends, clear of the corner cuts.
    for x in (left, right - 0.41):
        kit.tap_strip(top, x, bottom, x + 0.41, ring_top, "psdm", margin=0.53)

    # PORTS
    for net in ("sense", "ref", "out", "vdd"):
        kit.label(top, "met2_label", net, (min(wires[net]) + max(wires[net])) / 2, TRACK[net])
    kit.label(top, "met1_label", "vss", left + 0.205, (bottom + ring_top) / 2)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
