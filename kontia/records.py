import argparse
import json
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np
from scipy import signal

from kontia import model
from kontia.measure import EYE_PHASES, MIN_BITS_EACH, MeasureError, eye_opening_pct, read_columns
from kontia.overload import heading, rst_table
from kontia.prbs import prbs, spice_number

CONFIG = "signoff/kontia.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUNS = Path("build/records")
DOC = Path("doc/records.rst")
SEED = 31
CHARGE = 1.602176634e-19
CODE_STEP = 100e-9

# PPG RECORDS
PPG_RATE = 192e3  # Hz, about ten times the channel's bandwidth
PPG_TAPS = 2 ** 21  # noise shaping resolution of 0.09 Hz
PPG_CHUNK = 2 ** 22
PPG_SECONDS = 30.0
PPG_BAND = (0.5, 5.0)
RIPPLE = ((100.0, 0.01), (120.0, 0.01))  # lamp flicker in Hz, peak as a fraction of the DC photocurrent
PULSE_HARMONICS = (  # relative amplitude, phase in rad
    (1.0, -1.92),
    (0.43, -2.49),
    (0.53, 2.37),
    (0.26, 0.63),
    (0.085, -0.71),
)
PPG_CASES = (  # DC photocurrent in A, pulse as a fraction of it, beats a minute
    (0.3e-6, 0.001, 40),
    (0.3e-6, 0.001, 180),
    (0.3e-6, 0.02, 40),
    (0.3e-6, 0.02, 180),
    (2e-6, 0.001, 40),
    (2e-6, 0.001, 180),
    (2e-6, 0.02, 40),
    (2e-6, 0.02, 180),
    (1e-6, 0.005, 60),
)

# PRBS RECORDS
BIT_RATE = 3e3
SAMPLES_PER_BIT = 256
PRBS_RATE = BIT_RATE * SAMPLES_PER_BIT
PRBS_TAPS = 2 ** 16  # noise shaping resolution of 12 Hz
PRBS_BITS = 2 ** 20
CHUNK_BITS = 4096
PRBS_T0 = 2e-3
PRBS_EDGE = 1e-6
PRBS_LOW = 0.3e-6
PRBS_HIGH = 0.4e-6
PRBS_CODE = 3
SKIP_BITS = 8
BENCH_STIMULUS = Path("benches/prbs7.inc")
BENCH_STOP = 44.4e-3
COMPARE_RATE = BIT_RATE * 1024


class RecordError(RuntimeError):
    pass


# CHANNEL RESPONSE

def discretise(num, den, rate):
    """Zero-order-hold equivalent of num/den (in s) at the given sample rate, as (b, a) in z."""
    num = np.trim_zeros(np.atleast_1d(np.asarray(num, dtype=float)), "f")
    den = np.trim_zeros(np.atleast_1d(np.asarray(den, dtype=float)), "f")
    if not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
        raise RecordError("the transfer holds a NaN or infinite coefficient")
    if num.size == 0 or den.size < 2:
        raise RecordError("the transfer needs a nonzero numerator and at least one pole")
    if num.size > den.size:
        raise RecordError(f"the transfer has more zeros ({num.size - 1}) than poles ({den.size - 1})")
    if rate <= 0:
        raise RecordError(f"sample rate must be positive, got {rate:g}")

    poles = np.roots(den)
    unstable = poles[poles.real >= 0]
    if unstable.size:
        raise RecordError(f"the transfer has a pole at {unstable[0] / (2 * np.pi):.4g} Hz, "
                          "which is not in the left half plane")

    # The coefficients span some 20 decades in s, so time is scaled to the slowest pole before
    # the matrix exponential.
    scale = np.min(np.abs(poles))
    num = num * scale ** np.arange(num.size - 1, -1, -1)
    den = den * scale ** np.arange(den.size - 1, -1, -1)
    num_z, den_z, _ = signal.cont2discrete((num, den), scale / rate, method="zoh")

    # The hold delays a strictly proper transfer by a sample, which leaves a rounding error
    # in place of the leading zero of the numerator.
    num_z = np.ravel(num_z)
    num_z[np.abs(num_z) < 1e-12 * np.max(np.abs(num_z))] = 0
    return num_z, np.ravel(den_z)


class ChannelFilter:
    """Discrete channel that keeps its state from one chunk to the next, starting at rest."""

    def __init__(self, coefficients):
        self.num, self.den = coefficients
        self.state = np.zeros(max(self.num.size, self.den.size) - 1)

    def __call__(self, chunk):
        output, self.state = signal.lfilter(self.num, self.den, chunk, zi=self.state)
        return output


# NOISE

