import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import MISSING, asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from kontia.measure import MeasureError, band_noise, bandwidth_hz, read_columns, transimpedance_db

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CODES = 32
NOISE_CODES = (3, 20)
NOISE_SPAN = (0.1, 1e6)
SPAN_TOLERANCE = 1e-6  # relative, for grids that end a rounding error short of the span
AT_HZ = 1e3
PHOTOCURRENT = 0.3e-6
CODE = 3
LSB = 100e-9  # A, one code step
SWEEP = (1.0, 100e6, 20)  # start, stop, points a decade, as in the ac testbench
NGSPICE_MINUTES = 5
LISTS = ("sink_codes", "noise_freq", "en", "sink_noise", "sink_noise_full")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    corner: str
    rf: float               # ohm
    cf: float               # F
    cin: float              # F
    gin: float              # S
    a0: float               # V/V
    fp1: float              # Hz
    fp2: float              # Hz
    trip_v: float           # V
    sink_codes: tuple       # A, codes 0..31
    noise_freq: tuple       # Hz
    en: tuple               # V/rtHz
    sink_noise: tuple       # A/rtHz at code 3
    sink_noise_full: tuple  # A/rtHz at code 20
    temp_c: float = 27.0

    def __post_init__(self):
        for name in LISTS:
            object.__setattr__(self, name, tuple(float(value) for value in getattr(self, name)))


# TRANSFER FUNCTIONS

def _s(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


def zf(channel, freq):
    s = _s(freq)
    return channel.rf / (1 + s * channel.rf * channel.cf)


def open_loop_gain(channel, freq):
    s = _s(freq)
    return channel.a0 / ((1 + s / (2 * np.pi * channel.fp1)) * (1 + s / (2 * np.pi * channel.fp2)))


def input_admittance(channel, freq):
    return channel.gin + _s(freq) * channel.cin


def transimpedance(channel, freq):
    gain = open_loop_gain(channel, freq)
    feedback = zf(channel, freq)
    return -gain * feedback / (1 + gain + feedback * input_admittance(channel, freq))


def transfer(channel):
    """Numerator and denominator of Zt(s), highest power first."""
    rf, cf, cin, gin, a0 = channel.rf, channel.cf, channel.cin, channel.gin, channel.a0
    poles = np.polymul([1 / (2 * np.pi * channel.fp1), 1.0], [1 / (2 * np.pi * channel.fp2), 1.0])
    numerator = np.array([-a0 * rf])
    denominator = np.polyadd(np.polymul(poles, [rf * (cf + cin), 1 + rf * gin]),
                             a0 * np.array([rf * cf, 1.0]))
    return numerator, denominator


# SINK

def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} is not an integer in 0..{CODES - 1}")


def sink_current(channel, code):
    _check_code(code)
    return channel.sink_codes[code]


def _power_on_grid(channel, density, freq):
    """Power of a density given on noise_freq, at freq, following a power law between grid points."""
    grid = np.asarray(channel.noise_freq)
    freq = np.asarray(freq, dtype=float)
    low, high = grid[0] * (1 - SPAN_TOLERANCE), grid[-1] * (1 + SPAN_TOLERANCE)
    if np.any(~np.isfinite(freq)) or np.any(freq < low) or np.any(freq > high):
        raise ModelError(f"frequencies outside the noise grid of {grid[0]:g} to {grid[-1]:g} Hz")
    where = np.log(np.clip(freq, grid[0], grid[-1]))
    power = np.asarray(density) ** 2
    if np.all(power > 0):
        return np.exp(np.interp(where, np.log(grid), np.log(power)))
    return np.interp(where, np.log(grid), power)


