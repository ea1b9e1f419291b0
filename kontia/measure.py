import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from kontia.prbs import prbs, spice_number

MIN_POINTS = 2
MIN_BITS_EACH = 16
EYE_PHASES = 64
EDGE_TOLERANCE = 1e-9  # relative, for sweeps that stop a rounding error short of a band edge
SAMPLES_PER_PERIOD = 256
PERIOD_TOLERANCE = 1e-6  # of a period, for records that end a rounding error short of one
FLAT_LIMIT = 1e-9  # fundamental relative to the waveform level

SHARE_TOLERANCE = 0.02
SHARE_GROUPS = ("core", "boostn", "boostp", "bias", "bias_sink_ref", "sink_bits", "sink_gateline",
                "sink_other", "follower", "feedback", "other")
SINK_REFERENCE_NETS = {"vgd", "vg", "vcd", "isink"}
BLOCKS = {"xcore": "core", "xboostn": "boostn", "xboostp": "boostp",
          "xfollower": "follower", "xfeedback": "feedback"}
NOISE_TERMS = {"1overf", "thermal", "id", "rd", "rs", "rg", "rb", "rc", "re", "ib", "ic",
               "igs", "igd", "igb", "rbpb", "rbpd", "rbps", "rbdb", "rbsb"}


class MeasureError(ValueError):
    pass


# READER

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(count):
    return f"{count} column" if count == 1 else f"{count} columns"


def read_columns(path, min_columns=2):
    """Rows of a wrdata file as a 2-D array, with its header names or None."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")

    names = None
    if not any(_is_number(token) for token in numbered[0][1]):
        names = numbered[0][1]
        numbered = numbered[1:]
        if not numbered:
            raise MeasureError(f"{path}: header '{' '.join(names)}' but no data rows")

    width = len(names) if names else len(numbered[0][1])
    source = "the header" if names else f"line {numbered[0][0]}"
    rows = []
    for number, tokens in numbered:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {_columns(len(tokens))} where {source} has {width}")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value '{token}' is not finite")
            row.append(value)
        rows.append(row)

    if width < min_columns:
        raise MeasureError(f"{path}: {_columns(width)}, at least {min_columns} are needed")
    return np.array(rows), names


def _header_count(path, header, key):
    text = header.get(key)
    if text is None:
        raise MeasureError(f"{path}: no '{key}:' line in the header")
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"{path}: '{key}: {text}' is not a count") from None
    if count < 1:
        raise MeasureError(f"{path}: '{key}: {text}' leaves nothing to read")
    return count


def read_rawfile(path):
    """Vectors of the first plot in an ngspice ASCII rawfile, by name, each an array of its points."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    filled = [line for line in lines if line.strip()]
    if not filled or not filled[0].startswith("Title:"):
        raise MeasureError(f"{path}: not an ngspice rawfile, it does not begin with 'Title:'")

    # HEADER
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() not in ("Variables:", "Values:", "Binary:"):
        key, colon, value = lines[number].partition(":")
        if colon:
            header.setdefault(key.strip(), value.strip())
        number += 1
    if number == len(lines) or lines[number].strip() != "Variables:":
        raise MeasureError(f"{path}: no 'Variables:' section after the header")
    if "complex" in header.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex values, but the integrated-noise plot is real")
    count = _header_count(path, header, "No. Variables")
    points = _header_count(path, header, "No. Points")

    # VARIABLES
    names = []
    for index in range(count):
        number += 1
        tokens = lines[number].split() if number < len(lines) else []
        if len(tokens) < 3 or tokens[0] != str(index):
            raise MeasureError(f"{path}:{number + 1}: variable {index} of {count} expected")
        names.append(tokens[1])

    number += 1
    marker = lines[number].strip() if number < len(lines) else ""
    if marker == "Binary:":
        raise MeasureError(f"{path}: binary rawfile, write it after 'set filetype=ascii'")
    if marker != "Values:":
        raise MeasureError(f"{path}:{number + 1}: 'Values:' expected after {count} variables")

    # VALUES
    # Every point starts with its index, so a point holds one token more than there are variables.
    needed = points * (count + 1)
    tokens = []
    for line_number in range(number + 1, len(lines)):
        if len(tokens) >= needed:
            break
        tokens.extend((line_number + 1, token) for token in lines[line_number].split())
    if len(tokens) < needed:
        raise MeasureError(f"{path}: {len(tokens)} value tokens where {points} point(s) of "
                           f"{count} variables need {needed}")

    values = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        line_number, index = row[0]
        if index != str(point):
            raise MeasureError(f"{path}:{line_number}: '{index}' where point index {point} is expected")
        for column, (line_number, token) in enumerate(row[1:]):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{line_number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line_number}: value '{token}' of {names[column]} "
                                   "is not finite")
            values[point, column] = value

    return {name: values[:, column] for column, name in enumerate(names)}


