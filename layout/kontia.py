import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit

CELL = "kontia"
GDS = Path("build/gds") / f"{CELL}.gds"
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Leaf:
    """A drawn leaf copied into the parent; x, y is where its own origin lands.

    A mirrored leaf is flipped left to right about its origin, so its x grows to the left.
    """

    def __init__(self, top, name, x, y, mirror=False, turn=0):
        source = db.Layout()
        source.read(str(Path("build/gds") / f"{name}.gds"))
        cell = top.layout().create_cell(name)
        cell.copy_tree(source.cell(name))
        rotation = 180 if mirror else turn
        self.trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.top = top

    def at(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return snap(point.x), snap(point.y)

    def box(self, name, left, bottom, right, top):
        shape = self.trans * db.DBox(left, bottom, right, top)
        kit.box(self.top, name, snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))


def up(cell, x, y, lower, upper):
    """Vias from one metal to a higher one at a point, with their pads."""
    steps = {"met1": kit.via1, "met2": kit.via2, "met3": kit.via3}
    names = ["met1", "met2", "met3", "met4"]
    for name in names[names.index(lower):names.index(upper)]:
        steps[name](cell, x, y)


def array(cell, via, x, y, columns, rows, pitch=0.6):
    """A block of vias with their pads, centred on a point."""
    for column in range(columns):
        for row in range(rows):
            via(cell, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch)


