import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "benches/targets.toml"
DOC = Path("doc/overload.rst")
RUN_LINE = re.compile(r"^(\S+) (\S+?)(?: grange=([\d.]+))?: (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")

OVERLOAD_CORNER = "ss_hot"
RANGES = {"0.0": "1 Mohm", "1.0": "100 kohm"}
STEPS_CORNER = "tt"
STEP_CASES = [  # name in the deck, code step, photocurrent
    ("track15", "15 to 16", "1.5 to 1.6 uA"),
    ("track3", "3 to 4", "0.3 to 0.4 uA"),
    ("held15", "15 to 16", "1.5 uA held"),
    ("held3", "3 to 4", "0.3 uA held"),
]


class RunError(RuntimeError):
    pass


# SIGNOFF RUNS

def sim_command(benches, corners, out, jobs=1, at=None):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", out]
    return command + (["--at", at] if at else [])


def start(benches, corners, out, jobs=1, at=None):
    command = sim_command(benches, corners, out, jobs, at)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        sys.exit("signoff is not on the PATH, so nothing was simulated")
    return command, process


def _parse_figures(text):
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item)
        if match is None:
            return None
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            return None
    return figures


def collect(process, benches, corners):
    """Figures of each run as {(bench, corner): dict}, and the message of each failed run."""
    output, _ = process.communicate()
    results, failures = {}, {}
    for line in output.splitlines():
        match = RUN_LINE.match(line)
        if match is None or match.group(1) not in benches:
            continue
        corner = match.group(2) if match.group(3) is None else f"{match.group(2)} grange={match.group(3)}"
        if corner not in corners:
            continue
        key = (match.group(1), corner)
        figures = _parse_figures(match.group(4))
        if figures is None:
            failures[key] = match.group(4)
        else:
            results[key] = figures

    # A configuration error prints one line and no run at all.
    last = output.strip().splitlines()[-1] if output.strip() else "no output"
    for bench in benches:
        for corner in corners:
            key = (bench, corner)
            if key not in results and key not in failures:
                failures[key] = f"no figures, signoff exited {process.returncode} ({last})"

    if process.returncode != 0 and not failures:
        for key in results:
            failures[key] = f"signoff exited {process.returncode} ({last})"
        results = {}
    return results, failures


def figure(results, failures, bench, corner, name):
    """A finite figure, or RunError naming why it is missing."""
    key = (bench, corner)
    if key in failures:
        raise RunError(f"{bench} at {corner} failed: {failures[key]}")
    value = results.get(key, {}).get(name)
    if value is None:
        raise RunError(f"{bench} at {corner} printed no {name}")
    if not math.isfinite(value):
        raise RunError(f"{bench} at {corner} printed {name} = {value}")
    return value


# RESTRUCTUREDTEXT

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def heading(title, mark="-"):
    return f"{title}\n{mark * len(title)}"


def corners(config=CONFIG):
    """Corners of a configuration by name, those of its included file among them."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    found = corners(data["include"]) if "include" in data else {}
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def corner_words(name, config=CONFIG):
    """The conditions of a corner of the configuration, in words."""
    corner = corners(config)[name]
    words = f"{corner['process']} devices at {corner['vdd']:g} V and {corner['temp']:g} C"
    if "res" in corner:
        words += f" with {corner['res']} resistors and {corner['cap']} capacitors"
    else:
        words += " with nominal resistors and capacitors"
    return words


def shown(command):
    return "``" + shlex.join(command) + "``"


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


# OVERLOAD AT SS_HOT

def overload_rows(results, failures, problems):
    """One row a figure, with a value for each range."""
    keys = [f"{OVERLOAD_CORNER} grange={value}" for value in RANGES]
    rows = {}

    def add(label, key, text):
        rows.setdefault(label, {})[key] = text

    for key in keys:
        def get(name):
            return figure(results, failures, "overload", key, name)

        try:
            add("Highest v(pd) during the overload", key, f"{get('pd_max_v'):.3f} V")
            add("Highest v(pd) above v(vdd)", key, f"{get('pd_over_mv'):.0f} mV")
        except RunError as error:
            problems.append(str(error))
            add("Highest v(pd) during the overload", key, "missing, see below")

        try:
            add("Output before the overload (code 3, 0.3 uA)", key, f"{get('out_before_v'):.3f} V")
            add("Output at the end of the run (code 20, 2 uA)", key, f"{get('out_final_v'):.3f} V")
        except RunError as error:
            problems.append(str(error))
            add("Output levels", key, "missing, see below")

        try:
            window = get("recovery_window_ms")
            if get("recovery_settled") > 0.5:
                recovery = f"{number(get('recovery_ms'))} ms"
            else:
                recovery = f"not settled within {window:g} ms"
        except RunError as error:
            problems.append(str(error))
            recovery = "missing, see below"
        add("Recovery from the code step to within 10 mV", key, recovery)
    return [(label, *(values.get(key, "missing") for key in keys)) for label, values in rows.items()]


# CODE STEPS AT TT

def step_rows(results, failures, problems):
    rows = []
    for name, code, photocurrent in STEP_CASES:
        def get(suffix):
            return figure(results, failures, "overload_steps", STEPS_CORNER, f"{name}_{suffix}")

        try:
            window = figure(results, failures, "overload_steps", STEPS_CORNER, "settle_window_us")
            peak = f"{get('peak_mv'):.1f}"
            shift = f"{get('shift_mv'):+.1f}"
            if get("settled") > 0.5:
                settle = f"{get('settle_us'):.0f}"
            else:
                settle = f"not settled within {window / 1e3:g} ms"
        except RunError as error:
            problems.append(str(error))
            peak = shift = settle = "missing"
        rows.append((code, photocurrent, peak, shift, settle))
    return rows


# NOTE

def write_note(overload, steps, commands, problems):
    overload_command, steps_command = commands
    text = f"""Overload and code steps