# CHECKS

def _as_pair(x, y, x_name, y_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{x_name} and {y_name} must be 1-D arrays of the same length")
    if x.size < MIN_POINTS:
        raise MeasureError(f"{x.size} point(s), at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{x_name} or {y_name} holds NaN or inf")
    return x, y


def _sorted_sweep(freq, values, name):
    freq, values = _as_pair(freq, values, "frequency", name)
    if np.any(freq <= 0):
        raise MeasureError(f"non-positive frequency {freq[freq <= 0][0]:g} Hz in the sweep")
    order = np.argsort(freq, kind="stable")
    freq, values = freq[order], values[order]
    repeated = np.flatnonzero(np.diff(freq) == 0)
    if repeated.size:
        raise MeasureError(f"frequency {freq[repeated[0]]:g} Hz appears twice in the sweep")
    return freq, values


def _within_sweep(value, freq, what):
    """The value, moved onto the end of the sweep when it misses it only by rounding."""
    low, high = freq[0], freq[-1]
    if low * (1 - EDGE_TOLERANCE) <= value < low:
        return low
    if high < value <= high * (1 + EDGE_TOLERANCE):
        return high
    if not low <= value <= high:
        raise MeasureError(f"the sweep from {low:g} to {high:g} Hz does not cover {what}")
    return value


def _magnitude_db(freq, zmag):
    freq, zmag = _sorted_sweep(freq, zmag, "magnitude")
    if np.any(zmag <= 0):
        raise MeasureError(f"non-positive magnitude {zmag[zmag <= 0][0]:g} in the sweep")
    return freq, 20 * np.log10(zmag)


# AC FIGURES

def transimpedance_db(freq, zmag, at_hz=1e3):
    """|Z| in dBohm at at_hz, interpolated in dB against log frequency."""
    freq, level = _magnitude_db(freq, zmag)
    at_hz = _within_sweep(at_hz, freq, f"{at_hz:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(freq), level))


def bandwidth_hz(freq, zmag, max_reference_hz=100.0):
    """-3 dB frequency, referred to the magnitude at the lowest swept frequency."""
    freq, level = _magnitude_db(freq, zmag)
    if freq[0] > max_reference_hz:
        raise MeasureError(f"the sweep starts at {freq[0]:g} Hz, above {max_reference_hz:g} Hz, "
                           "so it does not reach the passband")

    target = level[0] - 10 * np.log10(2)
    below = np.flatnonzero(level[1:] <= target)
    if below.size == 0:
        raise MeasureError(f"the magnitude never falls 3 dB below its value at {freq[0]:g} Hz "
                           f"up to {freq[-1]:g} Hz")

    upper = below[0] + 1
    lower = upper - 1
    fraction = (target - level[lower]) / (level[upper] - level[lower])
    log_lower, log_upper = np.log10(freq[lower]), np.log10(freq[upper])
    return float(10 ** (log_lower + fraction * (log_upper - log_lower)))


# NOISE

def _power_between(f, f1, f2, p1, p2):
    """Power density at f, following a power law between the two points."""
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (f - f1) / (f2 - f1)
    exponent = math.log(p2 / p1) / math.log(f2 / f1)
    return p1 * (f / f1) ** exponent


def _segment_integral(f1, f2, p1, p2):
    """Integral of a power density from f1 to f2, exact for a power law."""
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    span = math.log(f2 / f1)
    slope = math.log(p2 / p1) / span + 1  # exponent of p * f
    x = slope * span
    # expm1 keeps the digits near an exponent of -1, as for flicker noise
    factor = 1.0 if abs(x) < 1e-12 else math.expm1(x) / x
    return p1 * f1 * span * factor


def band_noise(freq, density, f_lo=500.0, f_hi=10e3):
    """rms average of a noise density over f_lo to f_hi, in the unit of the density."""
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is not a positive, increasing range")
    freq, density = _sorted_sweep(freq, density, "density")
    if np.any(density < 0):
        raise MeasureError(f"negative noise density {density[density < 0][0]:g} in the sweep")
    f_lo = _within_sweep(f_lo, freq, f"the band edge {f_lo:g} Hz")
    f_hi = _within_sweep(f_hi, freq, f"the band edge {f_hi:g} Hz")
    power = density ** 2

    def edge_power(f):
        upper = min(max(int(np.searchsorted(freq, f)), 1), freq.size - 1)
        lower = upper - 1
        return _power_between(f, freq[lower], freq[upper], power[lower], power[upper])

    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    powers = np.concatenate(([edge_power(f_lo)], power[inside], [edge_power(f_hi)]))

    total = sum(_segment_integral(points[i], points[i + 1], powers[i], powers[i + 1])
                for i in range(points.size - 1))
    return math.sqrt(total / (f_hi - f_lo))


# EYE

def eye_opening_pct(t, v, bits, bit_rate, t0, skip_bits=8, phases=EYE_PHASES):
    """Vertical eye opening in percent at the best sampling phase, negative when closed."""
    t, v = _as_pair(t, v, "time", "voltage")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase monotonically")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a sequence of 0 and 1")
    if bit_rate <= 0:
        raise MeasureError(f"bit rate must be positive, got {bit_rate:g}")
    if not 0 <= skip_bits < bits.size:
        raise MeasureError(f"cannot skip {skip_bits} of {bits.size} bits")

    used = bits[skip_bits:]
    ones = used == 1
    if ones.all() or not ones.any():
        raise MeasureError(f"all {used.size} bits after the first {skip_bits} are {used[0]}")
    for value, count in ((1, ones.sum()), (0, (~ones).sum())):
        if count < MIN_BITS_EACH:
            raise MeasureError(f"{count} bits of value {value} after the first {skip_bits}, "
                               f"at least {MIN_BITS_EACH} are needed")

    # Sampling instants, one row per phase
    period = 1.0 / bit_rate
    index = np.arange(skip_bits, bits.size)
    phase = (np.arange(phases) + 0.5) / phases
    times = t0 + (index[None, :] + phase[:, None]) * period
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"the waveform from {t[0]:g} to {t[-1]:g} s does not cover bits "
                           f"{skip_bits} to {bits.size - 1} ({times.min():g} to {times.max():g} s)")
    samples = np.interp(times, t, v)

    # Polarity from the group means, as the TIA inverts
    polarity = 1.0 if samples[:, ones].mean() >= samples[:, ~ones].mean() else -1.0
    samples = polarity * samples

    high, low = samples[:, ones], samples[:, ~ones]
    spread = high.mean(axis=1) - low.mean(axis=1)
    inner = high.min(axis=1) - low.max(axis=1)
    valid = spread > 0
    if not valid.any():
        raise MeasureError("the levels of 1 and 0 bits do not differ at any sampling phase")
    return float(np.max(100 * inner[valid] / spread[valid]))