def sink_noise_density(channel, freq, code):
    """Uncorrelated bits add a*code and the shared reference b*code**2, fitted through codes 3 and 20."""
    _check_code(code)
    low, high = NOISE_CODES
    power_low = _power_on_grid(channel, channel.sink_noise, freq)
    power_high = _power_on_grid(channel, channel.sink_noise_full, freq)
    determinant = low * high ** 2 - high * low ** 2
    a = (high ** 2 * power_low - low ** 2 * power_high) / determinant
    b = (low * power_high - high * power_low) / determinant
    return np.sqrt(np.maximum(a * code + b * code ** 2, 0.0))


# NOISE AND LEVEL

def input_noise(channel, freq, code=CODE):
    kt = BOLTZMANN * (channel.temp_c + ZERO_CELSIUS)
    admittance = 1 / zf(channel, freq) + input_admittance(channel, freq)
    power = (4 * kt / channel.rf
             + _power_on_grid(channel, channel.en, freq) * np.abs(admittance) ** 2
             + sink_noise_density(channel, freq, code) ** 2)
    return np.sqrt(power)


def band_input_noise(channel, code=CODE, f_lo=500.0, f_hi=10e3):
    """rms input noise over f_lo to f_hi, A/rtHz."""
    grid = np.asarray(channel.noise_freq)
    inside = grid[(grid > f_lo) & (grid < f_hi)]
    freq = np.concatenate(([f_lo], inside, [f_hi]))
    try:
        return band_noise(freq, input_noise(channel, freq, code), f_lo, f_hi)
    except MeasureError as error:
        raise ModelError(f"band noise: {error}") from None


def output_level(channel, iph, code=CODE):
    return channel.trip_v - (iph - sink_current(channel, code)) * channel.rf


# FILES

def _field_names():
    return [item.name for item in fields(Channel)]