def gate_via(cell, x, bottom):
    """A via1 on a 0.23 um gate strap, its met1 pad grown upwards only, clear of the strips below."""
    centre = bottom + 0.145
    kit.box(cell, "met1", x - 0.2, bottom, x + 0.2, centre + 0.16)
    kit.square(cell, "via1", x, centre, 0.15)
    kit.square(cell, "met2", x, centre, 0.32)
    return x, centre


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # FLOORPLAN
    # The sink is mirrored so its logic column, with in and the code lines, faces the rest. The core
    # is mirrored so its port column faces the boosters, and the bias cell so that its in riser is
    # the leftmost and every other net leaves it towards the boosters.
    sink = Leaf(top, "kontia_sink", 191.3, 0.5, mirror=True)
    enable = Leaf(top, "kontia_enable", 193.5, 64.4, turn=270)
    feedback = Leaf(top, "kontia_feedback", 222.5, 6.0)
    core = Leaf(top, "kontia_core", 323.1, 73.0, mirror=True)
    bias = Leaf(top, "kontia_bias", 442.6, 188.6, mirror=True)
    boost_n = Leaf(top, "kontia_boost_n", 340.0, 73.0)
    boost_p = Leaf(top, "kontia_boost_p", 327.0, 120.95)
    follower = Leaf(top, "kontia_follower", 347.0, 0.0)

    # INPUT NET
    # The sink's in riser runs down its empty lower corner to a met4 link that lands on the end of
    # the feedback's in strap. A met4 spine rises from that strap through the core's port column,
    # past the core's in gate, to the bias cell's in riser.
    link_y = feedback.at(0, 61.7)[1]
    link_x = sink.at(17.9, 0)[0]
    sink.box("met3", 17.65, link_y - 0.75, 18.15, 88.5)
    kit.via3(top, link_x, link_y)
    kit.line(top, "met4", [(link_x, link_y), (feedback.at(4.0, 0)[0], link_y)], 0.6)
    pd_x, pd_y = enable.at(0.6, 1.785)
    up(top, pd_x, pd_y, "met2", "met4")
    kit.line(top, "met4", [(pd_x, pd_y), (pd_x, link_y)], 0.5)

    spine_x = core.at(11.5, 0)[0]
    gate = core.at(11.5, 40.3)
    up(top, *gate, "met1", "met4")
    jog = bias.at(129.0, 20.15)
    kit.via3(top, *jog)
    kit.line(top, "met4", [(spine_x, link_y), (spine_x, jog[1]), jog], 0.6)

    # SHIELDS
    # vss metal between in and the sink's drain tracks, and between the spine and the bias cell's
    # risers, whose start-up node st swings at power-up.
    sink.box("met3", 20.6, 0.2, 21.4, 87.8)
    up(top, *sink.at(21.0, 0.205), "met1", "met3")
    wall_x = spine_x + 1.5
    core_ring = core.at(10.0, 106.9)
    bias_ring = bias.at(129.5, 0.205)
    up(top, wall_x, core_ring[1], "met1", "met4")
    up(top, wall_x, bias_ring[1], "met1", "met4")
    kit.box(top, "met4", wall_x - 0.2, core_ring[1] - 0.25, wall_x + 0.2, jog[1] - 0.85)

    # x crosses under the spine in the gap above the feedback cell, under a grounded met3 plate.
    x_riser = core.at(14.3, 3.2)
    follower_x = gate_via(top, *follower.at(6.73, 18.945))
    x_y = 70.5
    kit.box(top, "met3", x_riser[0] - 0.3, x_y - 0.25, x_riser[0] + 0.3, x_riser[1])
    kit.via2(top, x_riser[0], x_y)
    kit.line(top, "met2", [(x_riser[0], x_y), (follower_x[0], x_y), follower_x], 0.4)
    ring_y = core.at(0, 0.3)[1]
    kit.box(top, "met3", spine_x - 1.6, x_y - 0.9, spine_x + 1.6, x_y + 0.9)
    kit.box(top, "met3", spine_x + 0.7, x_y, spine_x + 1.6, ring_y + 0.25)
    up(top, spine_x + 1.15, ring_y, "met1", "met3")

    # CORE TO BOOSTERS
    gcn = core.at(6.0, 2.065)
    sn = core.at(6.0, 11.25)
    sp = core.at(6.0, 55.05)
    gcp = core.at(6.0, 77.93)
    up(top, *gcn, "met1", "met3")
    kit.via2(top, *sn)
    kit.via2(top, *sp)
    up(top, *gcp, "met1", "met3")

    boost_n_out = boost_n.at(17.4, 5.1)
    boost_n_sense = boost_n.at(16.6, 10.6)
    kit.via2(top, *boost_n_out)
    kit.via2(top, *boost_n_sense)
    kit.line(top, "met3", [gcn, (boost_n_out[0], gcn[1]), boost_n_out], 0.5)
    kit.line(top, "met3", [sn, (sn[0], boost_n_sense[1]), boost_n_sense], 0.5)

    boost_p_sense = boost_p.at(21.0, 7.1)
    boost_p_out = boost_p.at(39.5, 10.05)
    kit.via2(top, *boost_p_sense)
    up(top, *boost_p_out, "met2", "met4")
    kit.line(top, "met3", [sp, boost_p_sense], 0.5)
    kit.line(top, "met3", [gcp, (boost_p_out[0], gcp[1])], 0.5)
    kit.via3(top, boost_p_out[0], gcp[1])
    kit.line(top, "met4", [(boost_p_out[0], gcp[1]), boost_p_out], 0.4)

    # BIAS LINES
    # Each is taken from its own track in the bias cell straight above the booster port it feeds,
    # and falls on met4 across the horizontal met3 wires.
    def bias_line(track_y, target, start="met2"):
        tap = bias.at(442.6 - target[0], track_y)
        up(top, target[0], tap[1], "met2", "met4")
        up(top, *target, start, "met4")
        kit.line(top, "met4", [tap, target], 0.4)

    bias_line(6.9, boost_n.at(6.5, 11.92), "met1")             # pbias
    bias_line(2.7, boost_n.at(21.4, 11.2))                      # vrefn
    bias_line(7.5, boost_p.at(3.0, 8.705), "met1")              # nbias

    # nbias for the follower from a second tap on the same track
    follower_bias = gate_via(top, *follower.at(27.0, 21.645))
    tap = bias.at(22.6, 7.5)
    up(top, *tap, "met2", "met4")
    up(top, *follower_bias, "met2", "met4")
    kit.line(top, "met4", [tap, (tap[0], follower_bias[1]), follower_bias], 0.4)

    # vrefp has no track over the boosters: its riser runs down into the gap under the bias cell.
    vrefp = bias.at(122.0, 3.3)
    vrefp_y = 183.75
    boost_p_ref = boost_p.at(30.5, 6.2)
    kit.box(top, "met3", vrefp[0] - 0.25, vrefp_y - 0.25, vrefp[0] + 0.25, vrefp[1])
    kit.line(top, "met3", [(vrefp[0], vrefp_y), (boost_p_ref[0], vrefp_y)], 0.5)
    kit.via3(top, boost_p_ref[0], vrefp_y)
    up(top, *boost_p_ref, "met2", "met4")
    kit.line(top, "met4", [(boost_p_ref[0], vrefp_y), boost_p_ref], 0.4)

    # isink climbs over the bias cell and runs along the top to the sink's reference line.
    isink = bias.at(32.6, 34.2)
    iref = sink.at(30.0, 224.6)
    isink_y = 247.5
    kit.via2(top, *isink)
    kit.via2(top, *iref)
    kit.line(top, "met3", [isink, (isink[0], isink_y), (iref[0], isink_y), iref], 0.6)

    # OUTPUT
    follower_out = follower.at(3.6, 8.0)
    strap_right = feedback.at(120.5, 1.9)
    out_x = strap_right[0] + 1.0
    kit.line(top, "met2", [(out_x, follower_out[1]), follower_out], 0.4)
    up(top, out_x, follower_out[1], "met2", "met4")
    kit.box(top, "met4", strap_right[0] - 0.2, follower_out[1] - 0.5, out_x + 0.25, follower_out[1] + 0.5)
    kit.box(top, "met4", out_x - 0.5, 0.0, out_x + 0.5, follower_out[1])

    # g leaves the feedback cell at its lower edge.
    g_x = feedback.at(113.4, 0)[0]
    kit.box(top, "met1", g_x - 0.6, 0.0, g_x + 0.6, feedback.at(0, 0.2)[1])

    # CODE LINES
    # Each leaves the sink's edge on met2 and climbs the gap beside the core to top_edge, a fixed y
    # that the drawn cell's top edge lies above; the lower bits turn farther out, so no two cross.
    edge = sink.at(0, 0)[0]
    top_edge = 251.0
    for bit in range(5):
        start = sink.at(0.5, 93.3 + 11.0 * bit)
        x = edge + 5.6 - 1.0 * bit
        kit.line(top, "met2", [start, (x, start[1]), (x, top_edge - 0.2)], 0.4)
        kit.label(top, "met2_label", f"d{bit}", x, top_edge - 0.5)

    # ENABLE
    # en runs down between the sink and the enable cell; the cell's vss joins the sink's ring.
    en_x = edge + 1.1
    en_y = enable.at(15.0, 0.3)[1]
    kit.line(top, "met2", [(enable.at(0, 0.5)[0], en_y), (en_x, en_y), (en_x, 0.2)], 0.4)
    vss_y = enable.at(8.0, 0.3)[1]
    kit.line(top, "met2", [(enable.at(0, 0.5)[0], vss_y), (en_x - 0.1, vss_y)], 0.4)
    kit.via1(top, en_x - 0.1, vss_y)
    kit.box(top, "met1", sink.at(0.35, 0)[0], vss_y - 0.16, en_x + 0.06, vss_y + 0.16)
    vdd_x = enable.at(0, 15.5)[0]
    kit.box(top, "met2", vdd_x - 1.5, 0.0, vdd_x + 1.5, enable.at(34.8, 0)[1])

    # hold leaves the enable cell between en and vss and climbs the gap beside the sink to its pin.
    hold_start = enable.at(13.0, 0.3)
    hold_end = sink.at(0.6, 82.0)
    hold_x = edge + 0.4
    kit.line(top, "met2", [hold_start, (hold_x, hold_start[1]), (hold_x, hold_end[1]), hold_end], 0.3)

    # VDDA
    # The header's output runs along the bottom, up the right edge and back along the top; each
    # cell taps it on its own branch. The trunk and the core's branch are 2 to 3 um wide, which
    # keeps the drop from the header to the core to about 1.5 mV by estimate at some 140 uA (ff_hot).
    rail_x = 444.5
    vdda_bottom = 2.5
    vdda_top = 250.0
    vdda_out = enable.at(34.2, 10.5)
    array(top, kit.via2, *vdda_out, 4, 2)
    kit.line(top, "met3", [vdda_out, (vdda_out[0], vdda_bottom), (rail_x, vdda_bottom)], 3.0)
    array(top, kit.via3, rail_x, vdda_bottom, 4, 4)
    kit.line(top, "met4", [(rail_x, vdda_bottom), (rail_x, vdda_top)], 3.0)
    sink_vdd = sink.at(2.3, 150.0)
    kit.box(top, "met3", sink_vdd[0] - 0.25, sink_vdd[1] - 0.5, sink_vdd[0] + 0.25, 246.25)
    kit.via3(top, sink_vdd[0], 246.0)
    kit.line(top, "met4", [(sink_vdd[0], 246.0), (sink_vdd[0], vdda_top), (rail_x, vdda_top)], 1.0)
    bias_vdd = bias.at(52.6, 33.6)
    kit.via2(top, *bias_vdd)
    kit.box(top, "met3", bias_vdd[0] - 0.25, bias_vdd[1], bias_vdd[0] + 0.25, 246.25)
    kit.via3(top, bias_vdd[0], 246.0)
    kit.line(top, "met4", [(bias_vdd[0], 246.0), (bias_vdd[0], vdda_top)], 0.5)

    # The core's branch lands on the strap of its pfet sources, and climbs to met4 to pass over the
    # vss rail; the boosters share a narrow branch above it.
    hop_x = rail_x - 7.5
    core_vdd = core.at(2.5, 41.95)
    for step in range(3):
        kit.via2(top, *core.at(2.5 + 0.8 * step, 41.95))
    kit.line(top, "met3", [core_vdd, (hop_x, core_vdd[1])], 2.0)
    array(top, kit.via3, hop_x, core_vdd[1], 2, 3)
    kit.line(top, "met4", [(hop_x, core_vdd[1]), (rail_x, core_vdd[1])], 2.0)

    core_vdd = core.at(2.5, 67.0)
    up(top, *core_vdd, "met1", "met3")
    kit.line(top, "met3", [core_vdd, (hop_x, core_vdd[1])], 0.5)
    kit.via3(top, hop_x, core_vdd[1])
    kit.line(top, "met4", [(hop_x, core_vdd[1]), (rail_x, core_vdd[1])], 0.5)
    boost_p_vdd = boost_p.at(18.0, 11.15)
    up(top, *boost_p_vdd, "met1", "met3")
    kit.line(top, "met3", [boost_p_vdd, (boost_p_vdd[0], core_vdd[1])], 0.5)
    boost_n_vdd = boost_n.at(4.0, 6.9)
    up(top, *boost_n_vdd, "met2", "met4")
    kit.via3(top, boost_n_vdd[0], core_vdd[1])
    kit.line(top, "met4", [boost_n_vdd, (boost_n_vdd[0], core_vdd[1])], 0.4)
    follower_vdd = follower.at(2.0, 12.0)
    kit.via2(top, *follower_vdd)
    kit.line(top, "met3", [follower_vdd, (follower_vdd[0], vdda_bottom)], 0.5)

    # VSS
    # The rings of the sink, core, bias cell and boosters are bridged on met1. A met3 rail on the
    # right takes the core's source strap, the boosters, the follower and the feedback cell's guard
    # rings, and drops to the vss pin on met2 under the vdda trunk.
    for y in (110.0, 160.0, 210.0):
        kit.box(top, "met1", sink.at(0.35, 0)[0], y - 0.5, core.at(124.1, 0)[0], y + 0.5)
    for x in (270.0, 295.0):
        kit.box(top, "met1", x - 0.5, core.at(0, 106.7)[1], x + 0.5, bias.at(0, 0.3)[1])
    kit.box(top, "met1", core.at(0.1, 0)[0], 76.5, boost_n.at(0.3, 0)[0], 77.5)
    kit.box(top, "met1", core.at(0.1, 0)[0], 123.5, boost_p.at(0.3, 0)[0], 124.5)

    vss_x = 441.0
    vss_bottom = 6.0
    kit.line(top, "met3", [(vss_x, vss_bottom), (vss_x, bias.at(0, 0.205)[1])], 2.0)
    up(top, vss_x, bias.at(0, 0.205)[1], "met1", "met3")
    kit.box(top, "met2", vss_x - 1.0, 0.0, vss_x + 1.0, vss_bottom + 0.5)
    array(top, kit.via2, vss_x, vss_bottom, 3, 2)
    core_vss = core.at(0.3, 38.75)
    for step in range(3):
        kit.via2(top, *core.at(0.3 + 0.8 * step, 38.75))
    kit.line(top, "met3", [core_vss, (vss_x, core_vss[1])], 2.0)
    feedback_vss = feedback.at(110.7, 12.0)
    up(top, *feedback_vss, "met1", "met3")
    kit.line(top, "met3", [feedback_vss, (vss_x, feedback_vss[1])], 0.6)
    follower_vss = follower.at(29.6, 16.0)
    kit.via2(top, *follower_vss)
    kit.line(top, "met3", [follower_vss, (follower_vss[0], feedback_vss[1])], 0.5)
    for leaf, x, y in ((boost_n, 43.715, 7.0), (boost_p, 58.55, 7.0)):
        ring = leaf.at(x, y)
        up(top, *ring, "met1", "met3")
        kit.line(top, "met3", [ring, (vss_x, ring[1])], 0.5)

    # PORTS
    kit.label(top, "met4_label", "pd", pd_x, link_y)
    kit.label(top, "met4_label", "out", out_x, 0.5)
    kit.label(top, "met1_label", "g", g_x, 0.5)
    kit.label(top, "met2_label", "en", en_x, 0.5)
    kit.label(top, "met2_label", "vdd", vdd_x, 0.5)
    kit.label(top, "met2_label", "vss", vss_x, 0.5)

    kit.write(layout, top, GDS)


if __name__ == "__main__":
    main()
