import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_bias"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

DEVICES = {
    "bias_mb": ("sky130_fd_pr__nfet_01v8", {"w": 8, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "bias_ms2": ("sky130_fd_pr__nfet_01v8", {"w": 8, "l": 1, "nf": 2, "guard": 0, "botc": 0}),
    "bias_ms3": ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mc2": ("sky130_fd_pr__nfet_01v8", {"w": 8, "l": 1, "nf": 2, "guard": 0, "botc": 0}),
    "bias_mc1": ("sky130_fd_pr__nfet_01v8", {"w": 8, "l": 16, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mr1": ("sky130_fd_pr__nfet_01v8", {"w": 1.3, "l": 4, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mf1": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 10, "l": 2, "nf": 6, "guard": 0, "botc": 0}),
    "bias_mp": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mc0": ("sky130_fd_pr__pfet_01v8", {"w": 0.84, "l": 4, "nf": 1, "guard": 0, "botc": 0}),
    "bias_ms1": ("sky130_fd_pr__pfet_01v8", {"w": 0.42, "l": 20, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mr2": ("sky130_fd_pr__pfet_01v8", {"w": 1.5, "l": 1.6, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mc": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 16, "l": 20, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mc5": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 9, "l": 20, "nf": 1, "guard": 0, "botc": 0}),
    "bias_mf2": ("sky130_fd_pr__pfet_01v8", {"w": 20, "l": 1.6, "nf": 10, "guard": 0, "botc": 0}),
    # Each bend of a snake extracts shorter than the generator's length, so the segments are drawn
    # longer until RB and RC extract at 140 and 383 um (139.99 and 383.01).
    "bias_rb": ("sky130_fd_pr__res_high_po_0p35", {"l": 35.94, "nx": 4, "snake": 1, "guard": 1}),
    "bias_rc": ("sky130_fd_pr__res_high_po_0p35", {"l": 38.6, "nx": 10, "snake": 1, "guard": 1}),
    "bias_cc": ("sky130_fd_pr__cap_mim_m3_1", {"w": 20, "l": 20}),
}

# ROWS
# Each entry is (device, nets of its source and drain strips from left to right, gate net).
# A gate of "tie" joins the gate to the strips, for the dummies.
#
# MB1 (A) and the eight units of MB2 (B) are nine equal W = 8 units with A in the middle and a
# dummy at each end, so a linear gradient in threshold or mobility moves both sides of the
# beta multiplier alike and the end units see the same neighbours as the inner ones. Each unit is
# one finger: a W = 4 finger falls in another of the kit's model bins and ran 4 % stronger than
# the W = 8 device of the schematic at the same Vgs.
DUMMY = ("bias_mb", ("vss", "vss"), "tie")
UNIT_A = ("bias_mb", ("vss", "nbias"), "nbias")
UNIT_B = ("bias_mb", ("rb", "pbias"), "nbias")
UNIT_B_MIRRORED = ("bias_mb", ("pbias", "rb"), "nbias")
TAP = "tap"
NFET_ROW = [TAP, DUMMY, *[UNIT_B] * 4, UNIT_A, *[UNIT_B_MIRRORED] * 4, DUMMY, TAP,
            ("bias_ms2", ("vss", "st", "vss"), "nbias"),
            ("bias_ms3", ("pbias", "nbias"), "st"),
            ("bias_mc2", ("vg", "vcd", "vg"), "vgd"), TAP,
            ("bias_mc1", ("vgd", "vss"), "vg"), TAP,
            ("bias_mr1", ("vrefn", "vss"), "in"),
            ("bias_mf1", ("vrefn", "vdd") * 3 + ("vrefn",), "in"), TAP]

# MB3 and MB4 interleaved and mirrored about the row's centre (ABBA), then MC0, the three
# start-up pull-ups in series and MR2.
PFET_ROW = [TAP, ("bias_mp", ("nbias", "vdd"), "pbias"),
            ("bias_mp", ("pbias", "vdd"), "pbias"),
            ("bias_mp", ("vdd", "pbias"), "pbias"),
            ("bias_mp", ("vdd", "nbias"), "pbias"),
            ("bias_mc0", ("vgd", "vdd"), "pbias"), TAP,
            ("bias_ms1", ("st", "ms1"), "vss"), TAP,
            ("bias_ms1", ("ms1", "ms2"), "vss"), TAP,
            ("bias_ms1", ("ms2", "vdd"), "vss"), TAP,
            ("bias_mr2", ("vrefp", "vdd"), "in"), TAP]

# MC3 and MC4 in two W = 16 units each, ABBA, with MC5 beside them. The sink current is the
# ratio of MC4 to MC3, so the two share a centroid.
# An n-tap between every two units keeps each point of pdiff within 15 um of one (LU.3).
MIRROR_ROW = [TAP, ("bias_mc", ("vcd", "vdd"), "vcd"), TAP,
              ("bias_mc", ("isink", "vdd"), "vcd"), TAP,
              ("bias_mc", ("vdd", "isink"), "vcd"), TAP,
              ("bias_mc", ("vdd", "vcd"), "vcd"), TAP,
              ("bias_mc5", ("vgd", "vdd"), "vcd"), TAP]

GAP = 1.0                           # diffusion to diffusion within a row
LEFT = 2.4                          # first diffusion of each row

# CHANNELS
# Horizontal met2 tracks below each row (sources and drains) and above it (gates), bottom up.
PITCH = 0.6
CHANNELS = {
    "n_strips": (1.5, ["vss", "vdd", "vrefn", "vrefp", "rb", "vg", "vgd", "vcd", "st", "pbias", "nbias"]),
    "n_gates": (19.9, ["in", "vg", "vgd", "st", "nbias"]),
    "p_strips": (23.0, ["vdd", "ms1", "ms2", "st", "vrefp", "vgd", "pbias", "nbias"]),
    "p_gates": (31.6, ["in", "vss", "pbias"]),
    "m_strips": (33.6, ["vdd", "isink", "vgd", "vcd"]),
    "m_gates": (54.0, ["vcd"]),
}
ROW_BOTTOM = {"n": 8.6, "p": 28.3, "m": 36.5}
TAP_HEIGHT = {"n": 8.0, "p": 2.0, "m": 16.0}

# Vertical met3 risers join a net's tracks in different channels; "in" is the rightmost so
# that MF2's gate can reach it on met1 without crossing another net's track.
SPINE = 121.0
RISERS = ["vdd", "vrefp", "vg", "vgd", "vcd", "st", "pbias", "nbias", "in"]
RISER_PITCH = 1.0

# RIGHT BLOCK
MF2_X = 134.5                       # MF2 in its own n-well, body on vrefp
RB_X, RC_X = 162.0, 168.5           # left edges of the resistors' guard rings
RES_BOTTOM = 9.2
CAP_X, CAP_Y = 134.5, 31.5
RING = (0.0, 0.0, 181.0, 57.0)


def track_y(channel, net):
    bottom, nets = CHANNELS[channel]
    return bottom + PITCH * nets.index(net)


def riser_x(net):
    return SPINE + RISER_PITCH * RISERS.index(net)


def put(top, device, left, bottom, anchor_layer="diff"):
    """Places a device by the lower left corner of one of its layers; returns its met1 strips and pads."""
    layout = top.layout()
    anchor = db.DBox()
    for box in kit.shapes(layout, device, anchor_layer):
        anchor += box
    offset = db.DVector(left - anchor.left, bottom - anchor.bottom)
    kit.place(top, device, offset.x, offset.y)

    # Devices drawn alike share Magic's inner cell, which then holds each shape twice.
    metal = sorted({box.moved(offset) for box in kit.shapes(layout, device, "met1")}, key=lambda box: box.left)
    strips = [box for box in metal if box.height() > box.width()]
    pads = [box for box in metal if box.height() <= box.width()]
    return strips, pads


class Tracks:
    """Drops via1s onto the channel tracks and draws each track across the x positions it collected."""

    def __init__(self, cell):
        self.cell = cell
        self.stops = {}

    def drop(self, channel, net, x, y_from):
        """A met1 stub from y_from to the track, with a via1 there."""
        y = track_y(channel, net)
        kit.box(self.cell, "met1", x - 0.13, min(y, y_from), x + 0.13, max(y, y_from))

        # Two strips of one net closer than a via1 allows share the first one's via on met1.
        taken = self.stops.setdefault((channel, net), [])
        near = [other for other in taken if abs(other - x) < 0.5]
        if near:
            kit.box(self.cell, "met1", min(x, near[0]) - 0.16, y - 0.16, max(x, near[0]) + 0.16, y + 0.16)
        else:
            kit.via1(self.cell, x, y)
        taken.append(x)

    def reach(self, channel, net, x):
        self.stops.setdefault((channel, net), []).append(x)

    def draw(self):
        for (channel, net), xs in self.stops.items():
            y = track_y(channel, net)
            if net in RISERS:
                xs = xs + [riser_x(net)]
                kit.via2(self.cell, riser_x(net), y)
            kit.box(self.cell, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)


def draw_row(top, tracks, row, bottom, strip_channel, gate_channel, tap, tap_height):
    """Places a row left to right; returns each run of devices between taps as (x, device) lists."""
    layout = top.layout()
    x = LEFT
    groups = [[]]
    for entry in row:
        if entry == TAP:
            left = x - GAP + 0.725
            tap_net = "vss" if tap == "psdm" else "vdd"
            kit.tap_strip(top, left, bottom, left + 0.41, bottom + tap_height, tap)
            tracks.drop(strip_channel, tap_net, left + 0.205, bottom + 0.1)
            x = left + 0.41 + 0.725
            groups.append([])
            continue
        device, nets, gate = entry
        strips, pads = put(top, device, x, bottom)
        if len(strips) != len(nets):
            sys.exit(f"layout: {device} has {len(strips)} source and drain strips, the row names {len(nets)}")
        for strip, net in zip(strips, nets):
            tracks.drop(strip_channel, net, strip.center().x, strip.bottom + 0.1)
        bar = db.DBox(min(pad.left for pad in pads), pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
        kit.box(top, "met1", bar.left, bar.bottom, bar.right, bar.top)
        if gate == "tie":
            kit.box(top, "met1", strips[0].left, strips[0].top - 0.2, strips[-1].right, bar.top)
        else:
            tracks.drop(gate_channel, gate, bar.center().x, bar.top - 0.1)
        groups[-1].append((x, device))
        x += anchor(layout, device).width() + GAP
    return [group for group in groups if group]


def implant(top, placed, bottom, name, margin=0.125):
    """One implant box over a run of devices, from their diffusion; returns the diffusion's extent."""
    layout = top.layout()
    extent = db.DBox()
    for left, device in placed:
        origin = anchor(layout, device)
        for box in kit.shapes(layout, device, "diff"):
            extent += box.moved(db.DVector(left - origin.left, bottom - origin.bottom))
    kit.box(top, name, extent.left - margin, extent.bottom - margin, extent.right + margin, extent.top + margin)
    return extent


def anchor(layout, device, layer="diff"):
    extent = db.DBox()
    for box in kit.shapes(layout, device, layer):
        extent += box
    return extent


def ntap(top, tracks, left, bottom, top_y, channel, net):
    """A vertical n-tap strip 0.41 um wide, tied down to its net's track."""
    kit.tap_strip(top, left, bottom, left + 0.41, top_y, "nsdm")
    tracks.drop(channel, net, left + 0.205, bottom + 0.1)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    tracks = Tracks(top)

    # TRANSISTOR ROWS
    extents = {}
    for key, row, strips, gates in (("n", NFET_ROW, "n_strips", "n_gates"),
                                    ("p", PFET_ROW, "p_strips", "p_gates"),
                                    ("m", MIRROR_ROW, "m_strips", "m_gates")):
        tap, diffusion = ("psdm", "nsdm") if key == "n" else ("nsdm", "psdm")
        groups = draw_row(top, tracks, row, ROW_BOTTOM[key], strips, gates, tap, TAP_HEIGHT[key])
        extents[key] = [implant(top, group, ROW_BOTTOM[key], diffusion) for group in groups]

    # WELLS
    # One n-well a pfet row; its first and last taps sit in the row list.
    for key in ("p", "m"):
        left, right = extents[key][0], extents[key][-1]
        tall = max(extent.top for extent in extents[key])
        kit.box(top, "nwell", left.left - 1.435, left.bottom - 0.31, right.right + 1.435, tall + 0.6)

    # MF2
    # Its own n-well, with the body on its source vrefp.
    bottom = ROW_BOTTOM["n"]
    strips, pads = put(top, "bias_mf2", MF2_X, bottom)
    nets = ["vss", "vrefp"] * 5 + ["vss"]
    for strip, net in zip(strips, nets):
        tracks.drop("n_strips", net, strip.center().x, strip.bottom + 0.1)
    mf2 = anchor(layout, "bias_mf2").moved(db.DVector(MF2_X, bottom) - anchor(layout, "bias_mf2").p1)
    kit.box(top, "psdm", mf2.left - 0.125, mf2.bottom - 0.125, mf2.right + 0.125, mf2.top + 0.125)
    for left in (mf2.left - 1.135, mf2.right + 0.725):
        ntap(top, tracks, left, mf2.bottom, mf2.top, "n_strips", "vrefp")
    kit.box(top, "nwell", mf2.left - 1.435, mf2.bottom - 0.31, mf2.right + 1.435, mf2.top + 0.6)

    # MF2's gate runs left on met1 to the in riser, above the n-row gate tracks.
    bar = db.DBox(min(pad.left for pad in pads), pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
    kit.box(top, "met1", riser_x("in") - 0.16, bar.bottom, bar.right, bar.top)
    gate_y = bar.center().y
    kit.via1(top, riser_x("in"), gate_y)
    kit.via2(top, riser_x("in"), gate_y)
    tracks.reach("n_gates", "in", riser_x("in"))

    # RESISTORS
    # Snakes of four and ten segments with both ends at the bottom; their guard rings go to vss.
    for device, left, net in (("bias_rb", RB_X, "rb"), ("bias_rc", RC_X, "vg")):
        put(top, device, left, RES_BOTTOM, anchor_layer="tap")
        ring = anchor(layout, device, "tap").moved(db.DVector(left, RES_BOTTOM) - anchor(layout, device, "tap").p1)
        ends = [box.moved(db.DVector(left, RES_BOTTOM) - anchor(layout, device, "tap").p1)
                for box in kit.shapes(layout, device, "li") if box.height() < 5 and box.width() < 1]
        ends.sort(key=lambda box: box.left)
        for end, end_net in zip((ends[0], ends[-1]), (net, "vss")):
            kit.cuts(top, "mcon", 0.17, 0.19, end.bottom + 0.1, end.top - 0.1, end.center().x, False)
            kit.box(top, "met1", end.left, end.bottom + 0.05, end.right, end.top - 0.05)
            tracks.drop("n_strips", end_net, end.center().x, end.bottom + 0.3)
        guard_x = (ends[0].center().x + ends[-1].center().x) / 2
        kit.cuts(top, "mcon", 0.17, 0.19, guard_x - 0.4, guard_x + 0.4, ring.bottom + 0.085, True)
        kit.box(top, "met1", guard_x - 0.4, ring.bottom - 0.06, guard_x + 0.4, ring.bottom + 0.23)
        tracks.drop("n_strips", "vss", guard_x, ring.bottom)

    # CAPACITOR
    # Top plate on vgd through met4 to the top of the vgd riser; bottom plate up to the ring.
    put(top, "bias_cc", CAP_X, CAP_Y, anchor_layer="capm")
    cap = anchor(layout, "bias_cc", "capm").moved(db.DVector(CAP_X, CAP_Y) - anchor(layout, "bias_cc", "capm").p1)
    plate_y = cap.center().y
    kit.via3(top, riser_x("vgd"), plate_y)
    kit.box(top, "met4", riser_x("vgd") - 0.25, plate_y - 0.4, cap.left + 2.0, plate_y + 0.4)
    ring_top = RING[3]
    kit.box(top, "met3", cap.left + 4.0, cap.top, cap.left + 10.0, ring_top)
    for x in (cap.left + 5.0, cap.left + 7.0, cap.left + 9.0):
        kit.via2(top, x, ring_top - 0.205)
        kit.via1(top, x, ring_top - 0.205)

    # TRACKS AND RISERS
    tracks.reach("n_strips", "vss", RING[0] + 0.205)
    kit.via1(top, RING[0] + 0.205, track_y("n_strips", "vss"))
    tracks.reach("p_gates", "vss", RING[0] + 0.205)
    kit.via1(top, RING[0] + 0.205, track_y("p_gates", "vss"))
    tracks.draw()
    ys = {}
    for (channel, net) in tracks.stops:
        if net in RISERS:
            ys.setdefault(net, []).append(track_y(channel, net))
    ys["in"].append(gate_y)
    ys["vgd"].append(plate_y)
    for net, heights in ys.items():
        x = riser_x(net)
        kit.box(top, "met3", x - 0.25, min(heights) - 0.25, x + 0.25, max(heights) + 0.25)

    # SUBSTRATE RING
    left, bottom, right, ring_top = RING
    kit.tap_strip(top, left, bottom, right, bottom + 0.41, "psdm")
    kit.tap_strip(top, left, ring_top - 0.41, right, ring_top, "psdm")
    for x in (left, right - 0.41):
        kit.tap_strip(top, x, bottom, x + 0.41, ring_top, "psdm", margin=0.53)

    # LABELS
    for net in ("in", "pbias", "nbias", "vrefp", "vdd", "st", "vg", "vgd", "vcd"):
        heights = ys[net]
        kit.label(top, "met3_label", net, riser_x(net), (min(heights) + max(heights)) / 2)
    for net, channel in (("vrefn", "n_strips"), ("isink", "m_strips"), ("rb", "n_strips")):
        xs = tracks.stops[(channel, net)]
        kit.label(top, "met2_label", net, (min(xs) + max(xs)) / 2, track_y(channel, net))
    kit.label(top, "met1_label", "vss", left + 0.205, (bottom + ring_top) / 2)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