def _number(value, name, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{source}: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{source}: {name} is {value}, not finite")
    return float(value)


def _validated(values, source):
    """A Channel from a mapping, after checking every field."""
    names = [item.name for item in fields(Channel)]
    missing = [item.name for item in fields(Channel) if item.default is MISSING and item.name not in values]
    if missing:
        raise ModelError(f"{source}: missing field(s) {', '.join(missing)}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ModelError(f"{source}: unknown field(s) {', '.join(unknown)}")
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ModelError(f"{source}: corner must be a non-empty string")

    checked = {"corner": values["corner"]}
    for name in names[1:]:
        if name not in values:
            continue
        value = values[name]
        if name in LISTS:
            if not isinstance(value, (list, tuple)):
                raise ModelError(f"{source}: {name} must be a list")
            checked[name] = tuple(_number(item, f"{name}[{index}]", source) for index, item in enumerate(value))
        else:
            checked[name] = _number(value, name, source)

    # LENGTHS AND RANGES
    if len(checked["sink_codes"]) != CODES:
        raise ModelError(f"{source}: sink_codes has {len(checked['sink_codes'])} values, {CODES} are needed")
    grid = np.array(checked["noise_freq"])
    for name in ("en", "sink_noise", "sink_noise_full"):
        if len(checked[name]) != grid.size:
            raise ModelError(f"{source}: {name} has {len(checked[name])} values where noise_freq "
                             f"has {grid.size}")
        if min(checked[name]) < 0:
            raise ModelError(f"{source}: {name} holds a negative density")
    if grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ModelError(f"{source}: noise_freq must be positive and strictly ascending")
    if grid[0] > NOISE_SPAN[0] * (1 + SPAN_TOLERANCE) or grid[-1] < NOISE_SPAN[1] * (1 - SPAN_TOLERANCE):
        raise ModelError(f"{source}: noise_freq spans {grid[0]:g} to {grid[-1]:g} Hz, it must cover "
                         f"{NOISE_SPAN[0]:g} Hz to {NOISE_SPAN[1]:g} Hz")
    for name in ("rf", "cf", "a0", "fp1", "fp2"):
        if checked[name] <= 0:
            raise ModelError(f"{source}: {name} is {checked[name]:g}, it must be positive")
    return Channel(**checked)


def save(channel, path):
    with open(path, "w") as handle:
        json.dump(asdict(channel), handle, indent=1)
        handle.write("\n")


def load(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: a JSON object of fields is expected")
    return _validated(values, path)


# BLOCK RESULTS

def _table(path, names):
    """Columns of a wrdata file by header name, the scale first."""
    try:
        table, header = read_columns(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if header is None:
        raise ModelError(f"{path}: no header line, so its columns cannot be named")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} (found {', '.join(header)})")
    return table[:, 0], [table[:, header.index(name)] for name in names]


def _at(freq, values, at_hz, path):
    if not freq[0] <= at_hz <= freq[-1] or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                         f"{at_hz:g} Hz in ascending order")
    return float(np.interp(np.log(at_hz), np.log(freq), values))


def read_feedback(through_path, total_path):
    """rf, cf, and the network's own capacitance from in to vss."""
    freq, (through_re, through_im) = _table(through_path, ["through_re", "through_im"])
    total_freq, (total_im,) = _table(total_path, ["total_im"])
    if total_freq.shape != freq.shape or not np.allclose(total_freq, freq):
        raise ModelError(f"{total_path}: frequencies differ from those of {through_path}")
    if through_re[0] <= 0:
        raise ModelError(f"{through_path}: conductance {through_re[0]:g} S at {freq[0]:g} Hz is not positive")
    omega = 2 * np.pi * AT_HZ
    rf = 1 / through_re[0]
    cf = _at(freq, through_im, AT_HZ, through_path) / omega
    parasitic = _at(freq, total_im - through_im, AT_HZ, total_path) / omega
    if cf <= 0:
        raise ModelError(f"{through_path}: capacitance {cf:g} F at {AT_HZ:g} Hz is not positive")
    return rf, cf, parasitic


def read_amplifier(op_path, ac_path, noise_path):
    """Trip point, x level, a0, fp1, fp2 and the input-referred voltage noise."""
    _, (trip, x_level) = _table(op_path, ["trip_v", "x_v"])
    freq, (gain_re, gain_im) = _table(ac_path, ["gain_re", "gain_im"])
    noise_freq, (en,) = _table(noise_path, ["inoise_spectrum"])

    # The core inverts, so -A starts near zero phase.
    gain = -(gain_re + 1j * gain_im)
    magnitude = np.abs(gain)
    a0 = float(magnitude[0])
    if a0 <= 1 or abs(np.angle(gain[0])) > math.radians(10):
        raise ModelError(f"{ac_path}: gain {gain[0]:.4g} at {freq[0]:g} Hz is not a large inverting gain")
    try:
        fp1 = bandwidth_hz(freq, magnitude, max_reference_hz=freq[0])
    except MeasureError as error:
        raise ModelError(f"{ac_path}: {error}") from None

    # Second pole from the phase at unity gain, beyond what the dominant pole gives
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"{ac_path}: the gain never falls below 1 up to {freq[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = math.log(magnitude[lower]) / math.log(magnitude[lower] / magnitude[upper])
    unity = math.exp(math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower]))
    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[lower] + fraction * (phase[upper] - phase[lower])
    extra = -phase_unity - math.atan(unity / fp1)
    if not 0 < extra < math.pi / 2:
        raise ModelError(f"{ac_path}: phase {math.degrees(phase_unity):.1f} deg at the unity-gain "
                         f"frequency {unity:.4g} Hz does not fit a second pole")
    fp2 = unity / math.tan(extra)

    return {"trip_v": float(trip[0]), "x_v": float(x_level[0]), "a0": a0, "fp1": fp1, "fp2": fp2,
            "noise_freq": noise_freq, "en": en}


def read_input(path):
    """gin at the lowest frequency and cin at 1 kHz, from the admittance of in."""
    freq, (real, imaginary) = _table(path, ["y_re", "y_im"])
    return float(real[0]), _at(freq, imaginary, AT_HZ, path) / (2 * np.pi * AT_HZ)


