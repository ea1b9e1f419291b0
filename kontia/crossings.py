import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from kontia.overload import CONFIG, corners, heading, rst_table

DOC = Path("doc/crossings.rst")
LIMITS = "signoff/kontia.limits.toml"
JOBS = 6
CORNERS = ["ss_cold_low_rc", "ff_hot_1v62", "ff_cold_1v62", "ss_hot_1v98_low_rc", "tt_1v62", "tt_1v98",
           "fs_hot_1v98_low_rc", "sf_hot_1v98_low_rc"]
SIGNOFF_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BENCHES = ["openloop", "stability", "outdc", "ac", "powerdown"]
RANGE_BENCHES = ["stability", "outdc", "ac"]
RANGE = "grange=1"  # the 100 kohm range, judged by the rows named *_100k
WINDOW = [("gcn_margin", "gcn below the boost_n ceiling"), ("gcn_floor_margin", "gcn above the boost_n floor"),
          ("gcp_margin", "gcp above the boost_p floor"), ("gcp_ceiling_margin", "gcp below the boost_p ceiling")]


def command(corner, benches=BENCHES, at=None):
    out = f"build/signoff/targets.crossings.{corner}" + ("_100k" if at else "")
    extra = ["--at", at] if at else []
    return ["signoff", "sim", CONFIG, *benches, "--corner", corner, *extra, "-j", str(JOBS), "--out", out]


def row_name(line):
    return line.split()[1].rstrip(",")


def is_missed(line):
    return re.search(r" missed[: ]", line) is not None


def range_row(line):
    return row_name(line).endswith("_100k")


def run(corner, benches=BENCHES, at=None):
    """signoff's own figure and row lines for one corner, and what went wrong.

    In the 100 kohm range only the rows of that range apply, and in the 1 Mohm range only the others.
    """
    try:
        result = subprocess.run(command(corner, benches, at), capture_output=True, text=True)
    except FileNotFoundError:
        sys.exit("crossings: signoff is not on the PATH, so nothing was simulated")
    lines = (result.stdout + result.stderr).splitlines()
    figures = [line for line in lines if line.split(" ", 1)[0] in benches]
    every_row = [line for line in lines if line.startswith("row ")]
    rows = [line for line in every_row if range_row(line) == bool(at)]

    # signoff sim exits 1 when a row is missed, and the rows of the other range always are here.
    problems = []
    missed = any(is_missed(line) for line in every_row)
    if result.returncode not in (0, 1) or (result.returncode == 1 and not missed):
        problems.append(f"signoff sim exited {result.returncode} at {corner}")
    if not rows:
        problems.append(f"signoff sim printed no row at {corner}")
    problems += [f"{corner}: {line}" for line in rows if "not measured" in line]
    return figures, rows, problems


def corner_table():
    defined = corners()
    rows = []
    for name in CORNERS:
        corner = defined[name]
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "nominal"
        rows.append((name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives))
    return rst_table(("Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors, capacitors"), rows)


def worst_margins(figures):
    """Worst of the mismatch samples for each booster output margin, from signoff's mismatch line."""
    for line in figures:
        head, _, values = line.partition(": ")
        if head.startswith("openloop ") and head.endswith(" mismatch"):
            found = dict(item.split("=", 1) for item in values.split(", "))
            try:
                return [float(found[name].split("..")[0]) for name, _ in WINDOW]
            except (KeyError, ValueError):
                return None
    return None


def window_table(results):
    rows = []
    for corner, (figures, _, _) in results.items():
        worst = worst_margins(figures)
        if worst is not None:
            rows.append((corner, *(f"{1000 * value:.0f}" for value in worst)))
    header = ("Corner", *(f"{words} (mV)" for _, words in WINDOW))
    return rst_table(header, rows)


def literal(lines):
    return "::\n\n" + "\n".join(f"    {line}" for line in lines) + "\n"


def stretch_rows():
    with open(LIMITS, "rb") as handle:
        return {row["name"] for row in tomllib.load(handle)["spec"] if row.get("stretch")}


