import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia_feedback"
WORKDIR = Path("build/layout") / CELL
GDS = Path("build/gds") / f"{CELL}.gds"

# DEVICES
# The snake lengths are set so that Magic extracts 1004.1 and 111.5 um, the schematic's values.
DEVICES = {
    "rf": ("sky130_fd_pr__res_high_po_0p35", {"l": 52.94, "nx": 19, "snake": 1, "guard": 1}),
    "rf2": ("sky130_fd_pr__res_high_po_0p35", {"l": 38.47, "nx": 3, "snake": 1, "guard": 1}),
    "cf": ("sky130_fd_pr__cap_mim_m3_1", {"w": 26.18, "l": 26.18, "nx": 3, "ny": 2}),
    "mg": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 12.5, "l": 0.15, "nf": 2, "guard": 1}),
    "dc1": ("sky130_fd_pr__pfet_01v8", {"w": 4, "l": 0.15, "nf": 1, "guard": 1}),
    "dc2": ("sky130_fd_pr__pfet_01v8", {"w": 4, "l": 0.15, "nf": 1, "guard": 1}),
}

# PLACEMENT
# Device origins in um, each at the origin Magic drew it around.
PLACEMENT = {
    "cf": (61.68, 32.38),
    "rf": (93.0, 5.0),
    "rf2": (112.0, 19.45),
    "mg": (112.0, 3.5),
    "dc1": (118.0, 54.5),
    "dc2": (118.0, 5.0),
}

# STRAPS
# in joins the top plates above the array, out the bottom plates below it, both on met4.
IN_STRAP = (61.0, 62.4)
OUT_STRAP = (1.2, 2.6)
RIGHT = 120.5


def placed(layout, device, name):
    x, y = PLACEMENT[device]
    return sorted((box.moved(x, y) for box in kit.shapes(layout, device, name)),
                  key=lambda box: (box.left, box.bottom))


def contact(cell, x, bottom, top):
    """A column of mcon on an li terminal, covered on met1."""
    kit.cuts(cell, "mcon", 0.17, 0.19, bottom, top, x, horizontal=False)
    kit.box(cell, "met1", x - 0.16, bottom, x + 0.16, top)


def resistor_terminals(layout, device):
    """The two li heads of a snake, lower first."""
    heads = [box for box in placed(layout, device, "li") if box.width() < 1 and box.height() < 3]
    return sorted(heads, key=lambda box: box.bottom)


def ring_contacts(cell, ring, edge):
    """mcon and met1 along one side of a generated guard ring, given by the ring's tap boxes."""
    across = [box for box in ring if (box.width() > box.height()) == (edge in ("bottom", "top"))]
    side = {"bottom": lambda: min(across, key=lambda box: box.bottom),
            "top": lambda: max(across, key=lambda box: box.top),
            "left": lambda: min(across, key=lambda box: box.left),
            "right": lambda: max(across, key=lambda box: box.right)}[edge]()
    horizontal = side.width() > side.height()
    centre = side.center().y if horizontal else side.center().x
    start, stop = (side.left, side.right) if horizontal else (side.bottom, side.top)
    kit.cuts(cell, "mcon", 0.17, 0.19, start + 0.3, stop - 0.3, centre, horizontal)
    if horizontal:
        kit.box(cell, "met1", start + 0.25, centre - 0.145, stop - 0.25, centre + 0.145)
    else:
        kit.box(cell, "met1", centre - 0.145, start + 0.25, centre + 0.145, stop - 0.25)
    return side