=======================

The photodiode input of kontia is held at the TIA trip point while the sink cancels
the DC photocurrent. When the photocurrent exceeds the sink setting and what the feedback
resistor can carry, the output runs into the ground rail and ``pd`` rises until the two
junctions in series from ``in`` to ``out`` in the feedback cell conduct. The drain junction
of the off pfet in the sink (``XMCL``) stays as a backstop to ``vdd``. The code must then be
raised to cancel the new photocurrent, and the channel has to come back into its linear range.

We also look at a single code step of 100 nA. When the photocurrent steps by the same
amount at the same instant, ``out`` should not move, and what remains is the glitch of
the switching bits. With the photocurrent held, ``out`` moves by 0.1 uA x 1 Mohm.

Every figure below comes from the channel with every leaf cell extracted from its layout,
without mismatch, and was produced by ``python3 -m kontia.overload`` (``make overload``).

{heading(f"Overload at {OVERLOAD_CORNER}")}

The corner is {corner_words(OVERLOAD_CORNER)}. The photocurrent is 0.3 uA with code 3 until 1 ms. It then rises to 2 uA in 1 us while
the code drops to 0, and stays there for 2 ms. At 3 ms the code steps to 20 (``d4`` and
``d2`` high) with 10 ns edges through 1 kohm, and the 2 uA is kept. The run is made in each
range, with ``g`` low and high. In the 100 kohm range 2 uA moves ``out`` by only 0.2 V, so
the channel stays linear there.

{rst_table(("Figure", *RANGES.values()), overload)}

The recovery is measured from the code step until ``out`` stays within 10 mV of the
level it settles to. Note that this level differs from the one at code 3, because the
sink is not trimmed.

{heading(f"Code steps at {STEPS_CORNER}")}

The corner is {corner_words(STEPS_CORNER)}. Each step starts at 1 ms, with 10 ns edges on the code pins through 1 kohm. The peak is
the largest excursion of ``out`` from its level before the step, the shift is the final
level less that level, and the settling time runs from the step until ``out`` stays
within 1 mV of its final level.

{rst_table(("Code", "Photocurrent", "Peak (mV)", "Shift (mV)", "Settling (us)"), steps)}

The shift of a tracking step is the difference between the sink's own step and the
0.1 uA of photocurrent, so the held steps show the weight of the same code transition.

How the figures were made
-------------------------

The benches are ``benches/overload.sp`` and ``benches/overload_steps.sp``. The second
one holds four copies of the channel, each with its own photodiode model, code drive
and 500 fF load. They were run as follows, with the corners of ``{CONFIG}``:

- {shown(overload_command)}
- {shown(steps_command)}
"""
    if problems:
        text += "\nThe last run did not give every figure:\n\n"
        text += "\n".join(f"- {problem}" for problem in problems) + "\n"
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)


def main():
    overload_run = start(["overload"], [OVERLOAD_CORNER], "build/signoff/targets.overload",
                         at="grange=" + ",".join(str(int(float(value))) for value in RANGES))
    steps_run = start(["overload_steps"], [STEPS_CORNER], "build/signoff/targets.overload_steps")
    overload_results = collect(overload_run[1], ["overload"],
                               [f"{OVERLOAD_CORNER} grange={value}" for value in RANGES])
    steps_results = collect(steps_run[1], ["overload_steps"], [STEPS_CORNER])

    problems = []
    overload = overload_rows(*overload_results, problems)
    steps = step_rows(*steps_results, problems)
    problems = list(dict.fromkeys(problems))
    write_note(overload, steps, (overload_run[0], steps_run[0]), problems)

    print(rst_table(("Figure", *RANGES.values()), overload))
    print(rst_table(("Code", "Photocurrent", "Peak (mV)", "Shift (mV)", "Settling (us)"), steps))
    print(f"wrote {DOC}")
    for problem in problems:
        print(f"overload: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