# SINE

def sine_figures(t, v, freq, amplitude, start, periods=5, harmonics=9):
    """Transimpedance in dBohm and THD in percent from the last whole periods after start."""
    t, v = _as_pair(t, v, "time", "voltage")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase monotonically")
    if freq <= 0:
        raise MeasureError(f"frequency must be positive, got {freq:g}")
    if amplitude <= 0:
        raise MeasureError(f"amplitude must be positive, got {amplitude:g}")
    if periods < 1:
        raise MeasureError(f"at least 1 period is needed, got {periods}")
    if not 2 <= harmonics < SAMPLES_PER_PERIOD // 2:
        raise MeasureError(f"harmonics must lie in 2..{SAMPLES_PER_PERIOD // 2 - 1}, got {harmonics}")

    # Whole periods counted from start
    period = 1.0 / freq
    first = max(0, math.ceil((t[0] - start) / period - PERIOD_TOLERANCE))
    last = math.floor((t[-1] - start) / period + PERIOD_TOLERANCE)
    if last - first < periods:
        found = max(last - first, 0)
        raise MeasureError(f"the waveform from {t[0]:g} to {t[-1]:g} s holds {found} whole period(s) "
                           f"of {freq:g} Hz from {start:g} s, {periods} are needed")
    begin = start + (last - periods) * period

    # Uniform grid over the window
    count = SAMPLES_PER_PERIOD * periods
    step = np.arange(count)
    # A cubic spline keeps the fundamental within 0.001 dB on records as coarse as 32 points a period,
    # where linear interpolation loses 0.03 dB. Repeated time points (ngspice breakpoints) are merged.
    keep = np.append(np.diff(t) > 0, True)
    samples = CubicSpline(t[keep], v[keep])(begin + step * (period / SAMPLES_PER_PERIOD))
    level = np.max(np.abs(samples))
    samples = samples - samples.mean()

    phase = 2 * np.pi * step / SAMPLES_PER_PERIOD
    magnitudes = np.array([2 * abs(np.dot(samples, np.exp(-1j * k * phase))) / count
                           for k in range(1, harmonics + 1)])
    fundamental = magnitudes[0]
    if fundamental <= FLAT_LIMIT * level:
        raise MeasureError(f"the waveform holds no component at {freq:g} Hz")

    transimpedance = 20 * math.log10(fundamental / amplitude)
    thd = 100 * math.sqrt(np.sum(magnitudes[1:] ** 2)) / fundamental
    return transimpedance, thd


