import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_enable"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

P = "sky130_fd_pr__pfet_01v8"
N = "sky130_fd_pr__nfet_01v8"

# DEVICES
# The header's gate contacts alternate between the top and bottom ends of its twelve fingers. The
# small devices of the hold logic have their gate contact on one end only, so that the other end
# is free for the li tie of a supply strip to the tap row beside it.
DEVICES = {
    "enable_mh": (P, {"w": 10, "l": 0.25, "nf": 12, "guard": 1}),
    "enable_mip": (P, {"w": 1, "l": 0.15, "nf": 1, "guard": 1, "topc": 0}),
    "enable_min": (N, {"w": 0.5, "l": 20, "nf": 1, "guard": 1}),
    "enable_mpd": (N, {"w": 1, "l": 1.4, "nf": 1, "guard": 1}),
    "enable_cm": ("sky130_fd_pr__cap_mim_m3_1", {"w": 22, "l": 22}),
    "enable_rd": ("sky130_fd_pr__res_high_po_0p35", {"l": 20.3, "nx": 10, "snake": 1, "guard": 1}),
    "enable_ref": (P, {"w": 1, "l": 1, "nf": 8, "guard": 0, "botc": 0}),
    "enable_cd": (P, {"w": 9, "l": 8.7, "nf": 1, "guard": 0, "botc": 0}),
    "enable_gp": (P, {"w": 0.5, "l": 20, "nf": 1, "guard": 0, "topc": 0}),
    "enable_gn": (N, {"w": 1, "l": 0.5, "nf": 1, "guard": 0, "topc": 0}),
    "enable_re": (N, {"w": 0.5, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "enable_dk": (P, {"w": 0.42, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "enable_q": (P, {"w": 1, "l": 0.15, "nf": 1, "guard": 0, "botc": 0}),
    "enable_sp": (P, {"w": 0.84, "l": 0.5, "nf": 1, "guard": 0, "botc": 0}),
    "enable_bp": (P, {"w": 0.84, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
    "enable_he": (N, {"w": 0.5, "l": 8, "nf": 1, "guard": 0, "botc": 0}),
    "enable_dd": (N, {"w": 0.5, "l": 0.5, "nf": 1, "guard": 0, "botc": 0}),
    "enable_sn": (N, {"w": 0.84, "l": 1, "nf": 1, "guard": 0, "topc": 0}),
    "enable_sn3": (N, {"w": 0.42, "l": 2, "nf": 1, "guard": 0, "topc": 0}),
}

# PLACEMENT
# Device origins in um, with a rotation in degrees where one is given. XMIN1 sits on XMIN2 with the
# shared side of their guard rings overlapping. XMPD takes the lower left corner, so pd reaches the
# left edge on a stub about 1 um long.
PLACEMENT = {
    "xmpd": ("enable_mpd", 0.5, 0.5),
    "xmin2": ("enable_min", 4.3, 0.5),
    "xmin1": ("enable_min", 4.3, 2.57),
    "xmip": ("enable_mip", 27.0, 0.5),
    "xmh": ("enable_mh", 26.5, 7.2),
    "xcm": ("enable_cm", 0.5, 7.2),
}

# The delay sits under the capacitor XCM: the resistor on the left, and one n-well on the right
# with XMGP standing along its left side, the series stack and the reference in rows, and XCD on
# top. The three nfets of the reference's switch and inverter take a row below the n-well.
DELAY = {
    "xrd": ("enable_rd", 0.81, 7.81),
    "xmgp": ("enable_gp", 11.81, 7.95, 90),
    "xref1": ("enable_ref", 12.45, 14.3),
    "xref2": ("enable_ref", 12.45, 16.95),
    "xcd": ("enable_cd", 12.45, 19.05),
    "xmgn": ("enable_gn", 13.025, 5.6),
    "xmre": ("enable_re", 14.655, 5.6),
    "xmrh": ("enable_re", 16.535, 5.6),
}

# The hold logic and XMDK sit above the header: a pfet row in its own n-well at the top, two nfet rows
# below it with a p-tap row between them.
ROW_P = 27.55
ROW_N1 = 24.65
ROW_N2 = 21.95
LOGIC = {
    "xmdk": ("enable_dk", 23.9, ROW_P),
    "xmsp1": ("enable_sp", 25.84, ROW_P),
    "xmsp2": ("enable_sp", 27.28, ROW_P),
    "xmhu": ("enable_q", 28.72, ROW_P),
    "xmbp": ("enable_bp", 29.81, ROW_P),
    "xmiq": ("enable_q", 31.75, ROW_P),
    "xmsp3": ("enable_dk", 32.84, ROW_P),
    "xmdd": ("enable_dd", 24.825, ROW_N1),
    "xmhe": ("enable_he", 26.2, ROW_N1),
    "xmsn2": ("enable_sn", 24.825, ROW_N2),
    "xmsn1": ("enable_sn", 26.705, ROW_N2),
    "xmbn": ("enable_sn3", 28.585, ROW_N2),
    "xmsn3": ("enable_sn3", 31.465, ROW_N2),
}

# STACK
# Sixteen gates of W = 1 um, L = 1 um in two rows of eight on their own diffusion, with no contact
# between gates, so each row is a series chain. The gates of a row hang from one poly bar above it.
STACK_ROWS = ((12.45, 8.75), (12.45, 11.55))
STACK_GATES = 8
STACK_GAP = 0.3
END = 0.29

# TRACKS
# hg runs on met2 about 2 um below the capacitor's bottom plate. The supplies cross XMH
# on met2, vdda over the lower half of the fingers and vdd over the upper half, and leave at the
# right edge. hold, en, hq and vss reach the hold logic on met4 risers, so that they cross its met3
# tracks freely. No met3 comes within 1.2 um of XCM's bottom plate (capm.2b), which is why the hold
# line runs at HOLD_Y and the logic's met3 starts right of x = 25.56 um.
HG_Y = 5.0
VDDA_STRAP = (8.5, 12.5)
VDD_STRAP = (13.5, 17.5)
VIA_PITCH = 0.5
RIGHT = 35.0
EN_X = 15.0
VSS_X = 8.0
HOLD_X = 13.0
HOLD_Y = 5.65
HOLD_RISER = 25.85
EN_RISER = 26.6
HQ_RISER = 30.2
DL_X = 24.225
DL_TOP = 29.365
VSS_RISER = 34.7
CAP_TAP_X = 12.0
VDD_RISER = 29.2


class Device:
    """A generated device placed in the top cell, with its shapes in the top cell's um."""

    def __init__(self, layout, top, cell, x, y, rotation=0):
        self.layout = layout
        self.cell = cell
        self.trans = db.DCplxTrans(1, rotation, False, db.DVector(x, y))
        top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), self.trans))

    def boxes(self, name):
        shapes = {box.transformed(self.trans) for box in kit.shapes(self.layout, self.cell, name)}
        return sorted(shapes, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.layout.cell(self.cell).dbbox().transformed(self.trans)

    def strips(self):
        """Source and drain strips, left to right (bottom to top when turned)."""
        metal = self.boxes("met1")
        if self.trans.angle == 90:
            return sorted([box for box in metal if box.width() > box.height()], key=lambda box: box.bottom)
        return [box for box in metal if box.height() > box.width()]

    def pads(self):
        metal = self.boxes("met1")
        if self.trans.angle == 90:
            return [box for box in metal if box.height() > box.width()]
        return sorted([box for box in metal if box.width() >= box.height()], key=lambda box: box.bottom)

    def ring(self, side):
        """One side of a generated guard ring, from its tap boxes."""
        taps = self.boxes("tap")
        upright = [box for box in taps if box.height() > box.width()]
        across = [box for box in taps if box.height() < box.width()]
        return {"left": lambda: min(upright, key=lambda box: box.left),
                "right": lambda: max(upright, key=lambda box: box.right),
                "bottom": lambda: min(across, key=lambda box: box.bottom),
                "top": lambda: max(across, key=lambda box: box.top)}[side]()


def terminals(device):
    """Source and drain strips, and the gate pads below and above them."""
    strips = device.strips()
    middle = strips[0].center().y
    pads = device.pads()
    return strips, [pad for pad in pads if pad.top < middle], [pad for pad in pads if pad.bottom > middle]


def tie(cell, side, strip, bottom, top):
    """An li box from a guard ring side to a source strip."""
    left, right = (side.left, strip.right - 0.03) if side.left < strip.left else (strip.left + 0.03, side.right)
    kit.box(cell, "li", left, bottom, right, top)


def drop(cell, strip, y):
    """An li tie from a strip straight down or up to a tap row whose centre is at y."""
    kit.box(cell, "li", strip.left + 0.03, min(y, strip.bottom + 0.1), strip.right - 0.03, max(y, strip.top - 0.1))


def column(cell, strip, bottom, top):
    """via1 up a strip every VIA_PITCH between bottom and top."""
    y = bottom + 0.3
    while y <= top - 0.3:
        kit.via1(cell, strip.center().x, y)
        y += VIA_PITCH


def bar(cell, pads, left, right):
    """A met1 bar over a row of gate pads."""
    kit.box(cell, "met1", left, pads[0].bottom, right, pads[0].top)


def tap_row(cell, left, bottom, right, top, implant):
    """A tap strip; returns its centre line."""
    kit.tap_strip(cell, left, bottom, right, top, implant)
    return (bottom + top) / 2


def stack(cell, x, y, gates):
    """A series chain of pfet gates on one diffusion; returns its end contacts and gate bar in met1."""
    length = 2 * END + gates + (gates - 1) * STACK_GAP
    kit.box(cell, "diff", x, y, x + length, y + 1)
    kit.box(cell, "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + 1.125)
    first = x + END
    last = first + (gates - 1) * (1 + STACK_GAP)
    for index in range(gates):
        left = first + index * (1 + STACK_GAP)
        kit.box(cell, "poly", left, y - 0.13, left + 1, y + 1.2)
        for offset in (0.245, 0.585):
            kit.square(cell, "licon", left + offset + 0.085, y + 1.32, 0.17)
        kit.square(cell, "mcon", left + 0.5, y + 1.32, 0.17)
    kit.box(cell, "poly", first, y + 1.155, last + 1, y + 1.485)
    kit.box(cell, "npc", first, y + 1.135, last + 1, y + 1.505)
    kit.box(cell, "li", first + 0.165, y + 1.235, last + 0.835, y + 1.405)
    gate_bar = db.DBox(first + 0.3, y + 1.205, last + 0.7, y + 1.435)
    kit.box(cell, "met1", gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)

    ends = []
    for edge in (x, x + length):
        centre = edge + 0.145 if edge == x else edge - 0.145
        for cut in (0.16, 0.5, 0.84):
            kit.square(cell, "licon", centre, y + cut, 0.17)
        for cut in (0.245, 0.755):
            kit.square(cell, "mcon", centre, y + cut, 0.17)
        kit.box(cell, "li", centre - 0.085, y - 0.02, centre + 0.085, y + 1.02)
        end = db.DBox(centre - 0.115, y, centre + 0.115, y + 1)
        kit.box(cell, "met1", end.left, end.bottom, end.right, end.top)
        ends.append(end)
    return ends[0], ends[1], gate_bar


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    placed = {}
    for table in (PLACEMENT, DELAY, LOGIC):
        for instance, (device, x, y, *turn) in table.items():
            placed[instance] = Device(layout, top, device, x, y, *turn)
    device = placed.__getitem__

    header, header_low, header_high = terminals(device("xmh"))
    pullup, pullup_low, pullup_high = terminals(device("xmip"))
    lower, lower_low, lower_high = terminals(device("xmin2"))
    upper, upper_low, upper_high = terminals(device("xmin1"))
    pulldown, pulldown_low, pulldown_high = terminals(device("xmpd"))

    # BODIES AND SOURCES ON THEIR RINGS
    # XMH and XMIP have their sources on vdd beside the n-tap ring, XMIN2 and XMPD on vss beside the
    # p-tap ring.
    middle = header[0].center().y
    tie(top, device("xmh").ring("left"), header[0], middle - 3.0, middle + 3.0)
    tie(top, device("xmip").ring("right"), pullup[1], pullup[1].bottom + 0.07, pullup[1].top - 0.13)
    tie(top, device("xmin2").ring("left"), lower[0], lower[0].bottom, lower[0].top)
    tie(top, device("xmpd").ring("right"), pulldown[1], pulldown[1].bottom + 0.12, pulldown[1].top - 0.12)

    # VSS RAIL
    # mcon and met1 along the bottom of XMPD's and XMIN2's rings.
    rail_y = device("xmin2").ring("bottom").center().y
    for instance in ("xmpd", "xmin2"):
        side = device(instance).ring("bottom")
        kit.cuts(top, "mcon", 0.17, 0.19, side.left + 0.3, side.right - 0.3, rail_y, True)
    left = device("xmpd").ring("bottom").left + 0.25
    right = device("xmin2").ring("bottom").right - 0.25
    kit.box(top, "met1", left, rail_y - 0.145, right, rail_y + 0.145)

    # HEADER
    # Sources on the even strips to vdd, drains on the odd strips to vdda, each through a column of
    # via1 under its strap. The straps run on to the right edge, 4 um wide for the supply current.
    for index, strip in enumerate(header):
        strap = VDD_STRAP if index % 2 == 0 else VDDA_STRAP
        column(top, strip, *strap)
    cap = device("xcm").boxes("met3")[0]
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
    reach = device("xmh").ring("right").right - 0.05
    gate_x = device("xmh").ring("left").left - 0.25
    bar(top, header_low, gate_x - 0.13, reach)
    bar(top, header_high, header_high[0].left, reach)
    kit.box(top, "met1", reach - 0.3, header_low[0].bottom, reach, header_high[0].top)

    # EN
    # Gates of XMIN1 and XMIN2 on a met2 column down to the bottom edge, and along to XMIP's gate.
    # A met3 riser beside the header takes en up to the hold logic.
    for pads in (lower_high, upper_high):
        kit.via1(top, EN_X, pads[0].center().y)
    en_y = pullup_low[0].center().y
    kit.via1(top, pullup_low[0].center().x, en_y)
    kit.line(top, "met2", [(EN_X, 0.16), (EN_X, upper_high[0].center().y)], 0.32)
    kit.line(top, "met2", [(EN_X, en_y), (pullup_low[0].center().x, en_y)], 0.32)

    # HG
    # The upper pull-down's drain, XMPD's gate and the capacitor's top plate come onto the hg track
    # on met2, the header's gate on met1.
    drops = [
        (upper[0].center().x, upper[0].center().y),
        (pulldown_high[0].center().x + 0.3, pulldown_high[0].center().y),
    ]
    for x, y in drops:
        kit.via1(top, x, y)
        kit.line(top, "met2", [(x, y), (x, HG_Y)], 0.32)
    kit.box(top, "met1", gate_x - 0.13, HG_Y - 0.16, gate_x + 0.13, header_low[0].top)
    kit.via1(top, gate_x, HG_Y)
    xs = [x for x, _ in drops] + [CAP_TAP_X, gate_x]
    kit.line(top, "met2", [(min(xs), HG_Y), (max(xs), HG_Y)], 0.32)
    plate = max(device("xcm").boxes("met4"), key=lambda box: box.width())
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

    dl_y = delay(top, device)
    logic(top, device, dl_y, en_y, pullup[0], header_high[0], rail_y)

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

    # hold leaves on met2 between vss and en and climbs to a met3 line below XCM, kept 1.2 um off
    # its bottom plate, which runs on to the met4 riser of the hold logic.
    kit.box(top, "met2", HOLD_X - 0.3, 0.0, HOLD_X + 0.3, 1.3)
    kit.via2(top, HOLD_X, 1.1)
    kit.line(top, "met3", [(HOLD_X, 1.1), (HOLD_X, HOLD_Y), (HOLD_RISER, HOLD_Y)], 0.4)
    kit.label(top, "met2_label", "hold", HOLD_X, 0.2)

    kit.label(top, "met2_label", "vdda", RIGHT - 0.5, sum(VDDA_STRAP) / 2)
    kit.label(top, "met2_label", "vdd", RIGHT - 0.5, sum(VDD_STRAP) / 2)

    kit.write(layout, top, GDS)


def delay(top, device):
    """The reference, the series stack, XCD and the nfets of the reference's switch under XCM."""
    # N-WELL
    kit.box(top, "nwell", 10.1, 7.7, 23.75, 29.5)

    # TAP ROWS
    # One n-tap under each row of the stack and the reference, reaching left to a vdd spine
    # beside XMGP.
    spine = db.DBox(12.0, 7.9, 12.23, 28.8)
    kit.box(top, "met1", spine.left, spine.bottom, spine.right, spine.top)
    taps = {}
    for name, y in (("stack1", STACK_ROWS[0][1]), ("stack2", STACK_ROWS[1][1]),
                    ("ref1", DELAY["xref1"][2]), ("ref2", DELAY["xref2"][2])):
        if name.startswith("stack"):
            taps[name] = tap_row(top, 12.0, y - 0.85, 22.3, y - 0.5, "nsdm")
        else:
            taps[name] = tap_row(top, 12.0, y - 0.5, 23.3, y - 0.15, "nsdm")

    # STACK
    vdd_end, middle_a, bar_a = stack(top, *STACK_ROWS[0], STACK_GATES)
    dl_end, middle_b, bar_b = stack(top, *STACK_ROWS[1], STACK_GATES)
    drop(top, db.DBox(vdd_end.left, vdd_end.bottom, vdd_end.right, vdd_end.top), taps["stack1"])
    kit.box(top, "met1", spine.left, vdd_end.center().y - 0.115, vdd_end.right, vdd_end.center().y + 0.115)
    kit.box(top, "met1", middle_a.left, middle_a.bottom, middle_a.right, middle_b.top)

    # REFERENCE
    # Sources on the even strips, tied down to their tap row; drains on the odd strips, joined up
    # to the gate bar.
    bars = [bar_a, bar_b]
    for instance in ("xref1", "xref2"):
        strips, _, pads = terminals(device(instance))
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                drop(top, strip, taps["ref1" if instance == "xref1" else "ref2"])
            else:
                kit.box(top, "met1", strip.left, strip.top - 0.1, strip.right, pads[0].bottom + 0.05)
        gate_bar = db.DBox(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
        kit.box(top, "met1", gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)
        bars.append(gate_bar)

    # XCD
    # Source and drain are joined round its lower end and tied to the spine.
    strips, _, pads = terminals(device("xcd"))
    low = strips[0].bottom - 0.4
    for strip in strips:
        kit.box(top, "met1", strip.left, low, strip.right, strip.bottom + 0.1)
    kit.box(top, "met1", spine.left, low, strips[1].right, low + 0.23)

    # XMGP
    # Its source at the top end goes to the spine, its gate comes down to the hg track and its
    # drain, hgb, goes to the nfet row below.
    gp_bottom, gp_top = device("xmgp").strips()
    kit.via1(top, gp_top.center().x, gp_top.center().y)
    kit.via1(top, spine.center().x, gp_top.center().y)
    kit.line(top, "met2", [(gp_top.center().x, gp_top.center().y), (spine.center().x, gp_top.center().y)], 0.32)
    gp_gate = device("xmgp").pads()[0]
    kit.box(top, "met1", gp_gate.left, HG_Y - 0.16, gp_gate.right, gp_gate.bottom + 0.2)
    kit.via1(top, gp_gate.center().x, HG_Y)

    # VDD
    # The header's vdd strap reaches in over the right end of the reference rows.
    kit.box(top, "met2", 22.8, VDD_STRAP[0], 26.8, VDD_STRAP[1])
    for name in ("ref1", "ref2"):
        kit.via1(top, 23.05, taps[name])

    # RB
    # From the resistor's right terminal along under stack row A to a met2 riser that meets the four
    # gate bars at their right ends.
    resistor = device("xrd")
    terminals_r = sorted([box for box in resistor.boxes("li") if box.width() < 1 and box.height() < 5], key=lambda box: box.left)
    for box in terminals_r:
        for y in (box.bottom + 0.3, box.bottom + 0.7):
            kit.square(top, "mcon", box.center().x, y, 0.17)
        kit.box(top, "met1", box.left - 0.01, box.bottom + 0.15, box.right + 0.01, box.bottom + 0.85)
    rx_term, rb_term = terminals_r
    rb_y = 9.45
    rb_x = 22.0
    kit.via1(top, rb_term.center().x, rb_term.bottom + 0.5)
    kit.line(top, "met2", [(rb_term.center().x, rb_term.bottom + 0.5), (rb_term.center().x, rb_y),
                           (rb_x, rb_y), (rb_x, bars[-1].center().y)], 0.32)
    for gate_bar in bars:
        kit.via1(top, rb_x, gate_bar.center().y)

    # DL
    # From the end of stack row B up to XCD's gate and along the top to the hold logic.
    dl_y = pads[0].center().y
    kit.via1(top, dl_end.center().x, dl_end.center().y)
    kit.via1(top, pads[0].left + 0.3, dl_y)
    kit.line(top, "met2", [(dl_end.center().x, dl_end.center().y), (dl_end.center().x, dl_y), (DL_X, dl_y)], 0.32)

    # NFET ROW
    # XMGN, XMRE and XMRH share one nsdm box, with a p-tap at each end tied down to the p-tap ring
    # of XMIN1.
    row = [device(name) for name in ("xmgn", "xmre", "xmrh")]
    implant = [box for item in row for box in item.boxes("nsdm")]
    kit.box(top, "nsdm", min(box.left for box in implant), min(box.bottom for box in implant),
            max(box.right for box in implant), max(box.top for box in implant))
    ring_top = device("xmin1").ring("top")
    gn, re, rh = [terminals(item) for item in row]
    for tap_left, strip in ((12.35, gn[0][0]), (18.4, rh[0][1])):
        tap_row(top, tap_left, 5.75, tap_left + 0.35, 6.95, "psdm")
        centre = tap_left + 0.175
        tie(top, db.DBox(tap_left, 5.75, tap_left + 0.35, 6.95), strip, strip.center().y - 0.1,
            strip.center().y + 0.1)
        kit.square(top, "mcon", centre, ring_top.center().y, 0.17)
        kit.box(top, "met1", centre - 0.145, ring_top.center().y - 0.145, centre + 0.145, 5.9)

    # XMRE and XMRH share ry.
    kit.box(top, "met1", re[0][1].left, re[0][1].center().y - 0.12, rh[0][0].right, re[0][1].center().y + 0.12)

    # hg to the gate of XMGN, from the track below.
    gate = gn[1][0]
    kit.box(top, "met1", gate.center().x - 0.145, HG_Y - 0.16, gate.center().x + 0.145, gate.top)
    kit.via1(top, gate.center().x, HG_Y)

    # hgb from the drain of XMGN over to the gate of XMRE and on met2 to the drain of XMGP.
    drain = gn[0][1]
    hgb_y = 7.45
    re_gate = re[2][0]
    kit.line(top, "met1", [(drain.center().x, drain.top - 0.1), (drain.center().x, hgb_y),
                           (re_gate.center().x, hgb_y), (re_gate.center().x, re_gate.center().y)], 0.23)
    kit.via1(top, drain.center().x, hgb_y)
    kit.via1(top, gp_bottom.center().x, gp_bottom.center().y)
    kit.line(top, "met2", [(drain.center().x, hgb_y), (gp_bottom.center().x, hgb_y),
                           (gp_bottom.center().x, gp_bottom.center().y)], 0.32)

    # rx from the resistor's left terminal to the drain of XMRE.
    source = re[0][0]
    rx_y = source.center().y
    kit.via1(top, rx_term.center().x, rx_term.bottom + 0.5)
    kit.via1(top, source.center().x, rx_y)
    kit.line(top, "met2", [(rx_term.center().x, rx_term.bottom + 0.5), (rx_term.center().x, rx_y),
                           (source.center().x, rx_y)], 0.32)

    # hold to the gate of XMRH, from the met3 line that runs along under XCM to the port.
    gate = rh[2][0]
    kit.via2(top, gate.center().x, HOLD_Y)
    kit.line(top, "met2", [(gate.center().x, HOLD_Y), (gate.center().x, gate.center().y)], 0.32)
    kit.via1(top, gate.center().x, gate.center().y)

    return dl_y


def via3_stack(cell, x, y, lowest="met1"):
    """Vias from met4 down to a lower metal at one point."""
    if lowest == "met1":
        kit.via1(cell, x, y)
    if lowest in ("met1", "met2"):
        kit.via2(cell, x, y)
    kit.via3(cell, x, y)


def implant_over(cell, devices, name):
    """One implant box over a row of devices, so their own boxes do not leave narrow gaps."""
    boxes = [box for item in devices for box in item.boxes(name)]
    kit.box(cell, name, min(box.left for box in boxes), min(box.bottom for box in boxes),
            max(box.right for box in boxes), max(box.top for box in boxes))


def logic(top, device, dl_y, en_y, hq_strip, hg_bar, rail_y):
    """The hold output, the Schmitt trigger, XMDK, XMDD, the holdb inverter and XMIQ."""
    parts = {name: terminals(device(name)) for name in LOGIC}
    strips = {name: value[0] for name, value in parts.items()}
    gate = {name: (value[1] or value[2])[0] for name, value in parts.items()}
    row_p = [device(name) for name in ("xmdk", "xmsp1", "xmsp2", "xmhu", "xmbp", "xmiq", "xmsp3")]
    row_n1 = [device(name) for name in ("xmdd", "xmhe")]
    row_n2 = [device(name) for name in ("xmsn2", "xmsn1", "xmbn", "xmsn3")]

    # WELL, IMPLANTS AND TAPS
    # The pfet row's n-well overlaps the delay's, and its n-tap reaches left to a vdd riser from the
    # header's strap. The p-tap between the nfet rows gets vss on a met4 riser from the rail.
    kit.box(top, "nwell", 22.9, 26.95, 34.95, 29.55)
    implant_over(top, row_p, "psdm")
    implant_over(top, row_n1, "nsdm")
    implant_over(top, row_n2, "nsdm")
    n_tap = tap_row(top, 23.1, 27.2, 34.7, 27.55, "nsdm")
    p_tap = tap_row(top, 24.8, 24.1, 34.85, 24.45, "psdm")

    # SUPPLY TIES
    for name, side in (("xmdk", 1), ("xmsp1", 0), ("xmhu", 1), ("xmbp", 0)):
        drop(top, strips[name][side], n_tap)
    for name, side in (("xmdd", 1), ("xmsn1", 1), ("xmbn", 0)):
        drop(top, strips[name][side], p_tap)

    kit.via1(top, 23.3, n_tap)
    kit.line(top, "met2", [(23.3, VDD_STRAP[1] - 0.2), (23.3, n_tap)], 0.32)
    vdd_x = strips["xmsn3"][1].center().x
    kit.via1(top, vdd_x, strips["xmsn3"][1].center().y)
    kit.line(top, "met2", [(vdd_x, VDD_STRAP[1] - 0.2), (vdd_x, strips["xmsn3"][1].center().y)], 0.32)

    kit.box(top, "met1", 25.5, rail_y - 0.145, VSS_RISER + 0.2, rail_y + 0.145)
    via3_stack(top, VSS_RISER, rail_y)
    via3_stack(top, VSS_RISER, p_tap)
    kit.line(top, "met4", [(VSS_RISER, rail_y), (VSS_RISER, p_tap)], 0.3)
    sp3_vss = strips["xmsp3"][0]
    kit.via1(top, sp3_vss.center().x, sp3_vss.center().y)
    kit.via1(top, sp3_vss.center().x, p_tap)
    kit.line(top, "met2", [(sp3_vss.center().x, sp3_vss.center().y), (sp3_vss.center().x, p_tap)], 0.32)

    # SHARED STRIPS
    # sp between XMSP1 and XMSP2, hold between XMSP2 and XMHU, vdd between XMHU and XMBP, sn between
    # XMSN2 and XMSN1.
    for left, right in (("xmsp1", "xmsp2"), ("xmsp2", "xmhu"), ("xmhu", "xmbp"), ("xmsn2", "xmsn1")):
        a, b = strips[left][1], strips[right][0]
        kit.box(top, "met1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))

    # GATE BARS
    # dl on XMSP1 and XMSP2, dl on XMSN2 and XMSN1 (reaching left to the dl riser), hold on XMBN and
    # XMSN3.
    dl_x = DL_X
    bar(top, [gate["xmsp1"]], gate["xmsp1"].left, gate["xmsp2"].right)
    bar(top, [gate["xmsn2"]], dl_x - 0.165, gate["xmsn1"].right)
    bar(top, [gate["xmbn"]], gate["xmbn"].left, gate["xmsn3"].right)

    # DL
    # A met2 riser at the left edge from the nfet gates up past the line from XCD, with XMDK's and
    # XMDD's drains on it; the line turns down onto the pfet gates.
    sp_gate_x = gate["xmsp1"].left + 0.23
    kit.line(top, "met2", [(dl_x, gate["xmsn2"].center().y), (dl_x, DL_TOP), (sp_gate_x, DL_TOP),
                           (sp_gate_x, gate["xmsp1"].center().y)], 0.32)
    kit.via1(top, sp_gate_x, gate["xmsp1"].center().y)
    kit.via1(top, dl_x, gate["xmsn2"].center().y)
    keeper = strips["xmdk"][0]
    kit.via1(top, keeper.center().x, keeper.center().y)
    kit.line(top, "met2", [(keeper.center().x, keeper.center().y), (dl_x, keeper.center().y)], 0.32)
    reset = strips["xmdd"][0]
    kit.via1(top, reset.center().x, reset.center().y)
    kit.line(top, "met2", [(dl_x, reset.center().y), (reset.center().x, reset.center().y)], 0.32)

    # HOLD
    # The met4 riser from the port's met3 line ends on a met3 track above the nfet rows, from which
    # every hold pin drops on met2; a second track below the rows feeds the gates of XMBN and XMSN3.
    track = 26.9
    kit.via3(top, HOLD_RISER, HOLD_Y)
    kit.via2(top, HOLD_RISER, track)
    kit.via3(top, HOLD_RISER, track)
    kit.line(top, "met4", [(HOLD_RISER, HOLD_Y), (HOLD_RISER, track)], 0.3)
    drops = [
        (gate["xmdk"].right - 0.4, gate["xmdk"].center().y),
        (strips["xmsp2"][1].right + 0.21, strips["xmsp2"][1].center().y),
        (gate["xmbp"].center().x - 0.2, gate["xmbp"].center().y),
        (gate["xmsp3"].center().x, gate["xmsp3"].center().y),
        (strips["xmhe"][0].center().x, strips["xmhe"][0].center().y),
    ]
    for x, y in drops:
        kit.via1(top, x, y)
        if x > HOLD_RISER:
            kit.via2(top, x, track)
            kit.line(top, "met2", [(x, y), (x, track)], 0.32)
        else:
            kit.line(top, "met2", [(x, y), (x, track)], 0.32)
            kit.line(top, "met2", [(x, track), (drops[-1][0], track)], 0.4)
    kit.line(top, "met3", [(HOLD_RISER, track), (max(x for x, _ in drops), track)], 0.4)

    low = 21.0
    feed = 30.0
    kit.via3(top, HOLD_RISER, low)
    kit.via2(top, HOLD_RISER, low)
    kit.via2(top, feed, low)
    kit.line(top, "met3", [(HOLD_RISER, low), (feed, low)], 0.4)
    kit.line(top, "met2", [(feed, low), (feed, gate["xmbn"].center().y)], 0.32)
    kit.via1(top, feed, gate["xmbn"].center().y)

    # SP
    track = 27.75
    start = (strips["xmsp1"][1].right + strips["xmsp2"][0].left) / 2
    end = strips["xmsp3"][1].center().x
    for x, y in ((start, strips["xmsp1"][1].center().y), (end, strips["xmsp3"][1].center().y)):
        kit.via1(top, x, y)
        kit.via2(top, x, track)
        kit.line(top, "met2", [(x, y), (x, track)], 0.32)
    kit.line(top, "met3", [(start, track), (end, track)], 0.4)

    # HOLDB
    # From the drain of XMBP over the top to the gate of XMIQ, and down to the drain of XMBN.
    drain = strips["xmbp"][1]
    x = drain.center().x
    kit.via1(top, x, drain.center().y - 0.1)
    kit.via1(top, gate["xmiq"].center().x, gate["xmiq"].center().y)
    inverter = strips["xmbn"][1].center()
    kit.line(top, "met2", [(gate["xmiq"].center().x, gate["xmiq"].center().y), (gate["xmiq"].center().x, 29.42),
                           (x, 29.42), (x, 23.2), (inverter.x, 23.2), (inverter.x, inverter.y)], 0.32)
    kit.via1(top, strips["xmbn"][1].center().x, strips["xmbn"][1].center().y)

    # SN
    track = 22.62
    start = (strips["xmsn2"][1].right + strips["xmsn1"][0].left) / 2
    end = strips["xmsn3"][0].center().x
    for x in (start, end):
        kit.via1(top, x, track)
        kit.via2(top, x, track)
    kit.line(top, "met3", [(start, track), (end, track)], 0.4)

    # HN
    track = 23.6
    left = strips["xmsn2"][0]
    right = strips["xmhe"][1]
    turn = 33.9
    kit.via1(top, left.center().x, left.center().y + 0.2)
    kit.via1(top, right.center().x, right.center().y)
    kit.line(top, "met2", [(left.center().x, left.center().y + 0.2), (left.center().x, track), (HOLD_RISER, track)], 0.32)
    kit.line(top, "met2", [(right.center().x, right.center().y), (turn, right.center().y), (turn, track)], 0.32)
    kit.via2(top, HOLD_RISER, track)
    kit.via2(top, turn, track)
    kit.line(top, "met3", [(HOLD_RISER, track), (turn, track)], 0.4)

    # HG
    # XMIQ's drain comes down to the header's upper gate bar; XMDD's gate reaches it on a met3 track
    # between the nfet rows.
    drain = strips["xmiq"][1]
    hg_x = drain.center().x
    kit.via1(top, hg_x, drain.bottom + 0.14)
    kit.via1(top, hg_x, hg_bar.center().y)
    kit.line(top, "met2", [(hg_x, drain.bottom + 0.14), (hg_x, hg_bar.center().y)], 0.32)
    track = 24.45
    pad = gate["xmdd"]
    x = pad.right - 0.16
    y = pad.center().y + 0.05
    kit.via1(top, x, y)
    kit.via2(top, 26.2, track)
    kit.via2(top, hg_x, track)
    kit.line(top, "met2", [(x, y), (x, track), (26.2, track)], 0.32)
    kit.line(top, "met3", [(26.2, track), (hg_x, track)], 0.4)

    # EN
    # A met4 riser from the en line at the bottom, onto the gates of XMHE and XMHU.
    via3_stack(top, EN_RISER, en_y, "met2")
    he_x = 28.2
    he_y = gate["xmhe"].center().y
    hu = gate["xmhu"].center()
    via3_stack(top, he_x, he_y)
    via3_stack(top, hu.x, hu.y)
    kit.line(top, "met4", [(EN_RISER, en_y), (EN_RISER, hu.y), (hu.x, hu.y)], 0.3)
    kit.line(top, "met4", [(EN_RISER, he_y), (he_x, he_y)], 0.3)

    # HQ
    # From the drain of XMIP on a met4 riser to the source of XMIQ.
    x, y = hq_strip.center().x, hq_strip.top - 0.16
    kit.via1(top, x, y)
    kit.line(top, "met2", [(x, y), (x, 3.9), (HQ_RISER, 3.9)], 0.32)
    via3_stack(top, HQ_RISER, 3.9, "met2")
    source = strips["xmiq"][0]
    iq = (source.center().x, 28.6)
    via3_stack(top, *iq)
    kit.line(top, "met4", [(HQ_RISER, 3.9), (HQ_RISER, iq[1]), iq], 0.3)


if __name__ == "__main__":
    main()
