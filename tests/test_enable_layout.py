import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = str(ROOT / "layout")
sys.path.insert(0, LAYOUT)
import kontia_enable  # noqa: E402

# The layout folder holds kontia.py, which would hide the kontia package from later tests.
while LAYOUT in sys.path:
    sys.path.remove(LAYOUT)


def devices():
    """Instance name to (model, W, L) from the enable netlist."""
    text = (ROOT / "netlist" / "kontia_enable.sp").read_text()
    found = {}
    for line in text.splitlines():
        match = re.match(r"(X\w+) .*?(sky130_fd_pr__\w+) [Ww]=([\d.]+) [Ll]=([\d.]+)", line)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


def test_hold_port_between_vss_and_en():
    # port boxes are 0.6 um wide; the top cell runs a 0.4 um wire from each
    assert kontia_enable.VSS_X + 1.5 <= kontia_enable.HOLD_X <= kontia_enable.EN_X - 1.5


def test_ports_stay_where_the_top_cell_takes_them():
    assert (kontia_enable.VSS_X, kontia_enable.EN_X, kontia_enable.RIGHT) == (8.0, 15.0, 35.0)
    assert kontia_enable.VDDA_STRAP == (8.5, 12.5)
    assert kontia_enable.VDD_STRAP == (13.5, 17.5)


def test_stack_and_reference_are_one_unit():
    netlist = devices()
    stack = [size for name, size in netlist.items() if name.startswith("XMDC")]
    reference = [size for name, size in netlist.items() if re.fullmatch(r"XMR\d+", name)]
    assert len(stack) == len(kontia_enable.STACK_ROWS) * kontia_enable.STACK_GATES
    drawn = kontia_enable.DEVICES["enable_ref"][1]
    copies = sum(1 for device, *_ in kontia_enable.DELAY.values() if device == "enable_ref")
    assert len(reference) == drawn["nf"] * copies
    unit = ("sky130_fd_pr__pfet_01v8", drawn["w"], drawn["l"])
    assert set(stack) == set(reference) == {unit}


def test_drawn_sizes_follow_the_netlist():
    netlist = devices()
    pairs = {"XCD": "enable_cd", "XMGP": "enable_gp", "XMHE": "enable_he", "XMSN3": "enable_sn3",
             "XMBN": "enable_sn3", "XMDK": "enable_dk", "XMSP3": "enable_dk", "XMDD": "enable_dd"}
    for name, cell in pairs.items():
        _, width, length = netlist[name]
        drawn = kontia_enable.DEVICES[cell][1]
        assert (width, length) == (drawn["w"], drawn["l"]), name


def test_resistor_snake_near_its_netlist_length():
    text = (ROOT / "netlist" / "kontia_enable.sp").read_text()
    length = float(re.search(r"^XRD .* l=([\d.]+)", text, re.M).group(1))
    drawn = kontia_enable.DEVICES["enable_rd"][1]
    # each bend extracts about 0.3 um short of the generator's length
    assert abs(drawn["l"] * drawn["nx"] - 0.3 * (drawn["nx"] - 1) - length) < 0.01 * length
