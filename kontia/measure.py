import argparse
import math
import os
import sys

import numpy as np

from kontia.prbs import prbs, spice_number

MIN_POINTS = 2
MIN_BITS_EACH = 16
EYE_PHASES = 64
EDGE_TOLERANCE = 1e-9  # relative, for sweeps that stop a rounding error short of a band edge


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


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure: {message}\n{self.format_usage()}")


def _default_file(name):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(directory, name)


def _run(args):
    path = args.file or _default_file(f"{args.figure}.dat")
    table, _ = read_columns(path)
    x, y = table[:, 0], table[:, 1]

    # A failure must leave no partial figures on stdout
    try:
        if args.figure == "ac":
            figures = [("transimpedance_db", transimpedance_db(x, y)),
                       ("bandwidth_khz", bandwidth_hz(x, y) / 1e3)]
        elif args.figure == "noise":
            figures = [("input_noise_pa", band_noise(x, y) * 1e12)]
        else:
            bits = prbs(args.order, args.nbits)
            figures = [("eye_opening_pct", eye_opening_pct(x, y, bits, args.rate, args.t0, args.skip))]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None

    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = _Parser(prog="measure", description="Figures from ngspice wrdata files.")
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

    args = parser.parse_args(argv)
    try:
        _run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