# NOISE SHARES

def _inner_name(name):
    """Vector name without the i() that a rawfile puts around currents."""
    match = re.fullmatch(r"([iv])\((.*)\)", name.lower())
    return (match.group(2), match.group(1)) if match else (name.lower(), "")


def _is_noise_term(entry, entries):
    """True for a contribution such as .1overf or _thermal listed under its own device."""
    match = re.fullmatch(r"(.+)[._]([^._]+)", entry)
    return bool(match) and match.group(2) in NOISE_TERMS and match.group(1) in entries


def sink_reference_devices(netlist):
    """Instances of the bias cell on the sink reference's nets, from the text of a netlist.

    An extracted cell numbers its devices, so they are grouped by their nets instead of their names.
    """
    match = re.search(r"(?ims)^\.subckt\s+kontia_bias\b.*?$(.*?)^\.ends\b", netlist)
    if not match:
        return None
    body = re.sub(r"\n\+", " ", match.group(1))
    devices = set()
    for line in body.lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if SINK_REFERENCE_NETS & set(nets):
            devices.add(words[0])
    return devices


def share_group(device, sink_reference=None):
    """Block group of a device from its instance path below xdut.

    sink_reference holds the bias cell's instances that belong to the sink reference; without it
    they are known by their schematic names, and a numbered (extracted) one is an error.
    """
    parts = device.split(".")
    if "xdut" not in parts:
        return "other"
    below = parts[parts.index("xdut") + 1:]
    if len(below) < 2:
        return "other"
    block, instance = below[0], below[1]

    if block == "xbias":
        if sink_reference is not None:
            return "bias_sink_ref" if instance in sink_reference else "bias"
        if re.fullmatch(r"x\d+", instance):
            raise MeasureError(f"{device} is numbered as in an extracted bias cell, so its group "
                               "needs the netlist (cells.spice beside the rawfile)")
        return "bias_sink_ref" if instance.startswith("xmc") or instance == "xrc" else "bias"
    if block == "xsink":
        if instance.startswith(("xmu", "xrs", "xmsi", "xmsd")):
            return "sink_bits"
        if instance.startswith(("xmr", "xmbp", "xcg", "xrr")) or instance == "xrg":
            return "sink_gateline"
        return "sink_other"
    return BLOCKS.get(block, "other")