def main():
    layout = kit.generate(DEVICES, WORKDIR)
    top = layout.create_cell(CELL)
    for device, (x, y) in PLACEMENT.items():
        kit.place(top, device, x, y)

    # CAPACITOR STRAPS
    plates = placed(layout, "cf", "met4")
    top_plates = [plate for plate in plates if plate.width() > 2 and plate.bottom > 30]
    bottom_plates = [plate for plate in plates if plate.width() < 1 and plate.height() > 30]
    for plate in top_plates:
        kit.box(top, "met4", plate.left, plate.top, plate.right, IN_STRAP[0])
    for plate in bottom_plates:
        kit.box(top, "met4", plate.left, OUT_STRAP[1], plate.right, plate.bottom)
    kit.box(top, "met4", top_plates[0].left, IN_STRAP[0], RIGHT, IN_STRAP[1])
    kit.box(top, "met4", bottom_plates[0].left, OUT_STRAP[0], RIGHT, OUT_STRAP[1])
    in_y = sum(IN_STRAP) / 2
    out_y = sum(OUT_STRAP) / 2

    # FEEDBACK RESISTOR
    # Rf runs from out at its lower head to in at its upper head.
    out_head, in_head = resistor_terminals(layout, "rf")
    x = in_head.center().x
    contact(top, x, in_head.bottom, in_head.top)
    kit.box(top, "met1", x - 0.16, in_head.top, x + 0.16, in_y + 0.16)
    kit.stack(top, x, in_y)
    x = out_head.center().x
    contact(top, x, out_head.bottom, out_head.top)
    kit.box(top, "met1", x - 0.16, out_y - 0.16, x + 0.16, out_head.bottom)
    kit.stack(top, x, out_y)

    # 100 KOHM RANGE
    # Rf2 from in at its upper head to rs at its lower head, then the switch's middle strip.
    rs_head, in_head = resistor_terminals(layout, "rf2")
    x = in_head.center().x
    contact(top, x, in_head.bottom, in_head.top)
    kit.box(top, "met1", x - 0.16, in_head.top, x + 0.16, in_y + 0.16)
    kit.stack(top, x, in_y)
    contact(top, rs_head.center().x, rs_head.bottom, rs_head.top)

    metal = placed(layout, "mg", "met1")
    strips = sorted((box for box in metal if box.height() > 5), key=lambda box: box.left)
    pads = sorted((box for box in metal if box.height() < 1), key=lambda box: box.bottom)
    drain = strips[1].center().x
    rs_y = rs_head.center().y
    kit.via1(top, drain, strips[1].center().y)
    kit.via1(top, rs_head.center().x, rs_y)
    kit.box(top, "met2", drain - 0.16, strips[1].center().y, drain + 0.16, rs_y + 0.16)
    kit.box(top, "met2", rs_head.center().x - 0.16, rs_y - 0.16, drain + 0.16, rs_y + 0.16)

    # Sources on out, joined on met2 low in the device and dropped to the out strap on met3.
    source_y = strips[0].bottom + 1.5
    for strip in (strips[0], strips[2]):
        kit.via1(top, strip.center().x, source_y)
    kit.box(top, "met2", strips[0].center().x - 0.16, source_y - 0.16,
            strips[2].center().x + 0.16, source_y + 0.16)
    x = strips[0].center().x
    kit.via2(top, x, source_y)
    kit.box(top, "met3", x - 0.25, out_y - 0.25, x + 0.25, source_y)
    kit.via3(top, x, out_y)

    # The two fingers have their gate contacts at opposite ends, joined by a met1 loop on the right.
    upper, lower = pads[1], pads[0]
    loop = strips[2].right + 0.2
    kit.box(top, "met1", upper.left, upper.bottom, loop + 0.29, upper.top)
    kit.box(top, "met1", loop, lower.bottom, loop + 0.29, upper.top)
    kit.box(top, "met1", lower.left, lower.bottom, loop + 0.29, lower.top)
    kit.box(top, "met1", lower.left, 0.0, lower.right, lower.bottom)
    gate_x = lower.center().x

    # SUBSTRATE TIES
    # The three p+ guard rings are vss, joined on li between the switch and Rf2 and on met1 to Rf.
    rf_ring = placed(layout, "rf", "tap")
    rf2_ring = placed(layout, "rf2", "tap")
    mg_ring = placed(layout, "mg", "tap")
    mg_top = max(mg_ring, key=lambda box: box.top)
    rf2_bottom = min(rf2_ring, key=lambda box: box.bottom)
    kit.box(top, "li", mg_top.left, mg_top.bottom, mg_top.left + 0.17, rf2_bottom.top)
    rf_side = ring_contacts(top, rf_ring, "right")
    mg_side = ring_contacts(top, mg_ring, "left")
    vss_y = 12.0
    kit.box(top, "met1", rf_side.left + 0.04, vss_y - 0.2, mg_side.right - 0.04, vss_y + 0.2)

    # INPUT CLAMP
    # XDC1 from in to cm sits under the in strap; XDC2 from cm to out sits on the out strap.
    for device in ("dc1", "dc2"):
        metal = placed(layout, device, "met1")
        kit.box(top, "met1", min(box.left for box in metal), min(box.bottom for box in metal),
                max(box.right for box in metal), max(box.top for box in metal))
    anode1 = placed(layout, "dc1", "diff")[0].center()
    anode2 = placed(layout, "dc2", "diff")[0].center()

    kit.stack(top, anode1.x, anode1.y)
    kit.box(top, "met4", anode1.x - 0.25, anode1.y, anode1.x + 0.25, IN_STRAP[0])

    well1 = ring_contacts(top, placed(layout, "dc1", "tap"), "bottom")
    kit.via1(top, anode1.x, well1.center().y)
    kit.via1(top, anode2.x, anode2.y)
    kit.box(top, "met2", anode2.x - 0.16, anode2.y, anode2.x + 0.16, well1.center().y)

    well2 = ring_contacts(top, placed(layout, "dc2", "tap"), "bottom")
    kit.box(top, "met1", anode2.x - 0.16, out_y - 0.16, anode2.x + 0.16, well2.center().y)
    kit.stack(top, anode2.x, out_y)

    # PORTS
    kit.label(top, "met4_label", "in", 50.0, in_y)
    kit.label(top, "met4_label", "out", 50.0, out_y)
    kit.label(top, "met1_label", "g", gate_x, 0.2)
    kit.label(top, "met1_label", "vss", (rf_side.right + mg_side.left) / 2, vss_y)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