def read_sink(codes_path, low_path, high_path, noise_freq):
    """Sink current at every code, and its noise at in at codes 3 and 20 on the amplifier's grid."""
    codes, (current,) = _table(codes_path, ["sink_current"])
    if codes.size != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise ModelError(f"{codes_path}: {codes.size} codes where 0..{CODES - 1} are needed")
    densities = []
    for path in (low_path, high_path):
        freq, (density,) = _table(path, ["onoise_spectrum"])
        if freq.shape != noise_freq.shape or not np.allclose(freq, noise_freq, rtol=1e-6):
            raise ModelError(f"{path}: its frequencies differ from the amplifier noise grid")
        densities.append(density)
    # The sense source reads the current into in, which the sink draws out.
    return -current, densities[0], densities[1]


def read_channel(path):
    freq, (zmag,) = _table(path, ["zmag"])
    try:
        return transimpedance_db(freq, zmag, AT_HZ), bandwidth_hz(freq, zmag)
    except MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


# SIMULATION

INCLUDES = {
    "amplifier": ["benches/photodiode.sp"],
    "feedback": [],
    "input": ["benches/photodiode.sp"],
    "sink": [],
    "channel": ["netlist/kontia.sp", "benches/photodiode.sp", "benches/fixture.sp"],
}
OUTPUTS = {
    "amplifier": ["amplifier_op.dat", "amplifier_ac.dat", "amplifier_noise.dat"],
    "feedback": ["feedback_through.dat", "feedback_total.dat"],
    "input": ["input.dat"],
    "sink": ["sink_codes.dat", "sink_noise_3.dat", "sink_noise_20.dat"],
    "channel": ["channel.dat"],
}
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                       r"transient op|unable to open|undefined parameter", re.I)


def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set, so the bench runs only under signoff")
    return {name: os.environ[name] for name in names}


def simulate(name, environment, parameters=None, tag=""):
    """Write the block deck with the corner's header and cells, run ngspice, and check its log.

    Parameters follow the included files, so they override a default that an include sets.
    """
    folder = Path(environment["SIGNOFF_DIR"])
    try:
        lines = (DECKS / f"{name}.sp").read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{DECKS / name}.sp: cannot read ({error.strerror})") from None

    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]]
    includes += [str(ROOT / path) for path in INCLUDES[name]]
    deck = [lines[0]] + [f'.include "{path}"' for path in includes]
    deck += [f".param {key}={value:.12g}" for key, value in (parameters or {}).items()]
    deck += lines[1:]
    path = folder / f"model_{name}{tag}.sp"
    path.write_text("\n".join(deck) + "\n")

    # Old results would hide a run that writes nothing.
    for output in OUTPUTS[name]:
        (folder / output).unlink(missing_ok=True)

    log = folder / f"model_{name}{tag}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
        except FileNotFoundError:
            raise ModelError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{path}: ngspice ran over {NGSPICE_MINUTES} minutes, see {log}") from None
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited {result.returncode}, see {log}")
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_ERROR.search(line)]
    if problems:
        raise ModelError(f"{path}: {problems[0]} (and {len(problems) - 1} more), see {log}")
    return [folder / output for output in OUTPUTS[name]]


