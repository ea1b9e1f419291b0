import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_boost_p"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

# DEVICES
# One generated finger per device type. Magic draws each with its lower left diffusion corner
# near the origin, source and drain on met1 columns at both ends and the gate contact on top.
DEVICES = {
    "boost_p_pair": ("sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 4, "nf": 1, "guard": 0, "botc": 0}),
    "boost_p_tail": ("sky130_fd_pr__nfet_01v8", {"w": 4, "l": 1, "nf": 4, "guard": 0, "botc": 0}),
    "boost_p_load": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 1, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
    "boost_p_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 12, "l": 12}),
}

# Source and drain column centres inside a finger
PAIR_LEFT, PAIR_RIGHT, PAIR_GATE = 0.145, 4.435, 2.29
LOAD_LEFT, LOAD_RIGHT = 0.325, 2.615
TAIL_COLUMNS = [0.145 + 1.29 * k for k in range(5)]

# FLOORPLAN
WIDTH, HEIGHT = 58.8, 14.3
RING = 0.5                                  # tap strip width

ROW_Y = 4.3                                 # nfet row origin
TAIL_X = 1.2
PAIR_X, PAIR_PITCH = 7.6, 5.4
LOAD_X, LOAD_PITCH = 16.82, 3.4             # centred over the pair
LOAD_Y = 9.6                                # flipped, so the gates face the pair
CAP_X, CAP_Y = 44.0, 1.0

# met2 tracks
OUT_LOW, DREF_LOW, TAIL_TRACK = 1.6, 2.5, 3.4
REF_TRACK, SENSE_TRACK = 6.2, 7.1
OUT_HIGH = 10.05
DREF_COLUMN, OUT_COLUMN = 40.0, 41.0        # met1 risers between the bottom tracks and the rows
NTAP_BOTTOM = 10.9


def via1(cell, x, y):
    kit.box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def riser(cell, x, bottom, top):
    """A met1 wire 0.3 um wide running up from bottom to top."""
    kit.box(cell, "met1", x - 0.15, bottom, x + 0.15, top)


def track(cell, y, left, right):
    kit.box(cell, "met2", left, y - 0.2, right, y + 0.2)


def drop(cell, x, y, top):
    """A met1 riser from a device terminal at height top down onto the met2 track at y."""
    riser(cell, x, y - 0.2, top)
    via1(cell, x, y)


def climb(cell, x, y, bottom):
    """A met1 riser from a device terminal at height bottom up onto the met2 track at y."""
    riser(cell, x, bottom, y + 0.2)
    via1(cell, x, y)


def tap_strip(cell, left, bottom, right, top, implant):
    """A tap strip with contacts up to met1, under its own select implant."""
    kit.box(cell, "tap", left, bottom, right, top)
    kit.box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    kit.box(cell, "li", left, bottom, right, top)
    kit.box(cell, "met1", left, bottom, right, top)
    horizontal = right - left > top - bottom
    length = (right - left) if horizontal else (top - bottom)
    count = int((length - 0.33) // 0.5) + 1
    start = (length - 0.5 * (count - 1)) / 2
    for index in range(count):
        along = start + 0.5 * index
        x, y = (left + along, (bottom + top) / 2) if horizontal else ((left + right) / 2, bottom + along)
        kit.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        kit.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)

    # TAIL MT
    # Four fingers of W = 4 um. Sources drop onto the substrate ring, drains onto the tail track.
    kit.place(top, "boost_p_tail", TAIL_X, ROW_Y)
    for index, column in enumerate(TAIL_COLUMNS):
        x = TAIL_X + column
        if index % 2:
            drop(top, x, TAIL_TRACK, ROW_Y + 0.5)
        else:
            riser(top, x, 0, ROW_Y + 0.5)
    kit.box(top, "met1", TAIL_X + 0.31, ROW_Y + 4.29, TAIL_X + 5.14, ROW_Y + 4.52)
    kit.label(top, "met1_label", "bias", TAIL_X + 2.72, ROW_Y + 4.405)

    # INPUT PAIR
    # D A B B A D, every finger W = 0.5 um. Drains sit on the outer side of each half, so the two
    # halves mirror each other about the row centre.
    pair = [
        None,                       # dummy
        (DREF_LOW, REF_TRACK),      # MA
        (OUT_LOW, SENSE_TRACK),     # MB
        (OUT_LOW, SENSE_TRACK),     # MB
        (DREF_LOW, REF_TRACK),      # MA
        None,                       # dummy
    ]
    for index, tracks in enumerate(pair):
        x = PAIR_X + PAIR_PITCH * index
        kit.place(top, "boost_p_pair", x, ROW_Y)
        left, right, gate = x + PAIR_LEFT, x + PAIR_RIGHT, x + PAIR_GATE
        if tracks is None:
            # Gate, source and drain all on vss, so LVS drops the finger.
            riser(top, left, 0, ROW_Y + 0.5)
            riser(top, right, 0, ROW_Y + 0.5)
            if index == 0:
                kit.box(top, "met1", x + 0.03, ROW_Y + 0.13, x + 0.45, ROW_Y + 1.02)
            else:
                kit.box(top, "met1", x + 4.13, ROW_Y + 0.13, x + 4.55, ROW_Y + 1.02)
            continue
        drain_track, gate_track = tracks
        drain, source = (left, right) if index < 3 else (right, left)
        drop(top, drain, drain_track, ROW_Y + 0.5)
        drop(top, source, TAIL_TRACK, ROW_Y + 0.5)
        climb(top, gate, gate_track, ROW_Y + 0.9)

    # nsdm over the whole nfet row
    kit.box(top, "nsdm", TAIL_X - 0.125, ROW_Y + 0.005, PAIR_X + PAIR_PITCH * 5 + 4.705, ROW_Y + 0.755)
    kit.box(top, "nsdm", TAIL_X - 0.125, ROW_Y + 0.005, TAIL_X + 5.575, ROW_Y + 4.255)

    # BOTTOM TRACKS
    track(top, TAIL_TRACK, TAIL_X + TAIL_COLUMNS[1] - 0.2, PAIR_X + PAIR_PITCH * 4 + PAIR_LEFT + 0.2)
    track(top, DREF_LOW, PAIR_X + PAIR_PITCH + PAIR_LEFT - 0.2, DREF_COLUMN + 0.2)
    track(top, OUT_LOW, PAIR_X + PAIR_PITCH * 2 + PAIR_LEFT - 0.2, OUT_COLUMN + 0.2)
    # Inner nets are labelled too, so that probes of them survive a layout fault.
    kit.label(top, "met2_label", "tail", PAIR_X + PAIR_PITCH * 2.5 + 2.29, TAIL_TRACK)

    # GATE TRACKS
    track(top, REF_TRACK, PAIR_X + PAIR_PITCH + PAIR_GATE - 0.2, PAIR_X + PAIR_PITCH * 4 + PAIR_GATE + 0.2)
    track(top, SENSE_TRACK, PAIR_X + PAIR_PITCH * 2 + PAIR_GATE - 0.2, PAIR_X + PAIR_PITCH * 3 + PAIR_GATE + 0.2)
    kit.label(top, "met2_label", "ref", PAIR_X + PAIR_PITCH + PAIR_GATE, REF_TRACK)
    kit.label(top, "met2_label", "sense", PAIR_X + PAIR_PITCH * 2 + PAIR_GATE, SENSE_TRACK)

    # MIRROR LOAD
    # C D D C, every finger W = 1 um, mirrored about the same centre as the pair. The cells are
    # flipped, so the shared gate bar runs along the bottom of the row and the drains rise upwards.
    load = ["c", "d", "d", "c"]
    for index, role in enumerate(load):
        x = LOAD_X + LOAD_PITCH * index
        kit.place(top, "boost_p_load", x, LOAD_Y, 0, True)
        drain, source = (x + LOAD_RIGHT, x + LOAD_LEFT) if index < 2 else (x + LOAD_LEFT, x + LOAD_RIGHT)
        riser(top, source, LOAD_Y - 0.5, NTAP_BOTTOM + 0.3)
        if role == "c":
            # diode connection
            kit.box(top, "met1", drain - 0.115, LOAD_Y - 1.6, drain + 0.115, LOAD_Y - 1.25)
        else:
            climb(top, drain, OUT_HIGH, LOAD_Y - 0.5)
    kit.box(top, "met1", LOAD_X + 0.49, LOAD_Y - 1.845, DREF_COLUMN + 0.15, LOAD_Y - 1.515)
    kit.label(top, "met1_label", "dref", LOAD_X + LOAD_PITCH * 2, LOAD_Y - 1.68)

    # psdm and lvtn over the whole pfet row
    load_right = LOAD_X + LOAD_PITCH * 3
    kit.box(top, "psdm", LOAD_X + 0.055, LOAD_Y - 1.435, load_right + 2.885, LOAD_Y - 0.185)
    kit.box(top, "lvtn", LOAD_X + 0.29, LOAD_Y - 1.49, load_right + 2.65, LOAD_Y - 0.13)

    # N-WELL AND ITS TAP
    kit.box(top, "nwell", LOAD_X - 0.8, LOAD_Y - 2.0, load_right + 3.74, NTAP_BOTTOM + 0.9)
    tap_strip(top, LOAD_X - 0.2, NTAP_BOTTOM, load_right + 3.14, NTAP_BOTTOM + 0.5, "nsdm")
    kit.label(top, "met1_label", "vdd", LOAD_X + 6.57, NTAP_BOTTOM + 0.25)

    # RISERS
    drop(top, DREF_COLUMN, DREF_LOW, LOAD_Y - 1.7)
    riser(top, OUT_COLUMN, OUT_LOW - 0.2, OUT_HIGH + 0.2)
    via1(top, OUT_COLUMN, OUT_LOW)
    via1(top, OUT_COLUMN, OUT_HIGH)

    # OUTPUT AND THE MIM TOP PLATE
    # The met4 link leaves the plate at the left. Its via3 lands on a met3 island 1.4 um from the
    # bottom plate, because the kit keeps other met3 1.2 um from the plate (Magic 1.34 um from capm).
    track(top, OUT_HIGH, LOAD_X + LOAD_PITCH + LOAD_RIGHT - 0.2, CAP_X - 1.9)
    kit.label(top, "met2_label", "out", OUT_COLUMN + 0.5, OUT_HIGH)
    kit.place(top, "boost_p_cap", CAP_X, CAP_Y)
    kit.box(top, "met3", CAP_X - 2.4, OUT_HIGH - 0.35, CAP_X - 1.4, OUT_HIGH + 0.35)
    kit.via2(top, CAP_X - 2.15, OUT_HIGH)
    kit.via3(top, CAP_X - 1.65, OUT_HIGH)
    kit.box(top, "met4", CAP_X - 1.9, OUT_HIGH - 0.3, CAP_X + 0.7, OUT_HIGH + 0.3)

    # MIM bottom plate down to the ring
    kit.box(top, "met3", CAP_X + 4.0, 0.0, CAP_X + 9.0, CAP_Y + 0.5)
    kit.box(top, "met2", CAP_X + 4.0, 0.05, CAP_X + 9.0, 0.45)
    for step in range(5):
        kit.via2(top, CAP_X + 4.3 + step * 1.0, 0.25)
        via1(top, CAP_X + 4.8 + step * 1.0, 0.25)

    # SUBSTRATE RING
    tap_strip(top, 0, 0, WIDTH, RING, "psdm")
    tap_strip(top, 0, HEIGHT - RING, WIDTH, HEIGHT, "psdm")
    tap_strip(top, 0, RING, RING, HEIGHT - RING, "psdm")
    tap_strip(top, WIDTH - RING, RING, WIDTH, HEIGHT - RING, "psdm")
    kit.label(top, "met1_label", "vss", WIDTH / 2, RING / 2)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