def write_note(results, problems):
    stretch = stretch_rows()
    missed = [(corner, line) for corner, (_, rows, _) in results.items()
              for line in rows if is_missed(line)]
    binding = [(corner, line) for corner, line in missed if row_name(line) not in stretch]
    loose = [(corner, line) for corner, line in missed if row_name(line) in stretch]
    text = f"""Crossing corners
================

The sign-off corners of kontia pair slow devices with high resistors and capacitors, and fast
devices with low ones. The ranges of the specification also allow the crossings below, so the
shortest benches of the channel are run once at each of them, outside CI. The fast corners at
1.62 V keep the low passives of the fast sign-off corners, and the typical corners use nominal
passives. The two skew corners, hot at 1.98 V with low passives, are where the booster output
windows are narrowest.

{corner_table()}

The case we watch most is slow and cold at 1.62 V with low resistors. The sink then takes more
than 0.3 uA, so ``out`` sits above ``in``, the follower's Vgs grows and node ``x`` rises towards
the pfet cascode MP2. The row ``x_headroom`` holds Vsd - Vsdsat of MP2, less 0.1 V kept for
swing, at zero or more. The other headroom rows hold each condition of the headroom table.
The ``powerdown`` bench runs at each crossing in the 1 Mohm range, and its rows hold the off
current, the header drop, ``pd`` while powered down, the wake-up and the reference after it.

{heading("Summary")}

"""
    if binding:
        text += "signoff reports these binding rows as missed:\n\n" + "\n".join(
            f"- {corner}: ``{line}``" for corner, line in binding) + "\n"
    elif not problems:
        text += "signoff reports every binding row as met at every crossing corner.\n"
    if loose:
        text += "\nThese stretch rows, which gate nothing, are missed:\n\n" + "\n".join(
            f"- {corner}: ``{line}``" for corner, line in loose) + "\n"
    if problems:
        text += "\nThe last run did not give every row:\n\n" + "\n".join(f"- {problem}" for problem in problems) + "\n"

    text += f"""
{heading("Booster output windows")}

Each booster must hold its cascode gate inside its output range, or the cascode loses its boost
while the gain row can still pass. The table gives the distance of ``gcn`` and ``gcp`` from each
end of that range, as the worst of 30 mismatch samples. An end is the tail less Vdsat of the output
side pair device, or Vdsat of the mirror device. The row ``booster_window`` holds the smallest of the
four at 50 mV or more in every sample.

{window_table(results)}
"""

    for corner, (figures, rows, _) in results.items():
        text += f"\n{heading(corner)}\n\n" + literal(rows + [""] + figures)

    text += f"""
{heading("How the figures were made")}

The figures come from the channel with every leaf cell extracted from its layout, after
``make layout``. ``outdc`` and ``openloop`` run 30 mismatch samples. Each crossing corner is
run again in the 100 kohm range (``g`` high), where only the rows of that range apply. The benches are those of CI,
and the rows are those of the specification (included from the locked limits) with the headroom
rows of ``{CONFIG}``. ``python3 -m kontia.crossings`` ran one command a crossing corner, and
``openloop`` alone at each of the five sign-off corners, and copied what signoff printed, for example:

::

    {shlex.join(command(CORNERS[0]))}
    {shlex.join(command(CORNERS[0], RANGE_BENCHES, RANGE))}
    {shlex.join(command(SIGNOFF_CORNERS[0], ["openloop"]))}
"""
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)


def main():
    results, problems = {}, []
    runs = ([(corner, BENCHES, None) for corner in CORNERS]
            + [(corner, RANGE_BENCHES, RANGE) for corner in CORNERS]
            + [(corner, ["openloop"], None) for corner in SIGNOFF_CORNERS])
    for corner, benches, at in runs:
        figures, rows, trouble = run(corner, benches, at)
        if "openloop" in benches and worst_margins(figures) is None:
            trouble.append(f"{corner}: no openloop mismatch figures for the booster windows")
        results[f"{corner}, 100 kohm" if at else corner] = (figures, rows, trouble)
        problems += trouble
        print("\n".join(rows))
    write_note(results, problems)
    print(f"wrote {DOC}")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