def noise_shares(vectors, f_lo=500.0, f_hi=10e3, sink_reference=None):
    """Input noise density of the whole, of every group and of every device, from integrated noise."""
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz is not a positive, increasing range")

    total = None
    entries = {}
    for name, points in vectors.items():
        inner, kind = _inner_name(name)
        if kind == "v" or not inner.startswith("inoise_total"):
            continue
        if points.size != 1:
            raise MeasureError(f"{points.size} points in {name} where the integrated-noise plot "
                               "has 1, so this looks like a spectrum")
        value = float(points[0])
        if value < 0:
            raise MeasureError(f"negative noise {value:g} A in {name}")
        rest = inner[len("inoise_total"):]
        if not rest:
            total = value
        elif rest[0] in "._":
            entries[rest[1:]] = value

    if total is None:
        raise MeasureError("no i(inoise_total) vector, so this is not the integrated-noise plot")
    if total == 0:
        raise MeasureError("i(inoise_total) is zero")
    devices = {entry: value for entry, value in entries.items() if not _is_noise_term(entry, entries)}
    if not devices:
        raise MeasureError("no device entries under i(inoise_total)")

    # Integrated powers add, so the device totals must rebuild the whole
    combined = math.sqrt(sum(value ** 2 for value in devices.values()))
    mismatch = abs(combined - total) / total
    if mismatch > SHARE_TOLERANCE:
        raise MeasureError(f"the {len(devices)} device totals add up to {combined:.4g} A but "
                           f"i(inoise_total) is {total:.4g} A, {100 * mismatch:.1f} % apart, "
                           "so the entries were misread")

    scale = 1 / math.sqrt(f_hi - f_lo)
    powers = dict.fromkeys(SHARE_GROUPS, 0.0)
    for device, value in devices.items():
        powers[share_group(device, sink_reference)] += value ** 2
    groups = {group: math.sqrt(power) * scale for group, power in powers.items()}
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return total * scale, groups, {device: value * scale for device, value in ranked}


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure: {message}\n{self.format_usage()}")


def _default_file(name):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(directory, name)


def _share_lines(total, groups, devices, top, sink_reference=None):
    lines = [f"noise_total_pa = {total * 1e12:.6g}"]
    lines += [f"noise_share_{group}_pa = {value * 1e12:.6g}" for group, value in groups.items()]
    for rank, (device, value) in enumerate(list(devices.items())[:top], 1):
        lines.append(f"# noise_top{rank}_pa is {device} ({share_group(device, sink_reference)})")
        lines.append(f"noise_top{rank}_pa = {value * 1e12:.6g}")
    return lines


