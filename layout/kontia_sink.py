import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_sink"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_0p35"

# DEVICES
# nfets have their gate contact on top and pfets below, so in the logic rows the gates face each
# other across the band between the rows.
DEVICES = {
    "unit": (NFET, {"w": 3, "l": 10, "nf": 1, "guard": 0, "botc": 0}),
    "gatecap": (NFET, {"w": 25, "l": 20, "nf": 4, "guard": 0, "botc": 0}),
    "segment": (RES, {"l": 47.925, "nx": 4, "snake": 1, "guard": 1}),
    "filter": (RES, {"l": 213.75, "nx": 16, "snake": 1, "guard": 1}),
    "bypass": (NFET, {"w": 0.42, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "n_short": (NFET, {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "n_stack": (NFET, {"w": 0.84, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "n_feedback": (NFET, {"w": 0.42, "l": 0.5, "nf": 1, "guard": 0, "botc": 0}),
    "n_switch": (NFET, {"w": 1, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "p_short": (PFET, {"w": 0.84, "l": 0.15, "nf": 1, "guard": 0, "topc": 0}),
    "p_feedback": (PFET, {"w": 0.42, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
    "p_switch_small": (PFET, {"w": 0.42, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
    "p_switch": (PFET, {"w": 1, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
    "clamp": (PFET, {"w": 4, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
    "keeper": (NFET, {"w": 16, "l": 1, "nf": 4, "guard": 0, "botc": 0}),
    "hold_switch": (PFET_LVT, {"w": 2, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
}

# UNIT ARRAY
# The replica and the five bits are one column of identical units. Each group is mirrored about
# the centre unit (bit 0), so a linear gradient along the column cancels in every bit ratio and in
# the ratio of each bit to the replica. A dummy at each end gives the outer units the same
# neighbours as the inner ones; LVS drops the dummies, whose terminals are all on vss.
# Bits 1 and 2 sit next to the centre and the logic column faces it, because a bit's drain swings
# between vdd and in at each code step and the capacitance of its track sets the charge that the
# step puts into in. The replica and bits 3 and 4 are spread over the rest of the column.
GROUPS = {"r": 16, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}
INNER = ["1", "2", "2"]             # from the centre outward, one side
UNIT_PITCH = 4.2
DRAIN = {"r": "iref", "4": "db4", "3": "db3", "2": "db2", "1": "db1", "0": "db0"}
SOURCE = {"r": "sr", "4": "s4", "3": "s3", "2": "s2", "1": "s1", "0": "s0"}

# DEGENERATION RESISTORS
# Every resistor is a chain of identical four-strip snakes, so the ratios R/2^k hold as drawn:
# RR and RS4 one segment, RS3 two, RS2 four, RS1 eight, RS0 sixteen. Rows of eight, left to right;
# RS0 turns at the right edge and comes back along the top row. The strips are 47.925 um, not
# 188.1 / 4, because Magic counts the bends short: a segment extracts as 188.28 um.
SEGMENT_PITCH = 4.6                 # rpm spacing; one psdm box and an li bar join each row
ROW_PITCH = 52.0
CHAINS = {"sr": (0, 0), "s4": (0, 1), "s3": (0, 2), "s2": (0, 4), "s1": (1, 0), "s0": (2, 0)}

# LOGIC
# One slice a bit: a Schmitt trigger, an inverter and the two drain switches. Columns pair the
# pfet and nfet that share a gate. Strip nets are (pfet left, pfet right, nfet left, nfet right);
# a starred net crosses the band between the rows on met2.
COLUMNS = [
    ("p_short", "n_stack", "d", ("vdd", "tp", "vss", "tn"), 0.865),
    ("p_short", "n_stack", "d", ("tp", "cb*", "tn", "cb*"), 2.895),
    ("p_feedback", "n_feedback", "cb", ("tp", "vss", "tn", "vdd"), 6.35),
    ("p_short", "n_short", "cb", ("vdd", "c*", "vss", "c*"), 9.805),
    (None, None, "c", ("vdd", "db*", "in", "db*"), 12.01),
]
SLICE_WIDTH, SLICE_PITCH = 13.5, 11.0
N_TOP, P_BOTTOM, MID = 4.2, 6.0, 5.1            # nfet diffusion top, pfet diffusion bottom, gate joins
TRACK = {"in": 1.2, "vdd_n": 1.8, "tn": 2.4, "tp": 7.8, "vss_p": 8.4}
NTAP = (9.0, 9.41)

# FLOORPLAN
# x of the vertical rails and tracks, y of the top band; all in um from the ring's outer corner.
RING = 0.41
LOGIC_X, LOGIC_Y = 3.6, 88.2       # bit 1's slice level with the centre of the unit column
VSS_X, VDD_X = 1.3, 2.3
IN_X = LOGIC_X + SLICE_WIDTH + 0.8
# The drain tracks are 2 um apart because a bit that turns on pulls its drain from vdd to in, and
# its neighbour may swing the other way at the same code step. At 0.8 um the neighbours made two
# thirds of a drain track's capacitance.
DRAINS = ["db0", "db1", "db2", "db3", "db4", "iref"]
DRAIN_X = {net: 20.0 + 2.0 * index for index, net in enumerate(DRAINS)}
UNIT_X, UNIT_Y = DRAIN_X["iref"] + 1.6, 2.0
GL_LINE, IREF_LINE = 3.5, 7.0       # gate lines over the unit column, from its left edge
SOURCES = ["sr", "s4", "s3", "s2", "s1", "s0"]
SOURCE_X = {net: UNIT_X + 12.4 + index for index, net in enumerate(SOURCES)}
BANK_X, BANK_Y = UNIT_X + 19.4, 4.0
FILTER_X, FILTER_Y = BANK_X + 38.5, 5.9
SPINE_X = FILTER_X + 16.0
BYPASS_X, BYPASS_Y = SPINE_X + 2.0, 219.2
CAP_X, CAP_Y, CAP_PITCH = SPINE_X + 1.5, 2.0, 27.0
GL_Y, IREF_Y = 223.4, 224.6       # east of the hold switch the iref line carries gf
# The hold switch sits above the resistor bank and breaks the iref line. hold enters at the logic
# column's edge below the code pins, climbs beside the column on met1 and runs along the top.
SWITCH_X, SWITCH_Y = 50.0, 219.9
HOLD_Y, HOLD_X, HOLD_TOP = 82.0, 19.3, 218.6
WIDTH, HEIGHT = CAP_X + 84.1, 227.0


def snap(value):
    return round(value / 0.005) * 0.005


def merged(layout, device, name):
    region = db.Region(layout.cell(device).begin_shapes_rec(kit.layer(layout, name)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def put(top, device, left, bottom, mirror=False, anchor="diff"):
    """Places a device by the lower left corner of its anchor layer; returns metal and li in place."""
    layout = top.layout()
    box = db.DBox()
    for shape in merged(layout, device, anchor):
        box += shape
    y = bottom + box.top if mirror else bottom - box.bottom
    trans = db.DCplxTrans(1, 0, mirror, db.DVector(snap(left - box.left), snap(y)))
    top.insert(db.DCellInstArray(layout.cell(device).cell_index(), trans))
    found = {}
    for name in ("met1", "li"):
        found[name] = sorted((shape.transformed(trans) for shape in merged(layout, device, name)),
                             key=lambda shape: (shape.left, shape.bottom))
    return found


def strips_and_pads(found):
    metal = found["met1"]
    strips = [box for box in metal if box.height() > box.width() or box.height() > 0.3]
    pads = [box for box in metal if box not in strips]
    return sorted(strips, key=lambda box: box.left), pads


def mcon(cell, x, y):
    kit.square(cell, "mcon", x, y, 0.17)
    kit.box(cell, "met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def li_tap(cell, left, bottom, right, top):
    """A substrate tap with li only, so met1 can cross it; its li reaches down into the ring."""
    kit.box(cell, "li", left, RING / 2, right, bottom)
    kit.box(cell, "tap", left, bottom, right, top)
    kit.box(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    kit.box(cell, "li", left, bottom, right, top)
    kit.cuts(cell, "licon", 0.17, 0.17, bottom + 0.12, top - 0.12, (left + right) / 2, False)


def abut(cell, x, y):
    """Joins the li and met1 of a horizontal tap strip to the ring's side that it abuts at (x, y)."""
    kit.box(cell, "li", x - 0.25, y - 0.085, x + 0.25, y + 0.085)
    kit.box(cell, "met1", x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def order():
    """Unit groups from the bottom of the column: dummy, mirrored half, bit 0, half, dummy."""
    half = sum(GROUPS.values()) // 2 - len(INNER)
    places = []
    for group, count in GROUPS.items():
        pairs = count // 2 - INNER.count(group)
        places += [((index + 0.5) * half / pairs, group) for index in range(pairs)]
    side = INNER + [group for _, group in sorted(places)]
    return ["dummy"] + side[::-1] + ["0"] + side + ["dummy"]


def unit_array(top, wires):
    """Draws the unit column; returns the height of its top."""
    units = order()
    left_tap = (UNIT_X - 0.8, UNIT_X - 0.42)
    right_tap = (UNIT_X + 11.0, UNIT_X + 11.38)
    for index, group in enumerate(units):
        bottom = UNIT_Y + index * UNIT_PITCH
        found = put(top, "unit", UNIT_X, bottom)
        strips, pads = strips_and_pads(found)
        middle = bottom + 1.5
        pad_y = bottom + 3.0 + 0.275

        if group == "dummy":
            # every terminal tied to the substrate taps on li
            li = found["li"]
            drain_li = min(li, key=lambda box: box.left)
            source_li = max(li, key=lambda box: box.right)
            kit.box(top, "li", left_tap[0], middle - 0.3, drain_li.right, middle + 0.3)
            kit.box(top, "li", source_li.left, middle - 0.3, right_tap[1], middle + 0.3)
            kit.box(top, "li", drain_li.left, middle, UNIT_X + 0.45, pad_y + 0.085)
            continue

        drain, source = DRAIN[group], SOURCE[group]
        x = DRAIN_X[drain]
        kit.box(top, "met1", x, middle - 0.15, strips[0].right, middle + 0.15)
        kit.via1(top, x, middle)
        wires.setdefault(drain, []).append(middle)
        x = SOURCE_X[source]
        kit.box(top, "met1", strips[-1].left, middle - 0.15, x, middle + 0.15)
        kit.stack(top, x, middle, top="met3")
        wires.setdefault(source, []).append(middle)

        gate = UNIT_X + (IREF_LINE if group == "r" else GL_LINE)
        kit.via1(top, gate, pad_y)
        wires.setdefault("gate_" + ("iref" if group == "r" else "gl"), []).append(pad_y)

    column_top = UNIT_Y + len(units) * UNIT_PITCH
    kit.box(top, "nsdm", UNIT_X - 0.125, UNIT_Y - 0.2, UNIT_X + 10.705, column_top)
    for left, right in (left_tap, right_tap):
        li_tap(top, left, RING, right, column_top)
    return column_top


def bank(top, wires):
    """Draws the resistor rows and their series links; start lines come from the source tracks."""
    pads = {}
    for row in range(4):
        for index in range(8):
            left = BANK_X + index * SEGMENT_PITCH
            bottom = BANK_Y + row * ROW_PITCH
            found = put(top, "segment", left, bottom, anchor="tap")
            terminals = [box for box in found["li"] if box.height() < 3 and box.width() < 0.5]
            terminals.sort(key=lambda box: box.left)
            pads[row, index] = terminals
        bottom = BANK_Y + row * ROW_PITCH
        right = BANK_X + 7 * SEGMENT_PITCH + 4.14
        kit.box(top, "psdm", BANK_X - 0.125, bottom - 0.125, right + 0.125, bottom + 49.4)
        kit.box(top, "li", BANK_X, bottom, right, bottom + 0.17)

    def at(row, index, side):
        box = pads[row, index][0 if side == "left" else 1]
        return box.center().x, box

    def jumper(a, b):
        (xa, pa), (xb, pb) = a, b
        y = pa.bottom + 0.8
        mcon(top, xa, y)
        mcon(top, xb, y)
        kit.box(top, "met1", min(xa, xb) - 0.145, y - 0.15, max(xa, xb) + 0.145, y + 0.15)

    def ground(terminal):
        _, pad = terminal
        kit.box(top, "li", pad.left, pad.bottom - 0.48, pad.right, pad.bottom + 0.2)

    # row 0: RR, RS4, RS3, RS2; row 1: RS1; rows 2 and 3: RS0
    ends = [(0, 0), (0, 1), (0, 3), (0, 7), (1, 7)]
    links = [((0, 2), (0, 3)), ((0, 4), (0, 5)), ((0, 5), (0, 6)), ((0, 6), (0, 7))]
    links += [((1, index), (1, index + 1)) for index in range(7)]
    links += [((row, index), (row, index + 1)) for row in (2, 3) for index in range(7)]
    for a, b in links:
        jumper(at(*a, "right"), at(*b, "left"))
    for end in ends:
        ground(at(*end, "right"))
    ground(at(3, 0, "left"))

    # RS0 turns at the bank's right edge, from the bottom right pad of row 2 to that of row 3
    turn_x = BANK_X + 7 * SEGMENT_PITCH + 4.6
    (xa, pa), (xb, pb) = at(2, 7, "right"), at(3, 7, "right")
    ya, yb = pa.bottom + 0.8, pb.bottom + 0.8
    mcon(top, xa, ya)
    mcon(top, xb, yb)
    kit.box(top, "met1", xa - 0.145, ya - 0.15, turn_x + 0.15, ya + 0.15)
    kit.box(top, "met1", xb - 0.145, yb - 0.15, turn_x + 0.15, yb + 0.15)
    kit.box(top, "met1", turn_x - 0.15, ya - 0.15, turn_x + 0.15, yb + 0.15)

    # Start lines run on met2 below each row, the nearest chain highest, and rise on met1.
    level = {}
    for net, (row, index) in CHAINS.items():
        level[row] = level.get(row, 0) + 1
        y = BANK_Y + row * ROW_PITCH - 0.3 - 0.6 * level[row]
        x, pad = at(row, index, "left")
        mcon(top, x, pad.bottom + 0.8)
        kit.box(top, "met1", x - 0.145, y - 0.16, x + 0.145, pad.bottom + 0.8)
        kit.via1(top, x, y)
        kit.via2(top, SOURCE_X[net], y)
        kit.box(top, "met2", SOURCE_X[net] - 0.16, y - 0.16, x + 0.16, y + 0.16)
        wires.setdefault(net, []).append(y)

    # the rows' guard rings to the substrate ring
    kit.box(top, "li", BANK_X, RING / 2, BANK_X + 0.17, BANK_Y + 3 * ROW_PITCH + 1.0)


def logic_slice(top, bit, wires):
    x0, y0 = LOGIC_X, LOGIC_Y + bit * SLICE_PITCH
    big = bit >= 3
    tracks = {}
    nets = {}

    for pdevice, ndevice, gate, (pl, pr, nl, nr), centre in COLUMNS:
        if pdevice is None:
            pdevice = "p_switch" if big else "p_switch_small"
            ndevice = "n_switch" if big else "n_short"
        xc = x0 + centre
        layout = top.layout()
        pdiff = merged(layout, pdevice, "diff")[0]
        ndiff = merged(layout, ndevice, "diff")[0]
        pfound = put(top, pdevice, xc - pdiff.width() / 2, y0 + P_BOTTOM)
        nfound = put(top, ndevice, xc - ndiff.width() / 2, y0 + N_TOP - ndiff.height())
        pstrips, ppads = strips_and_pads(pfound)
        nstrips, npads = strips_and_pads(nfound)

        # gate link across the band
        kit.box(top, "met1", xc - 0.145, npads[0].bottom, xc + 0.145, ppads[0].top)
        nets.setdefault(gate, []).append(xc)

        for strip, net, row in ((pstrips[0], pl, "p"), (pstrips[-1], pr, "p"),
                                (nstrips[0], nl, "n"), (nstrips[-1], nr, "n")):
            x = strip.center().x
            if net.endswith("*"):
                kit.via1(top, x, strip.center().y)
                tracks.setdefault(net, []).append((x, strip.center().y))
                continue
            if row == "p":
                if net == "vdd":
                    kit.box(top, "met1", strip.left, strip.bottom, strip.right, y0 + sum(NTAP) / 2)
                    continue
                y = y0 + TRACK["vss_p" if net == "vss" else net]
                kit.box(top, "met1", strip.left, strip.bottom, strip.right, y)
            else:
                if net == "vss":
                    kit.box(top, "met1", strip.left, y0 + 0.2, strip.right, strip.top)
                    continue
                y = y0 + TRACK["vdd_n" if net == "vdd" else net]
                kit.box(top, "met1", strip.left, y, strip.right, strip.top)
            kit.via1(top, x, y)
            key = {"vdd": "vdd_n", "vss": "vss_p"}.get(net, net)
            tracks.setdefault(key, []).append((x, y))

    # GATE JOINS
    d_left, d_right = nets["d"]
    kit.box(top, "met1", d_left - 0.145, y0 + MID - 0.15, d_right + 0.145, y0 + MID + 0.15)
    d_x = (d_left + d_right) / 2
    kit.via1(top, d_x, y0 + MID)
    kit.box(top, "met2", 0.3, y0 + MID - 0.16, d_x + 0.16, y0 + MID + 0.16)
    kit.label(top, "met2_label", f"d{bit}", 0.6, y0 + MID)

    # cb and c leave the crossing strip by a met2 jog, clear of the neighbouring gate link
    for net, gates in (("cb", nets["cb"]), ("c", nets["c"])):
        strip_x = tracks[net + "*"][0][0]
        jog = strip_x + 0.58
        ys = [y for _, y in tracks[net + "*"]]
        kit.box(top, "met2", strip_x - 0.16, min(ys), strip_x + 0.16, max(ys))
        kit.box(top, "met2", strip_x - 0.16, y0 + MID - 0.16, jog + 0.16, y0 + MID + 0.16)
        kit.via1(top, jog, y0 + MID)
        kit.box(top, "met1", jog - 0.16, y0 + MID - 0.15, max(gates) + 0.145, y0 + MID + 0.15)

    # db leaves to the right on met2, under in, and climbs to met3 for the drain tracks
    points = tracks["db*"]
    for x, y in points:
        kit.box(top, "met2", x - 0.16, min(y, y0 + MID), x + 0.16, max(y, y0 + MID))
    exit_x = IN_X + 1.0
    kit.box(top, "met2", min(x for x, _ in points) - 0.16, y0 + MID - 0.16, exit_x + 0.2,
            y0 + MID + 0.16)
    kit.via2(top, exit_x, y0 + MID)
    drain = DRAIN_X[f"db{bit}"]
    kit.box(top, "met3", exit_x - 0.25, y0 + MID - 0.25, drain + 0.25, y0 + MID + 0.25)
    kit.via2(top, drain, y0 + MID)
    wires.setdefault(f"db{bit}", []).append(y0 + MID)

    # TRACKS
    for net, points in tracks.items():
        if net.endswith("*"):
            continue
        xs = [x for x, _ in points]
        y = points[0][1]
        if net == "in":
            xs.append(IN_X)
            kit.via2(top, IN_X, y)
        if net == "vdd_n":
            xs.append(VDD_X)
            kit.via2(top, VDD_X, y)
        if net == "vss_p":
            xs.append(VSS_X)
            kit.via2(top, VSS_X, y)
        kit.box(top, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    # IMPLANTS, WELL AND TAPS
    kit.box(top, "nsdm", x0 + 0.3, y0 + N_TOP - 1.125, x0 + SLICE_WIDTH - 0.6, y0 + N_TOP + 0.125)
    kit.box(top, "psdm", x0 + 0.3, y0 + P_BOTTOM - 0.125, x0 + SLICE_WIDTH - 0.6, y0 + P_BOTTOM + 1.125)
    kit.box(top, "nwell", VDD_X - 0.7, y0 + 5.2, x0 + SLICE_WIDTH, y0 + 9.8)
    kit.tap_strip(top, RING, y0, x0 + SLICE_WIDTH - 0.3, y0 + 0.41, "psdm")
    abut(top, RING, y0 + 0.205)
    kit.tap_strip(top, VDD_X - 0.3, y0 + NTAP[0], x0 + SLICE_WIDTH - 0.3, y0 + NTAP[1], "nsdm")
    kit.stack(top, VSS_X, y0 + 0.205, top="met3")
    kit.stack(top, VDD_X, y0 + sum(NTAP) / 2, top="met3")


def clamp(top):
    y0 = LOGIC_Y + 5 * SLICE_PITCH
    found = put(top, "clamp", LOGIC_X + 11.0, y0 + 1.0)
    strips, pads = strips_and_pads(found)
    source, drain = strips[0], strips[-1]

    # gate and source on vdd, drain on in
    kit.box(top, "met1", source.left, pads[0].bottom, pads[0].left + 0.1, source.bottom + 0.3)
    kit.box(top, "met1", source.left, source.bottom, source.right, y0 + 6.2)
    kit.via1(top, drain.center().x, drain.center().y)
    kit.via2(top, IN_X, drain.center().y)
    kit.box(top, "met2", drain.center().x - 0.16, drain.center().y - 0.16, IN_X + 0.2,
            drain.center().y + 0.16)
    kit.box(top, "psdm", LOGIC_X + 11.0 - 0.125, y0 + 0.875, LOGIC_X + 12.205, y0 + 5.125)
    kit.tap_strip(top, VDD_X - 0.3, y0 + 6.0, LOGIC_X + 13.2, y0 + 6.41, "nsdm")
    kit.box(top, "nwell", VDD_X - 0.7, y0 + 0.4, LOGIC_X + 13.5, y0 + 6.8)
    kit.stack(top, VDD_X, y0 + 6.205, top="met3")
    return y0 + 6.8


def keeper(top, bottom):
    """Draws MK above the clamp; returns the height that the rails must reach."""
    tap = (bottom, bottom + 0.41)
    kit.tap_strip(top, RING, tap[0], LOGIC_X + SLICE_WIDTH - 0.3, tap[1], "psdm")
    abut(top, RING, sum(tap) / 2)
    found = put(top, "keeper", LOGIC_X + 2.0, bottom + 1.2)
    strips, pads = strips_and_pads(found)

    # gate bar to the gl line of the top band
    kit.box(top, "met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    gate_x = (pads[0].left + pads[-1].right) / 2
    gate_y = pads[0].top + 0.45
    kit.box(top, "met1", gate_x - 0.145, pads[0].bottom, gate_x + 0.145, gate_y + 0.16)
    kit.via1(top, gate_x, gate_y)
    kit.box(top, "met2", gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, GL_Y + 0.2)
    kit.via2(top, gate_x, GL_Y)
    kit.box(top, "met3", gate_x - 0.25, GL_Y - 0.25, UNIT_X + GL_LINE + 0.25, GL_Y + 0.25)

    # sources to in, drains to vdd, on met2 below the gates
    in_y, vdd_y = strips[0].bottom + 0.5, strips[0].bottom + 1.3
    sources = [strip.center().x for strip in strips[1::2]]
    drains = [strip.center().x for strip in strips[0::2]]
    for x in sources:
        kit.via1(top, x, in_y)
    for x in drains:
        kit.via1(top, x, vdd_y)
    kit.box(top, "met2", min(sources) - 0.16, in_y - 0.16, IN_X + 0.2, in_y + 0.16)
    kit.via2(top, IN_X, in_y)
    kit.box(top, "met2", VDD_X - 0.2, vdd_y - 0.16, max(drains) + 0.16, vdd_y + 0.16)
    kit.via2(top, VDD_X, vdd_y)
    return vdd_y + 0.3


def filter_and_bypass(top):
    found = put(top, "filter", FILTER_X, FILTER_Y, mirror=True, anchor="tap")
    terminals = sorted((box for box in found["li"] if box.height() < 3 and box.width() < 0.5),
                       key=lambda box: box.left)
    ends = {"gf": terminals[0], "gl": terminals[-1]}
    for net, pad in ends.items():
        x, y = pad.center().x, pad.top - 0.8
        mcon(top, x, y)
        line = IREF_Y if net == "gf" else GL_Y
        kit.box(top, "met1", x - 0.145, y, x + 0.145, line + 0.16)
        if net == "gf":
            kit.via1(top, x, line)
        else:
            kit.stack(top, x, line, top="met3")
    kit.box(top, "li", FILTER_X, RING / 2, FILTER_X + 0.17, FILTER_Y + 0.2)

    # BYPASS PAIR
    # MBP1 (gate on gf) on the left, MBP2 (gate on gl) on the right; their gl strips face each
    # other and the outer strips carry gf.
    first = put(top, "bypass", BYPASS_X, BYPASS_Y)
    width = merged(top.layout(), "bypass", "diff")[0].width()
    second = put(top, "bypass", BYPASS_X + width + 1.2, BYPASS_Y)
    strips_a, pads_a = strips_and_pads(first)
    strips_b, pads_b = strips_and_pads(second)
    kit.box(top, "met1", strips_a[0].left, strips_a[0].top - 0.1, pads_a[0].left + 0.1, pads_a[0].top)
    kit.box(top, "met1", strips_b[0].left, strips_b[0].top - 0.1, pads_b[0].left + 0.1, pads_b[0].top)
    gl_low, gf_low = BYPASS_Y - 0.6, BYPASS_Y - 1.2
    kit.box(top, "met1", strips_a[-1].left, gl_low - 0.15, strips_b[0].right, gl_low + 0.15)
    for strip in (strips_a[-1], strips_b[0]):
        kit.box(top, "met1", strip.left, gl_low, strip.right, strip.top)
    kit.box(top, "met1", strips_a[0].left, gf_low - 0.15, strips_b[-1].right, gf_low + 0.15)
    for strip in (strips_a[0], strips_b[-1]):
        kit.box(top, "met1", strip.left, gf_low, strip.right, strip.top)
    kit.box(top, "nsdm", BYPASS_X - 0.125, BYPASS_Y - 0.125, BYPASS_X + 2 * width + 1.325, BYPASS_Y + 0.545)

    # gl rises from the middle pair on met3, gf from beyond the pair on met2
    gl_x = (strips_a[-1].right + strips_b[0].left) / 2
    kit.stack(top, gl_x, gl_low, top="met3")
    kit.box(top, "met3", gl_x - 0.25, gl_low - 0.25, gl_x + 0.25, GL_Y + 0.25)
    gf_x = strips_b[-1].right + 0.8
    kit.box(top, "met1", strips_b[-1].left, gf_low - 0.15, gf_x + 0.16, gf_low + 0.15)
    kit.via1(top, gf_x, gf_low)
    kit.box(top, "met2", gf_x - 0.16, gf_low, gf_x + 0.16, IREF_Y + 0.16)
    return gf_x, gl_x


def hold_switch(top):
    """Draws MHS in its own n-well on gf and brings hold to its gate; returns the x of iref and gf."""
    found = put(top, "hold_switch", SWITCH_X, SWITCH_Y)
    strips, pads = strips_and_pads(found)
    iref_strip, gf_strip = strips[0], strips[-1]
    diff = merged(top.layout(), "hold_switch", "diff")[0]
    right = SWITCH_X + diff.width()
    top_y = SWITCH_Y + diff.height()

    # well tap on gf, inside a well drawn over the device's own
    tap = (right + 0.45, right + 0.86)
    kit.tap_strip(top, tap[0], SWITCH_Y, tap[1], top_y, "nsdm")
    kit.box(top, "met1", gf_strip.left, SWITCH_Y + 0.6, sum(tap) / 2 + 0.145, SWITCH_Y + 0.9)
    kit.box(top, "nwell", SWITCH_X - 0.18, SWITCH_Y - 0.5, tap[1] + 0.2, top_y + 0.31)

    # both ends rise to the iref line, which the switch breaks
    ends = []
    for strip in (iref_strip, gf_strip):
        x = strip.center().x
        kit.box(top, "met1", strip.left, strip.top - 0.1, strip.right, IREF_Y)
        kit.via1(top, x, IREF_Y)
        ends.append(x)

    # hold from the logic column's edge to the gate pad
    gate = pads[0]
    gate_x = gate.center().x
    kit.box(top, "met2", 0.3, HOLD_Y - 0.16, HOLD_X + 0.16, HOLD_Y + 0.16)
    kit.via1(top, HOLD_X, HOLD_Y)
    kit.box(top, "met1", HOLD_X - 0.145, HOLD_Y, HOLD_X + 0.145, HOLD_TOP + 0.15)
    kit.box(top, "met1", HOLD_X - 0.145, HOLD_TOP - 0.15, gate_x + 0.145, HOLD_TOP + 0.15)
    kit.box(top, "met1", gate_x - 0.145, HOLD_TOP, gate_x + 0.145, gate.top)
    kit.label(top, "met2_label", "hold", 0.6, HOLD_Y)
    return ends


def capacitors(top):
    """Eight gate capacitors stacked, each on a substrate tap that carries its vss strips."""
    for index in range(8):
        bottom = CAP_Y + index * CAP_PITCH
        found = put(top, "gatecap", CAP_X, bottom)
        strips, pads = strips_and_pads(found)
        tap = (bottom - 0.9, bottom - 0.49)
        kit.tap_strip(top, CAP_X - 0.3, tap[0], WIDTH - RING, tap[1], "psdm")
        abut(top, WIDTH - RING, sum(tap) / 2)
        for strip in strips:
            kit.box(top, "met1", strip.left, tap[0] + 0.1, strip.right, strip.bottom + 0.2)
        kit.box(top, "met1", SPINE_X - 0.16, pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
        kit.via1(top, SPINE_X, pads[0].center().y)
        kit.box(top, "met1", SPINE_X - 0.16, pads[0].center().y - 0.16, SPINE_X + 0.16,
                pads[0].center().y + 0.16)
    # the top capacitor has no tap above it but this one
    top_tap = CAP_Y + 7 * CAP_PITCH + 26.0
    kit.tap_strip(top, BYPASS_X + 6.0, top_tap, WIDTH - RING, top_tap + 0.41, "psdm")
    abut(top, WIDTH - RING, top_tap + 0.205)
    first = CAP_Y + 25.0 + 0.275
    kit.box(top, "met2", SPINE_X - 0.16, first, SPINE_X + 0.16, GL_Y + 0.2)
    kit.via2(top, SPINE_X, GL_Y)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    wires = {}

    # LOGIC COLUMN
    for bit in range(5):
        logic_slice(top, bit, wires)
    logic_top = keeper(top, clamp(top) + 1.0)
    for x in (VSS_X, VDD_X, IN_X):
        kit.box(top, "met3", x - 0.25, LOGIC_Y - 0.1, x + 0.25, logic_top)

    # UNITS, RESISTORS, FILTER, CAPACITORS
    column_top = unit_array(top, wires)
    bank(top, wires)
    gf_end, bypass_gl = filter_and_bypass(top)
    capacitors(top)
    iref_switch, gf_switch = hold_switch(top)

    # DRAIN AND SOURCE TRACKS
    for net, x in DRAIN_X.items():
        ys = wires[net] + ([IREF_Y] if net == "iref" else [])
        kit.box(top, "met2", x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16)
    for net, x in SOURCE_X.items():
        ys = wires[net]
        kit.box(top, "met3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)

    # GATE LINES AND TOP BAND
    gl_x, iref_x = UNIT_X + GL_LINE, UNIT_X + IREF_LINE
    kit.box(top, "met2", gl_x - 0.16, min(wires["gate_gl"]) - 0.16, gl_x + 0.16, GL_Y + 0.2)
    kit.via2(top, gl_x, GL_Y)
    kit.box(top, "met3", gl_x - 0.25, GL_Y - 0.25, max(SPINE_X, bypass_gl) + 0.25, GL_Y + 0.25)
    kit.box(top, "met2", iref_x - 0.16, min(wires["gate_iref"]) - 0.16, iref_x + 0.16, IREF_Y + 0.16)
    kit.box(top, "met2", DRAIN_X["iref"] - 0.2, IREF_Y - 0.16, iref_switch + 0.16, IREF_Y + 0.16)
    kit.box(top, "met2", gf_switch - 0.16, IREF_Y - 0.16, gf_end + 0.16, IREF_Y + 0.16)

    # SUBSTRATE RING
    kit.tap_strip(top, 0, 0, WIDTH, RING, "psdm")
    kit.tap_strip(top, 0, HEIGHT - RING, WIDTH, HEIGHT, "psdm")
    for x in (0, WIDTH - RING):
        kit.tap_strip(top, x, 0, x + RING, HEIGHT, "psdm", margin=0.53)

    # PORTS AND PROBED NETS
    kit.label(top, "met3_label", "in", IN_X, LOGIC_Y + 2 * SLICE_PITCH)
    kit.label(top, "met3_label", "vdd", VDD_X, LOGIC_Y + 2 * SLICE_PITCH + 3.0)
    kit.label(top, "met1_label", "vss", RING / 2, HEIGHT / 2)
    kit.label(top, "met2_label", "iref", (DRAIN_X["iref"] + iref_switch) / 2, IREF_Y)
    kit.label(top, "met2_label", "gf", (gf_switch + gf_end) / 2, IREF_Y)
    kit.label(top, "met3_label", "gl", (gl_x + SPINE_X) / 2, GL_Y)
    kit.label(top, "met2_label", "db4", DRAIN_X["db4"], column_top / 2)
    kit.label(top, "met3_label", "s4", SOURCE_X["s4"], column_top / 2)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