def noise_kernel(density, rate, taps):
    """Linear-phase FIR that turns unit white noise into noise of the given one-sided density."""
    if taps < 4 or taps % 2:
        raise RecordError(f"the noise kernel needs an even number of taps, at least 4, got {taps}")
    freq = np.fft.rfftfreq(taps, 1 / rate)
    freq[0] = freq[1]  # density held below the first bin
    power = np.asarray(density(freq), dtype=float)
    if power.shape != freq.shape or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise RecordError("the noise density is negative, NaN or of the wrong length")
    return np.roll(np.fft.irfft(np.sqrt(power * rate / 2), taps), taps // 2)


class NoiseSource:
    """Shaped Gaussian noise drawn chunk by chunk, with the convolution tail carried over."""

    def __init__(self, density, rate, taps, rng):
        self.kernel = noise_kernel(density, rate, taps)
        self.rng = rng
        self.tail = np.zeros(taps - 1)
        self(taps)  # warm-up, so the first sample already has the full density

    def __call__(self, count):
        full = signal.oaconvolve(self.rng.standard_normal(count), self.kernel)
        full[:self.tail.size] += self.tail
        self.tail = full[count:].copy()
        return full[:count]


def shot_noise(current, rate, rng):
    """White noise of density 2 q I for every sample of the photocurrent."""
    return rng.standard_normal(current.size) * np.sqrt(CHARGE * rate * np.maximum(current, 0))


def input_density(channel, code, rate):
    """Power density of the channel's input noise, photocurrent shot noise excluded."""
    low, high = channel.noise_freq[0], channel.noise_freq[-1]
    if rate / 2 > high * (1 + 1e-9):
        raise RecordError(f"the model's noise ends at {high:g} Hz, below half the sample rate ({rate / 2:g} Hz)")

    # Below the model's grid the density is held at its lowest point.
    def density(freq):
        return model.input_noise(channel, np.clip(freq, low, high), code) ** 2
    return density


def output_noise_rms(channel, code, current, top, points=20000):
    """Rms output noise from the model's density and shot noise through Zt, up to the top frequency."""
    freq = np.geomspace(channel.noise_freq[0], top, points)
    power = model.input_noise(channel, freq, code) ** 2 + 2 * CHARGE * current
    response = np.abs(model.transimpedance(channel, freq)) ** 2
    return math.sqrt(np.trapezoid(power * response, freq))


# BAND FIGURES

def band_power(values, rate, band):
    """Mean square of the values after an ideal band filter over the whole record."""
    low, high = band
    if not 0 < low < high < rate / 2:
        raise RecordError(f"band {low:g} to {high:g} Hz must lie between 0 and {rate / 2:g} Hz")
    values = np.asarray(values, dtype=float)
    freq = np.fft.rfftfreq(values.size, 1 / rate)
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise RecordError(f"a record of {values.size / rate:g} s has no frequency bin "
                          f"between {low:g} and {high:g} Hz")
    spectrum = np.fft.rfft(values)[inside]
    return 2 * float(np.sum(np.abs(spectrum) ** 2)) / values.size ** 2


def band_snr_db(clean, noisy, rate, band):
    """Power of the clean record in the band over that of the difference, in dB."""
    clean = np.asarray(clean, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    if clean.shape != noisy.shape:
        raise RecordError(f"the clean and noisy records differ in length ({clean.size} and {noisy.size})")
    wanted = band_power(clean, rate, band)
    unwanted = band_power(noisy - clean, rate, band)
    if wanted == 0:
        raise RecordError("the clean record has no power in the band")
    if unwanted == 0:
        raise RecordError("the noisy record equals the clean one, so there is no noise to compare")
    return 10 * math.log10(wanted / unwanted)


# PPG STIMULUS

def _pulse_raw(phase):
    phase = np.asarray(phase, dtype=float)
    return sum(amplitude * np.cos(2 * np.pi * k * phase + angle)
               for k, (amplitude, angle) in enumerate(PULSE_HARMONICS, 1))


PULSE_SPAN = float(np.ptp(_pulse_raw(np.arange(1 << 14) / (1 << 14))))


def pulse_wave(phase):
    """PPG pulse with zero mean and unit peak-to-peak, one period per unit of phase."""
    return _pulse_raw(phase) / PULSE_SPAN


def pulse_band_power(bpm, band):
    """Mean square of pulse_wave at a heart rate, counting the harmonics inside the band."""
    beat = bpm / 60
    return sum((amplitude / PULSE_SPAN) ** 2 / 2
               for k, (amplitude, _) in enumerate(PULSE_HARMONICS, 1) if band[0] <= k * beat <= band[1])


def ppg_current(t, dc, fraction, bpm):
    """Photocurrent falling with each pulse, with lamp flicker on top."""
    current = dc * (1 - fraction * pulse_wave(t * bpm / 60))
    for freq, level in RIPPLE:
        current = current + dc * level * np.sin(2 * np.pi * freq * t)
    return current


def nearest_code(current):
    code = int(round(current / CODE_STEP))
    if not 0 <= code <= 31:
        raise RecordError(f"{current:g} A lies outside the sink's range of codes 0 to 31")
    return code


# PPG RECORD

def ppg_record(channel, dc, fraction, bpm, seconds, rng, rate=PPG_RATE, taps=PPG_TAPS, chunk=PPG_CHUNK):
    """SNR in the PPG band and the noise check of one record through the channel."""
    code = nearest_code(dc)
    response = discretise(*model.transfer(channel), rate)
    clean_filter, noisy_filter = ChannelFilter(response), ChannelFilter(response)
    source = NoiseSource(input_density(channel, code, rate), rate, taps, rng)

    count = int(round(seconds * rate))
    clean = np.empty(count)
    noisy = np.empty(count)
    for start in range(0, count, chunk):
        t = np.arange(start, min(start + chunk, count)) / rate
        current = ppg_current(t, dc, fraction, bpm)
        noise = source(t.size) + shot_noise(current, rate, rng)
        clean[start:start + t.size] = clean_filter(current - dc)
        noisy[start:start + t.size] = noisy_filter(current - dc + noise)

    # Input-referred noise in the band against the model's density
    level = model.output_level(channel, dc, code)
    gain = abs(model.transimpedance(channel, [math.sqrt(PPG_BAND[0] * PPG_BAND[1])])[0])
    width = PPG_BAND[1] - PPG_BAND[0]
    measured = math.sqrt(band_power(noisy - clean, rate, PPG_BAND) / width) / gain
    freq = np.linspace(*PPG_BAND, 1000)
    expected = np.trapezoid(model.input_noise(channel, freq, code) ** 2 + 2 * CHARGE * dc, freq)
    sink = np.trapezoid(model.sink_noise_density(channel, freq, code) ** 2, freq)
    return {
        "dc": dc, "fraction": fraction, "bpm": bpm, "code": code,
        "snr_db": band_snr_db(clean, noisy, rate, PPG_BAND),
        "noise_pa": measured * 1e12, "expected_pa": math.sqrt(expected / width) * 1e12,
        "sink_pct": 100 * sink / expected, "sink_ua": model.sink_current(channel, code) * 1e6,
        "out_low": level + float(noisy.min()), "out_high": level + float(noisy.max()),
    }


# PRBS STIMULUS

def bit_ramp(rate=PRBS_RATE, bit_rate=BIT_RATE, edge=PRBS_EDGE):
    """Share of the new level reached at each sample of a bit."""
    samples = int(round(rate / bit_rate))
    if abs(samples - rate / bit_rate) > 1e-9 * samples:
        raise RecordError(f"{rate:g} Hz is not a whole multiple of {bit_rate:g} bit/s")
    return np.clip(np.arange(samples) / rate / edge, 0, 1)


def prbs_current(bits, previous, ramp, low=PRBS_LOW, high=PRBS_HIGH):
    """Samples of whole bits, each moving from the level of the bit before along the ramp."""
    bits = np.asarray(bits)
    levels = np.where(bits == 1, high, low)
    before = np.concatenate(([previous], levels[:-1]))
    return (before[:, None] + (levels - before)[:, None] * ramp[None, :]).ravel(), levels[-1]


# EYE

class EyeStatistics:
    """Running levels of the eye at measure.eye_opening_pct's sampling phases, for records kept in chunks."""

    def __init__(self, samples_per_bit, phases=EYE_PHASES):
        if samples_per_bit % (2 * phases):
            raise RecordError(f"{samples_per_bit} samples a bit do not put all {phases} phases on samples")
        self.columns = (np.arange(phases) * 2 + 1) * samples_per_bit // (2 * phases)
        self.samples_per_bit = samples_per_bit
        self.count = {1: 0, 0: 0}
        self.total = {value: np.zeros(phases) for value in (0, 1)}
        self.lowest = {value: np.full(phases, np.inf) for value in (0, 1)}
        self.highest = {value: np.full(phases, -np.inf) for value in (0, 1)}
        self.noise_power = np.zeros(phases)

    def add(self, bits, noisy, clean=None):
        """Bits and their output samples, samples_per_bit to a bit."""
        bits = np.asarray(bits)
        samples = np.asarray(noisy).reshape(bits.size, self.samples_per_bit)[:, self.columns]
        for value in (0, 1):
            group = samples[bits == value]
            if group.size:
                self.count[value] += group.shape[0]
                self.total[value] += group.sum(axis=0)
                self.lowest[value] = np.minimum(self.lowest[value], group.min(axis=0))
                self.highest[value] = np.maximum(self.highest[value], group.max(axis=0))
        if clean is not None:
            reference = np.asarray(clean).reshape(bits.size, self.samples_per_bit)[:, self.columns]
            self.noise_power += ((samples - reference) ** 2).sum(axis=0)

    def opening(self):
        """Eye opening in percent as measure.eye_opening_pct gives it, the best phase, and the levels there."""
        for value in (1, 0):
            if self.count[value] < MIN_BITS_EACH:
                raise MeasureError(f"{self.count[value]} bits of value {value}, "
                                   f"at least {MIN_BITS_EACH} are needed")
        means = {value: self.total[value] / self.count[value] for value in (0, 1)}

        # Polarity from the group means, as the TIA inverts
        if means[1].mean() >= means[0].mean():
            inner = self.lowest[1] - self.highest[0]
            spread = means[1] - means[0]
        else:
            inner = self.lowest[0] - self.highest[1]
            spread = means[0] - means[1]
        valid = spread > 0
        if not valid.any():
            raise MeasureError("the levels of 1 and 0 bits do not differ at any sampling phase")
        opening = np.where(valid, 100 * inner / np.where(valid, spread, 1), -np.inf)
        best = int(np.argmax(opening))
        noise = math.sqrt(self.noise_power[best] / (self.count[0] + self.count[1]))
        return float(opening[best]), best, float(spread[best]), noise


# PRBS31 RECORD

def prbs31_record(channel, nbits, rng, rate=PRBS_RATE, taps=PRBS_TAPS, chunk_bits=CHUNK_BITS):
    """Eye opening and SNR at the sampling point of a PRBS31 segment through the channel."""
    if nbits <= SKIP_BITS + 2 * MIN_BITS_EACH:
        raise RecordError(f"{nbits} bits are too few for an eye after the first {SKIP_BITS}")
    bits = np.array(prbs(31, nbits), dtype=np.int8)
    response = discretise(*model.transfer(channel), rate)
    clean_filter, noisy_filter = ChannelFilter(response), ChannelFilter(response)
    source = NoiseSource(input_density(channel, PRBS_CODE, rate), rate, taps, rng)
    ramp = bit_ramp(rate)
    samples_per_bit = ramp.size
    noisy_eye = EyeStatistics(samples_per_bit)
    clean_eye = EyeStatistics(samples_per_bit)

    # Low level until the first bit
    lead = int(round(PRBS_T0 * rate))
    current = np.full(lead, PRBS_LOW)
    clean_filter(current - PRBS_LOW)
    noisy_filter(source(lead) + shot_noise(current, rate, rng))

    previous = PRBS_LOW
    for start in range(0, nbits, chunk_bits):
        chunk = bits[start:start + chunk_bits]
        current, previous = prbs_current(chunk, previous, ramp)
        clean = clean_filter(current - PRBS_LOW)
        noisy = noisy_filter(current - PRBS_LOW + source(current.size) + shot_noise(current, rate, rng))

        keep = max(SKIP_BITS - start, 0)
        if keep < chunk.size:
            offset = keep * samples_per_bit
            noisy_eye.add(chunk[keep:], noisy[offset:], clean[offset:])
            clean_eye.add(chunk[keep:], clean[offset:])

    opening, phase, spread, noise = noisy_eye.opening()
    mean_current = (PRBS_LOW + PRBS_HIGH) / 2
    return {
        "eye_pct": opening, "clean_eye_pct": clean_eye.opening()[0],
        "phase": (phase + 0.5) / EYE_PHASES, "spread_mv": spread * 1e3, "noise_uv": noise * 1e6,
        "snr_db": 20 * math.log10(spread / noise),
        "expected_uv": output_noise_rms(channel, PRBS_CODE, mean_current, rate / 2) * 1e6,
        "grid_uv": output_noise_rms(channel, PRBS_CODE, mean_current, channel.noise_freq[-1]) * 1e6,
        "grid_top": channel.noise_freq[-1],
    }


# AGAINST THE TRANSISTORS

class _StimulusParser(argparse.ArgumentParser):
    def error(self, message):
        raise RecordError(message)


def bench_stimulus(path=BENCH_STIMULUS):
    """PRBS settings and PWL points of the transistor bench's current source."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    command = next((line[1:].strip() for line in lines if line.startswith("*") and "kontia.prbs" in line), None)
    if command is None:
        raise RecordError(f"{path}: no comment line with the kontia.prbs command")
    parser = _StimulusParser(add_help=False)
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--nbits", type=int, default=127)
    for name in ("--rate", "--t0"):
        parser.add_argument(name, type=spice_number, required=True)
    try:
        settings, _ = parser.parse_known_args(shlex.split(command)[3:])
    except RecordError as error:
        raise RecordError(f"{path}: {error} in '{command}'") from None

    text = " ".join(line.lstrip("+") for line in lines if not line.startswith("*"))
    match = re.search(r"PWL\((.*)\)", text, re.IGNORECASE | re.DOTALL)
    if match is None:
        raise RecordError(f"{path}: no PWL( ... ) list")
    try:
        values = np.array([float(word) for word in match.group(1).split()])
    except ValueError:
        raise RecordError(f"{path}: the PWL list holds a word that is not a number") from None
    if values.size < 4 or values.size % 2:
        raise RecordError(f"{path}: {values.size} PWL values do not make time and value pairs")
    times, currents = values[0::2], values[1::2]
    if np.any(np.diff(times) < 0):
        raise RecordError(f"{path}: PWL times go backwards")
    return settings, times, currents


def bench_response(channel, stimulus=BENCH_STIMULUS, rate=COMPARE_RATE):
    """Noise-free model output for the transistor bench's own PRBS stimulus, with its settings and bits."""
    settings, times, currents = bench_stimulus(stimulus)
    t = np.arange(int(round(BENCH_STOP * rate)) + 1) / rate
    current = np.interp(t, times, currents)
    start = currents[0]
    level = model.output_level(channel, start, PRBS_CODE)
    response = level + ChannelFilter(discretise(*model.transfer(channel), rate))(current - start)
    return t, response, settings, prbs(settings.order, settings.nbits)


def compare_with_bench(channel, eye_path, stimulus=BENCH_STIMULUS, rate=COMPARE_RATE):
    """Noise-free model against the transistor waveform over the bench's own bits."""
    table, _ = read_columns(eye_path)
    bench_t, bench_v = table[:, 0], table[:, 1]
    if np.any(np.diff(bench_t) < 0):
        raise RecordError(f"{eye_path}: time does not increase monotonically")
    t, response, settings, bits = bench_response(channel, stimulus, rate)

    end = settings.t0 + len(bits) / settings.rate
    if bench_t[0] > settings.t0 or bench_t[-1] < end:
        raise RecordError(f"{eye_path}: the waveform from {bench_t[0]:g} to {bench_t[-1]:g} s "
                          f"does not cover the bits from {settings.t0:g} to {end:g} s")
    window = (t >= settings.t0) & (t <= end)
    difference = response[window] - np.interp(t[window], bench_t, bench_v)
    offset = float(difference.mean())
    residual = difference - offset
    return {
        "bench_eye_pct": eye_opening_pct(bench_t, bench_v, bits, settings.rate, settings.t0, SKIP_BITS),
        "model_eye_pct": eye_opening_pct(t, response, bits, settings.rate, settings.t0, SKIP_BITS),
        "offset_mv": offset * 1e3,
        "rms_mv": float(np.sqrt(np.mean(residual ** 2))) * 1e3,
        "largest_mv": float(np.max(np.abs(residual))) * 1e3,
    }


# SIGNOFF RUNS

def sim_command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(RUNS / f"{bench}_{corner}")]


def run_folder(bench, corner):
    return RUNS / f"{bench}_{corner}" / "spec" / bench / corner


def simulate(bench, corner, reuse):
    """Signoff's figure line for one bench at one corner, the seconds it took, and its failure or None."""
    if reuse:
        return None, None, None
    began = time.monotonic()
    try:
        result = subprocess.run(sim_command(bench, corner), capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("signoff is not on the PATH, so nothing was simulated") from None
    seconds = time.monotonic() - began

    output = (result.stdout + result.stderr).strip().splitlines()
    figures = next((line for line in output if line.startswith(f"{bench} {corner}:")), None)
    failure = None
    if result.returncode != 0:
        last = output[-1] if output else "no output"
        failure = f"{shlex.join(sim_command(bench, corner))} exited {result.returncode} ({last})"
    return figures, seconds, failure


def load_channel(corner):
    path = run_folder("model", corner) / "model.json"
    try:
        return model.load(path)
    except model.ModelError as error:
        raise RecordError(f"{error} (written by {shlex.join(sim_command('model', corner))})") from None


def prepare(corner, args, run, result):
    """The channel of a corner from a fresh or reused model bench, or None after a failure."""
    figures, run["model_seconds"], failure = simulate("model", corner, args.reuse)
    result["model_figures"][corner] = figures
    if failure:
        result["failures"].append(f"{corner}: {failure}")
        return None
    try:
        return load_channel(corner)
    except RecordError as error:
        result["failures"].append(f"{corner}: {error}")
        return None


# NOTE

def _replace_section(text, title, body):
    """The note with the section of that title replaced, or added at the end."""
    pattern = re.compile(rf"^{re.escape(title)}\n-+\n.*?(?=^\S[^\n]*\n-+\n|\Z)", re.MULTILINE | re.DOTALL)
    section = f"{heading(title)}\n\n{body.strip()}\n\n"
    if pattern.search(text):
        return pattern.sub(lambda _: section, text, count=1)
    return text.rstrip("\n") + "\n\n" + section


NOTE_HEAD = """Long records through the channel model
======================================

The Python model of kontia (``kontia/model.py``) gives the transimpedance Zt(s) of the
channel from the feedback network, the input capacitance and conductance, and the two-pole
open-loop gain, and the input-referred noise density from the amplifier's voltage noise,
Rf and the sink. Its parameters come from block simulations at each corner, with every leaf
cell extracted from its layout. Two record
types run through it outside CI, because they are far too long for ngspice.

Every record is driven through the zero-order-hold equivalent of Zt(s), run in chunks that
carry the filter state, from the operating point of its DC photocurrent and code. Noise is a
Gaussian current added at the input. Its density is the model's input noise (an estimate
from .noise, held at its lowest value below the model's grid) plus the photocurrent's own
shot noise 2 q Iph, taken from the instantaneous photocurrent. The shaped part comes from a
linear-phase FIR whose response equals the density at every bin of its length. All noise is
drawn from numpy's default generator, seeded with the record's seed, the corner's index and
the case's index.

"""


def reflow(text, width=96):
    """Plain paragraphs filled to the width, with tables, lists and headings left alone."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.strip("\n").splitlines()
        plain = lines and not any(line.startswith(("=", "-", "~", " ")) or set(line) <= set("=-~ ")
                                  for line in lines)
        blocks.append(textwrap.fill(" ".join(lines), width, break_long_words=False, break_on_hyphens=False)
                      if plain else "\n".join(lines))
    return "\n\n".join(blocks)


def write_note(title, body, path=DOC):
    """Replace one section of the note and its opening, keeping the other section."""
    text = path.read_text() if path.exists() else ""
    first = re.search(r"^\S[^\n]*\n-+\n", text, re.MULTILINE) if text.startswith(NOTE_HEAD.split("\n")[0]) else None
    text = NOTE_HEAD + (text[first.start():] if first else "")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_replace_section(text, title, reflow(body)).rstrip("\n") + "\n")


NOISE_HEADER = ("Corner", "0.3 uA, record / model", "2 uA, record / model", "Sink share (%)",
                "Sink at code 20 (uA)", "out (V)", "Model bench (s)", "Records (s)")
EYE_HEADER = ("Corner", "Eye (%)", "Noise-free eye (%)", "1 less 0 (mV)", "Noise (uV rms)", "Expected (uV rms)",
              "Whole grid (uV rms)", "SNR (dB)", "Phase (bit)", "Model bench (s)", "Record (s)")
COMPARE_HEADER = ("Corner", "Transistors eye (%)", "Model eye (%)", "Offset (mV)", "Rms difference (mV)",
                  "Largest difference (mV)", "Bench (s)")


def _seconds(value):
    if value is None:
        return "not run"
    return f"{value:.0f}" if value >= 1 else f"{value:.1f}"


def _cell(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def ppg_body(result):
    cases = [f"{dc * 1e6:g} uA (code {nearest_code(dc)}), {fraction * 100:g} %, {bpm}/min"
             for dc, fraction, bpm in PPG_CASES]
    snr_rows = []
    for index, case in enumerate(cases):
        row = [case]
        for corner in result["corners"]:
            records = result["runs"].get(corner, {}).get("records")
            row.append(_cell(records[index]["snr_db"]) if records else "failed")
        snr_rows.append(row)

    noise_rows = []
    for corner in result["corners"]:
        run = result["runs"].get(corner, {})
        records = run.get("records")
        if not records:
            noise_rows.append([corner] + ["failed"] * (len(NOISE_HEADER) - 1))
            continue
        low = next(record for record in records if record["dc"] == PPG_CASES[0][0])
        high = next(record for record in records if record["dc"] == PPG_CASES[4][0])
        swing = (f"{min(record['out_low'] for record in records):.3f} to "
                 f"{max(record['out_high'] for record in records):.3f}")
        noise_rows.append([corner, f"{low['noise_pa']:.2f} / {low['expected_pa']:.2f}",
                           f"{high['noise_pa']:.2f} / {high['expected_pa']:.2f}",
                           f"{low['sink_pct']:.0f} / {high['sink_pct']:.0f}", f"{high['sink_ua']:.3f}", swing,
                           _seconds(run["model_seconds"]), _seconds(run["record_seconds"])])

    seconds = result["seconds"]
    cycles = [bpm / 60 * seconds for _, _, bpm in PPG_CASES] + [freq * seconds for freq, _ in RIPPLE]
    if all(abs(count - round(count)) < 1e-6 for count in cycles):
        whole = "holds a whole number of beats and flicker periods"
    else:
        whole = "does not hold a whole number of beats and flicker periods, so some power leaks out of the band"
    bins = int(np.floor(PPG_BAND[1] * seconds) - np.ceil(PPG_BAND[0] * seconds)) + 1
    gap = 10 * math.log10(pulse_band_power(PPG_CASES[0][2], PPG_BAND) / pulse_band_power(PPG_CASES[1][2], PPG_BAND))

    text = f"""Each PPG record is {result['seconds']:g} s of photocurrent at a DC level with the code that cancels
it (the nearest code at 100 nA a step). The pulse lowers the photocurrent at every beat by
the stated fraction of the DC level, peak to peak, at a constant heart rate. Its shape is a
sum of five harmonics of the heart rate, with relative amplitudes 1, 0.43, 0.53, 0.26 and
0.085 and phases -1.92, -2.49, 2.37, 0.63 and -0.71 rad. This gives a systolic peak at 0.22
of the beat, a dicrotic notch at 0.38 and a second peak of 0.46 at 0.49. Lamp flicker adds
sines at 100 Hz and 120 Hz, each with a peak of 1 % of the DC level.

The SNR is the power of the noise-free output in the band from {PPG_BAND[0]:g} to {PPG_BAND[1]:g} Hz
over the power of the noisy output less the noise-free one in the same band. The band is an
ideal filter applied in the frequency domain over the whole record, so it holds the
fundamental at every heart rate and removes the flicker. Every record is {seconds:g} s
long and {whole}. It is sampled at {PPG_RATE / 1e3:g} kHz with a noise kernel of {PPG_TAPS} taps
({PPG_RATE / PPG_TAPS:.2f} Hz a bin).

{rst_table(["DC, pulse, heart rate", *(f"{corner} (dB)" for corner in result['corners'])], snr_rows)}

At {PPG_CASES[1][2]} per minute only the fundamental lies in the band, which puts the SNR
{gap:.1f} dB below that at {PPG_CASES[0][2]} per minute for the same noise. The band holds {bins}
bins of the record, so the noise power of one record scatters by about
{100 / math.sqrt(bins):.0f} % ({10 * math.log10(1 + 1 / math.sqrt(bins)):.1f} dB) from one record to the next.

As a check of the noise, the table below gives the input-referred noise of the records in the
band against the model's density plus shot noise averaged over the band, in pA/rtHz, at the
lowest and highest DC level, and the share of the sink's noise in the model's power at both
levels. It also gives the sink current at code 20, whose error sets most of the spread of
the output range over every record (noise included), and the run time of the model bench and
of the records at each corner. Note that the model is linear, so the output range says
nothing about clipping.

{rst_table(NOISE_HEADER, noise_rows)}
"""
    return text + _how_made(result)


def prbs31_body(result):
    rows, compare_rows = [], []
    for corner in result["corners"]:
        run = result["runs"].get(corner, {})
        record = run.get("record")
        if record:
            rows.append([corner, f"{record['eye_pct']:.2f}", f"{record['clean_eye_pct']:.3f}",
                         f"{record['spread_mv']:.1f}", f"{record['noise_uv']:.0f}",
                         f"{record['expected_uv']:.0f}", f"{record['grid_uv']:.0f}", f"{record['snr_db']:.1f}",
                         f"{record['phase']:.2f}", _seconds(run.get("model_seconds")),
                         _seconds(run["record_seconds"])])
        else:
            rows.append([corner] + ["failed"] * (len(EYE_HEADER) - 1))
        compare = run.get("compare")
        if compare:
            compare_rows.append([corner, f"{compare['bench_eye_pct']:.3f}", f"{compare['model_eye_pct']:.3f}",
                                 f"{compare['offset_mv']:+.1f}", f"{compare['rms_mv']:.2f}",
                                 f"{compare['largest_mv']:.2f}", _seconds(run.get("bench_seconds"))])
        else:
            compare_rows.append([corner] + ["failed"] * (len(COMPARE_HEADER) - 1))

    nbits = result["nbits"]
    left_out = ""
    measured = {corner: run["record"] for corner, run in result["runs"].items() if run.get("record")}
    if measured:
        corner, record = max(measured.items(), key=lambda item: item[1]["grid_uv"] / item[1]["noise_uv"])
        scale = record["grid_uv"] / record["noise_uv"]
        left_out = (f"The sample rate leaves out most at {corner}, where the whole grid gives {scale:.2f} times "
                    f"the noise of the record. If the eye closed in proportion, it would open to about "
                    f"{100 - (100 - record['eye_pct']) * scale:.2f} % there.")
    text = f"""The segment is the first {nbits} bits of the 2^31-1 PRBS (x^31 + x^28 + 1, every stage
set at the start) at 3 kbit/s, {nbits / BIT_RATE:.1f} s in all. The photocurrent moves between 0.3
and 0.4 uA with 1 us edges from 2 ms on, and code 3 cancels the low level, as in the
transistor ``prbs`` bench. The record is sampled at {PRBS_RATE / 1e3:g} kHz ({SAMPLES_PER_BIT} samples a
bit) with a noise kernel of {PRBS_TAPS} taps ({PRBS_RATE / PRBS_TAPS:.1f} Hz a bin), so noise above
{PRBS_RATE / 2e3:g} kHz is left out.

The eye opening is that of the measurement module (64 sampling phases, the first 8 bits left
out), built up chunk by chunk on the noisy output. The levels of 1 and 0 bits are the means
at the best phase. The SNR is their difference over the rms noise at that phase (the noisy
output less the noise-free one). The expected noise is the model's density with the shot
noise of the mean photocurrent, integrated through Zt up to half the sample rate, and the
same integral over the whole of the model's noise grid shows what the sample rate leaves out.
The run times are those of the model bench and of the record at each corner.

{rst_table(EYE_HEADER, rows)}

{left_out}

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 127 bits of the segment are not the PRBS7 pattern of the transistor ``prbs`` bench,
so the comparison drives the noise-free model with the bench's own stimulus, the PWL list of
``benches/prbs7.inc``, at {COMPARE_RATE / 1e6:g} MHz. The bench's ``eye.dat`` is interpolated onto
the model's time points over the 127 bits. The DC offset is the mean of the model less the
transistors, which is removed before the rms and the largest difference are taken. Both eye
openings come from the measurement module with the first 8 bits left out. The transistor
bench simulates every leaf cell extracted from its layout. Its run time is given for each corner.

{rst_table(COMPARE_HEADER, compare_rows)}
"""
    return text + _how_made(result)


def _how_made(result):
    commands = [f"- ``{shlex.join(result['command'])}``"]
    if result["reuse"]:
        text = ("\nThe benches were not run again for these figures. The first command below read the run "
                "folders that the others had left under ``build/records`` in an earlier run:\n\n")
    else:
        text = ("\nThe figures were made by the first command below, which ran the benches listed after it "
                "before the records:\n\n")
    for corner in result["corners"]:
        commands.append(f"- ``{shlex.join(sim_command('model', corner))}``")
    if result["kind"] == "prbs31":
        for corner in result["corners"]:
            commands.append(f"- ``{shlex.join(sim_command('prbs', corner))}``")
    text += "\n".join(commands) + "\n\n"
    source = ("Every figure comes from the model, with parameters from block simulations with every "
              "leaf cell extracted")
    if result["kind"] == "prbs31":
        source += (", except the transistor eye and waveform, which come from the channel with every leaf "
                   "cell extracted")
    text += (f"{source}. The seed is {result['seed']}, and the whole run took "
             f"{_seconds(result['seconds_total'])} s of wall clock on one core.\n")
    figures = [f"- {corner}: ``{line}``" for corner, line in result.get("model_figures", {}).items() if line]
    if figures:
        text += "\nThe model bench printed:\n\n" + "\n".join(figures) + "\n"
    if result["failures"]:
        text += "\nThe run did not give every figure:\n\n"
        text += "\n".join(f"- {failure}" for failure in result["failures"]) + "\n"
    return text


# COMMAND LINE

def _corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"corners must be among {', '.join(CORNERS)}, got '{text}'")
    return names


def _positive(kind):
    def convert(text):
        try:
            value = kind(spice_number(text))
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        if value <= 0:
            raise argparse.ArgumentTypeError(f"must be positive, got {text}")
        return value
    return convert


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kontia.records",
                                     description="Long PPG and PRBS31 records through the channel model.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    ppg = kinds.add_parser("ppg", help="synthetic PPG records and their SNR")
    ppg.add_argument("--seconds", type=_positive(float), default=PPG_SECONDS, help="length of every record")
    prbs31 = kinds.add_parser("prbs31", help="a PRBS31 segment, its eye and SNR, and the transistor bench")
    prbs31.add_argument("--bits", type=_positive(int), default=PRBS_BITS, help="length of the segment")
    for sub in (ppg, prbs31):
        sub.add_argument("--seed", type=int, default=SEED)
        sub.add_argument("--corners", type=_corner_list, default=list(CORNERS), help="comma-separated")
        sub.add_argument("--reuse", action="store_true",
                         help="read the run folders under build/records instead of simulating again")
        sub.add_argument("--doc", type=Path, default=DOC)
    return parser.parse_args(argv)


def run_ppg(args, result):
    for corner in args.corners:
        run = result["runs"].setdefault(corner, {})
        channel = prepare(corner, args, run, result)
        if channel is None:
            continue

        began = time.monotonic()
        records = []
        try:
            for case, (dc, fraction, bpm) in enumerate(PPG_CASES):
                rng = np.random.default_rng([args.seed, CORNERS.index(corner), case])
                record = ppg_record(channel, dc, fraction, bpm, args.seconds, rng)
                records.append(record)
                print(f"ppg {corner}: {dc * 1e6:g} uA, {fraction * 100:g} %, {bpm}/min, code {record['code']}: "
                      f"snr {record['snr_db']:.1f} dB, noise {record['noise_pa']:.3f} pA/rtHz "
                      f"(model {record['expected_pa']:.3f}), out {record['out_low']:.3f} to {record['out_high']:.3f} V",
                      flush=True)
        except (RecordError, model.ModelError) as error:
            result["failures"].append(f"{corner}: {error}")
        else:
            run["records"] = records
        run["record_seconds"] = time.monotonic() - began
        print(f"ppg {corner}: {len(records)} records of {args.seconds:g} s in {run['record_seconds']:.0f} s", flush=True)


def run_prbs31(args, result):
    for corner in args.corners:
        run = result["runs"].setdefault(corner, {})
        channel = prepare(corner, args, run, result)
        if channel is None:
            continue

        began = time.monotonic()
        try:
            rng = np.random.default_rng([args.seed, CORNERS.index(corner)])
            record = prbs31_record(channel, args.bits, rng)
            run["record"] = record
            print(f"prbs31 {corner}: {args.bits} bits, eye {record['eye_pct']:.2f} % "
                  f"(noise-free {record['clean_eye_pct']:.3f} %), snr {record['snr_db']:.1f} dB, "
                  f"noise {record['noise_uv']:.0f} uV rms (model {record['expected_uv']:.0f})", flush=True)
        except (RecordError, MeasureError, model.ModelError) as error:
            result["failures"].append(f"{corner}: PRBS31 record: {error}")
        run["record_seconds"] = time.monotonic() - began

        _, run["bench_seconds"], failure = simulate("prbs", corner, args.reuse)
        if failure:
            result["failures"].append(f"{corner}: {failure}")
            continue
        try:
            compare = compare_with_bench(channel, run_folder("prbs", corner) / "eye.dat")
            run["compare"] = compare
            print(f"prbs {corner}: eye transistors {compare['bench_eye_pct']:.3f} %, model "
                  f"{compare['model_eye_pct']:.3f} %, offset {compare['offset_mv']:+.1f} mV, difference "
                  f"{compare['rms_mv']:.2f} mV rms, {compare['largest_mv']:.2f} mV largest", flush=True)
        except (RecordError, MeasureError, model.ModelError) as error:
            result["failures"].append(f"{corner}: comparison with the prbs bench: {error}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse(argv)
    began = time.monotonic()
    result = {"kind": args.kind, "command": ["python3", "-m", "kontia.records", *argv], "seed": args.seed,
              "corners": args.corners, "reuse": args.reuse, "runs": {}, "model_figures": {}, "failures": []}
    try:
        if args.kind == "ppg":
            result["seconds"] = args.seconds
            print(f"ppg: {len(PPG_CASES)} records of {args.seconds:g} s at each corner, seed {args.seed}",
                  flush=True)
            run_ppg(args, result)
        else:
            result["nbits"] = args.bits
            print(f"prbs31: first {args.bits} bits of PRBS31 at each corner, seed {args.seed}", flush=True)
            run_prbs31(args, result)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    result["seconds_total"] = time.monotonic() - began

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{args.kind}.json").write_text(json.dumps(result, indent=1))
    if args.kind == "ppg":
        write_note("PPG records", ppg_body(result), args.doc)
    else:
        write_note("PRBS31 segment", prbs31_body(result), args.doc)
    print(f"{args.kind}: {result['seconds_total']:.0f} s in all, wrote {args.doc}")
    for failure in result["failures"]:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
