import shlex
import sys
import tomllib
from pathlib import Path

from kontia.overload import CONFIG, RunError, collect, figure, heading, rst_table, start

LIMITS = "signoff/kontia.limits.toml"
DOC = Path("doc/crossings.rst")
JOBS = 6

CORNERS = ["ss_cold_low_rc", "ff_hot_1v62", "ff_cold_1v62", "ss_hot_1v98_low_rc", "tt_1v62", "tt_1v98"]
BENCHES = ["openloop", "stability", "outdc", "ac"]

# FIGURES
# None takes the limit of the sign-off row on the same figure; a margin must not be negative.
MARGIN = (0, None, "V")
REPORTED = ("reported", None, None)
FIGURES = [
    ("openloop", "gain_db", None),
    ("openloop", "x_margin", MARGIN),
    ("openloop", "mp2_vsd_margin", MARGIN),
    ("openloop", "mp1_vsd_margin", MARGIN),
    ("openloop", "mn2_vds_margin", MARGIN),
    ("openloop", "mn1_vds_margin", MARGIN),
    ("openloop", "in_margin_low", MARGIN),
    ("openloop", "in_margin_high", MARGIN),
    ("openloop", "gcn_margin", MARGIN),
    ("openloop", "gcp_margin", MARGIN),
    ("openloop", "boost_n_tail_margin", MARGIN),
    ("openloop", "boost_p_tail_margin", MARGIN),
    ("openloop", "core_ua", ("reported", None, "uA")),
    ("stability", "tia_phase_margin_deg", None),
    ("stability", "boost_n_phase_margin_deg", None),
    ("stability", "boost_p_phase_margin_deg", None),
    ("outdc", "out_v", None),
    ("outdc", "sink_na", ("reported", None, "nA")),
    ("ac", "transimpedance_db", None),
    ("ac", "bandwidth_khz", None),
]


def signoff_limits():
    """(min, max, unit) of every figure that a binding row of the specification judges."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    limits = {}
    for row in rows:
        if row.get("stretch"):
            continue
        limits[row["figure"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def limit_words(low, high):
    if low == "reported":
        return "none"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


FORMATS = {"V": ".3f", "uA": ".2f", "nA": ".0f"}


def value_words(value, unit):
    return f"{value:{FORMATS.get(unit, '.1f')}}"


def corner_rows(results, failures, corner, limits, problems, misses):
    rows = []
    for bench, name, own in FIGURES:
        low, high, unit = own if own else limits[f"{bench}.{name}"]
        try:
            value = figure(results, failures, bench, corner, name)
        except RunError as error:
            problems.append(str(error))
            rows.append((f"{bench}.{name}", "missing", limit_words(low, high), unit or "", "no figure"))
            continue

        if low == "reported":
            result = "reported"
        elif (low is not None and value < low) or (high is not None and value > high):
            result = "MISS"
            misses.append(f"``{bench}.{name}`` is {value_words(value, unit)} {unit} at {corner}, "
                          f"against {limit_words(low, high)} {unit}")
        else:
            result = "pass"
        rows.append((f"{bench}.{name}", value_words(value, unit), limit_words(low, high), unit or "", result))
    return rows


def corner_table(config=CONFIG):
    with open(config, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    rows = []
    for name in CORNERS:
        corner = corners[name]
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "nominal"
        rows.append((name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives))
    return rst_table(("Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors, capacitors"), rows)


def concern_words(results, failures):
    corner = CORNERS[0]
    try:
        sink = figure(results, failures, "outdc", corner, "sink_na")
        rise = figure(results, failures, "outdc", corner, "out_v") - figure(results, failures, "outdc", corner, "in_v")
        margin = figure(results, failures, "openloop", corner, "x_margin")
    except RunError:
        return f"The runs at {corner} did not give the figures for this case."
    return (f"At {corner} the sink takes {sink:.0f} nA, ``out`` sits {1e3 * rise:.0f} mV above ``in``, "
            f"and ``x_margin`` is {margin:.3f} V.")


def write_note(tables, command, problems, misses, concern):
    text = f"""Crossing corners
================

The sign-off corners of kontia pair slow devices with high resistors and capacitors,
and fast devices with low ones. The ranges of the specification also allow the
crossings below, so the shortest benches of the channel are run once at each of them,
outside CI. The fast corners at 1.62 V keep the low passives of the fast sign-off
corners, and the typical corners use nominal passives.

{corner_table()}

The case we worry about most is slow and cold at 1.62 V with low resistors. The sink
then takes more than 0.3 uA, so ``out`` sits above ``in``, the follower's Vgs grows and
node ``x`` rises towards the pfet cascode MP2. ``x_margin`` is the Vsd - Vsdsat of MP2
less 0.1 V kept for swing, and must not be negative.

{concern}

{heading("Summary")}

"""
    if misses:
        text += "These figures miss their limits:\n\n" + "\n".join(f"- {miss}" for miss in misses) + "\n"
    elif not problems:
        text += "Every figure meets its limit at every crossing corner.\n"
    if problems:
        text += "\nThe last run did not give every figure:\n\n" + "\n".join(f"- {problem}" for problem in problems) + "\n"

    for corner, rows in tables:
        text += f"\n{heading(corner)}\n\n"
        text += rst_table(("Figure", "Value", "Limit", "Unit", "Result"), rows) + "\n"

    text += f"""
{heading("How the figures were made")}

The figures come from the schematic netlists, without mismatch, and the benches are
those of CI (``benches/openloop.sp``, ``stability.sp``, ``outdc.sp`` and ``ac.sp``).
``python3 -m kontia.crossings`` ran them with the command below and took the limits
from the binding rows of ``{LIMITS}``. The headroom margins are those that
``benches/openloop.sp`` prints, and each must not be negative. No netlist was changed
for these runs.

::

    {shlex.join(command)}
"""
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)


def main():
    limits = signoff_limits()
    command, process = start(BENCHES, CORNERS, "build/signoff/targets.crossings", jobs=JOBS)
    results, failures = collect(process, BENCHES, CORNERS)

    problems, misses, tables = [], [], []
    for corner in CORNERS:
        tables.append((corner, corner_rows(results, failures, corner, limits, problems, misses)))
    problems = list(dict.fromkeys(problems))
    write_note(tables, command, problems, misses, concern_words(results, failures))

    for corner, rows in tables:
        print(corner)
        print(rst_table(("Figure", "Value", "Limit", "Unit", "Result"), rows))
    print(f"wrote {DOC}")
    for miss in misses:
        print(f"crossings: MISS {miss.replace('``', '')}")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