def _figures(args, x, y):
    if args.figure == "ac":
        return [("transimpedance_db", transimpedance_db(x, y)),
                ("bandwidth_khz", bandwidth_hz(x, y) / 1e3)]
    if args.figure == "noise":
        return [("input_noise_pa", band_noise(x, y) * 1e12)]
    if args.figure == "eye":
        bits = prbs(args.order, args.nbits)
        return [("eye_opening_pct", eye_opening_pct(x, y, bits, args.rate, args.t0, args.skip))]
    transimpedance, thd = sine_figures(x, y, args.freq, args.amplitude, args.start,
                                       args.periods, args.harmonics)
    return [("transimpedance_db", transimpedance), ("thd_pct", thd)]


def _run(args):
    if args.figure == "shares":
        if args.top < 0:
            raise MeasureError(f"--top must not be negative, got {args.top}")
        path = args.file or _default_file("noise_devices.raw")
        vectors = read_rawfile(path)

        # signoff writes the bench's cells beside the rawfile
        cells = os.path.join(os.path.dirname(path), "cells.spice")
        sink_reference = None
        if os.path.isfile(cells):
            with open(cells) as handle:
                sink_reference = sink_reference_devices(handle.read())
    else:
        path = args.file or _default_file(f"{args.figure}.dat")
        table, _ = read_columns(path)

    # A failure must leave no partial figures on stdout
    try:
        if args.figure == "shares":
            shares = noise_shares(vectors, *args.band, sink_reference=sink_reference)
            lines = _share_lines(*shares, args.top, sink_reference)
        else:
            lines = [f"{name} = {value:.6g}" for name, value in _figures(args, table[:, 0], table[:, 1])]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None

    print("\n".join(lines))


def main(argv=None):
    parser = _Parser(prog="measure", description="Figures from ngspice wrdata and rawfiles.")
    figures = parser.add_subparsers(dest="figure", required=True, parser_class=_Parser)

    ac = figures.add_parser("ac", help="transimpedance at 1 kHz and -3 dB bandwidth")
    ac.add_argument("file", nargs="?", help="frequency and |Z|, default $SIGNOFF_DIR/ac.dat")

    noise = figures.add_parser("noise", help="input noise averaged over 0.5 to 10 kHz")
    noise.add_argument("file", nargs="?", help="frequency and A/rtHz, default $SIGNOFF_DIR/noise.dat")

    eye = figures.add_parser("eye", help="vertical eye opening of a PRBS transient")
    eye.add_argument("file", nargs="?", help="time and v(out), default $SIGNOFF_DIR/eye.dat")
    eye.add_argument("--rate", type=spice_number, required=True, help="bit rate in bit/s")
    eye.add_argument("--t0", type=spice_number, required=True, help="start of the first bit in s")
    eye.add_argument("--order", type=int, required=True)
    eye.add_argument("--nbits", type=int, required=True)
    eye.add_argument("--skip", type=int, default=8, help="bits left out while the output settles")

    sine = figures.add_parser("sine", help="transimpedance and THD of a sine transient")
    sine.add_argument("file", nargs="?", help="time and v(out), default $SIGNOFF_DIR/sine.dat")
    sine.add_argument("--freq", type=spice_number, required=True, help="input frequency in Hz")
    sine.add_argument("--amplitude", type=spice_number, required=True,
                      help="peak of the input current in A")
    sine.add_argument("--start", type=spice_number, required=True,
                      help="start of the first period in s, after settling")
    sine.add_argument("--periods", type=int, default=5, help="whole periods taken from the end")
    sine.add_argument("--harmonics", type=int, default=9, help="highest harmonic in the THD")

    shares = figures.add_parser("shares", help="input noise over the band by block and device")
    shares.add_argument("file", nargs="?",
                        help="ASCII rawfile of integrated noise, default $SIGNOFF_DIR/noise_devices.raw")
    shares.add_argument("--band", type=spice_number, nargs=2, default=[500.0, 10e3],
                        metavar=("LOW", "HIGH"), help="band of the noise analysis in Hz")
    shares.add_argument("--top", type=int, default=8, help="number of single devices listed")

    args = parser.parse_args(argv)
    try:
        _run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