def build(environment):
    """The Channel at the corner in hand from its block simulations, and the transistor check."""
    op, ac, noise = simulate("amplifier", environment)
    amplifier = read_amplifier(op, ac, noise)
    levels = {"trip_v": amplifier["trip_v"], "x_v": amplifier["x_v"]}

    rf, cf, parasitic = read_feedback(*simulate("feedback", environment, dict(levels, grange=0)))
    gin, cin = read_input(*simulate("input", environment, levels))
    codes, low, high = read_sink(*simulate("sink", environment, levels), amplifier["noise_freq"])
    if codes[-1] < LSB:
        raise ModelError(f"the sink draws {codes[-1]:.3g} A at code {CODES - 1}, less than one step, "
                         "so the bias reference did not start")

    values = {
        "corner": environment["SIGNOFF_CORNER"], "rf": rf, "cf": cf, "cin": cin + parasitic, "gin": gin,
        "a0": amplifier["a0"], "fp1": amplifier["fp1"], "fp2": amplifier["fp2"],
        "trip_v": amplifier["trip_v"], "sink_codes": codes, "noise_freq": amplifier["noise_freq"],
        "en": amplifier["en"], "sink_noise": low, "sink_noise_full": high,
        "temp_c": float(environment["SIGNOFF_TEMP"]),
    }
    channel = _validated({key: list(value) if isinstance(value, np.ndarray) else value
                          for key, value in values.items()}, "block simulations")
    measured = read_channel(*simulate("channel", environment))

    # 100 KOHM RANGE
    # Only the feedback network changes with g, so the range's channel takes the network's
    # values with g high and keeps every amplifier, input and sink figure.
    high = dict(levels, grange=1)
    rf_high, cf_high, parasitic_high = read_feedback(*simulate("feedback", environment, high, "_100k"))
    channel_100k = replace(channel, rf=rf_high, cf=cf_high, cin=cin + parasitic_high)
    measured_100k = read_channel(*simulate("channel", environment, {"grange": 1}, "_100k"))
    return channel, measured, channel_100k, measured_100k


def response(channel):
    """Transimpedance at 1 kHz in dBohm and -3 dB bandwidth in Hz, on the ac testbench's grid."""
    start, stop, per_decade = SWEEP
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    freq = np.logspace(math.log10(start), math.log10(stop), count)
    magnitude = np.abs(transimpedance(channel, freq))
    try:
        return transimpedance_db(freq, magnitude, AT_HZ), bandwidth_hz(freq, magnitude)
    except MeasureError as error:
        raise ModelError(f"model response: {error}") from None


def comparison(channel, measured, suffix=""):
    """The model against the channel on transistors; suffix names the range in each figure."""
    model_db, bandwidth = response(channel)
    channel_db, channel_bandwidth = measured
    return [
        (f"transimpedance_error{suffix}_db", abs(model_db - channel_db)),
        (f"model_transimpedance{suffix}_db", model_db),
        (f"channel_transimpedance{suffix}_db", channel_db),
        (f"model_bandwidth{suffix}_khz", bandwidth / 1e3),
        (f"channel_bandwidth{suffix}_khz", channel_bandwidth / 1e3),
        (f"model_noise{suffix}_pa", band_input_noise(channel) * 1e12),
    ]


def figures(channel, measured):
    return comparison(channel, measured) + [
        ("model_out_v", output_level(channel, PHOTOCURRENT, CODE)),
        ("rf_mohm", channel.rf / 1e6),
        ("cf_pf", channel.cf * 1e12),
        ("cin_pf", channel.cin * 1e12),
        ("gin_ns", channel.gin * 1e9),
        ("a0_db", 20 * math.log10(channel.a0)),
        ("fp1_hz", channel.fp1),
        ("fp2_khz", channel.fp2 / 1e3),
        ("trip_v", channel.trip_v),
    ]


def figures_100k(channel, measured):
    return comparison(channel, measured, "_100k") + [
        ("rf_100k_kohm", channel.rf / 1e3),
        ("cf_100k_pf", channel.cf * 1e12),
    ]


# COMMAND LINE

def bench():
    environment = _environment()
    channel, measured, channel_100k, measured_100k = build(environment)
    lines = [f"{name} = {value:.6g}" for name, value in
             figures(channel, measured) + figures_100k(channel_100k, measured_100k)]
    save(channel, Path(environment["SIGNOFF_DIR"]) / "model.json")
    save(channel_100k, Path(environment["SIGNOFF_DIR"]) / "model_100k.json")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description="Python model of the kontia channel.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations at the signoff corner, then the model "
                                      "against the channel on transistors")
    parser.parse_args(argv)
    try:
        bench()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
