import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kontia.measure import (MeasureError, band_noise, bandwidth_hz, eye_opening_pct,
                            read_columns, transimpedance_db)
from kontia.prbs import main as prbs_main
from kontia.prbs import prbs, pwl, spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

R = 1e6
RATE = 3000.0
T0 = 2e-3


def log_sweep(start=1.0, stop=10e6, per_decade=20):
    decades = math.log10(stop / start)
    return start * np.logspace(0, decades, int(round(decades * per_decade)) + 1)


def one_pole(freq, corner):
    return R / np.sqrt(1 + (freq / corner) ** 2)


def one_pole_bandwidth(corner, reference_hz=1.0):
    # |Z| falls to |Z(reference)|/sqrt(2) where 1 + x^2 = 2 (1 + x0^2)
    return corner * math.sqrt(1 + 2 * (reference_hz / corner) ** 2)


def second_order(freq, natural, quality):
    y = (freq / natural) ** 2
    return R / np.sqrt((1 - y) ** 2 + y / quality ** 2)


def second_order_bandwidth(natural, quality, reference_hz=1.0):
    y0 = (reference_hz / natural) ** 2
    denominator = (1 - y0) ** 2 + y0 / quality ** 2
    b = 2 - 1 / quality ** 2
    y = (b + math.sqrt(b * b - 4 * (1 - 2 * denominator))) / 2
    return natural * math.sqrt(y)


# TRANSIMPEDANCE AND BANDWIDTH

@pytest.mark.parametrize("corner", [18e3, 4.7e3])
@pytest.mark.parametrize("descending", [False, True])
def test_one_pole(corner, descending):
    freq = log_sweep()
    zmag = one_pole(freq, corner)
    if descending:
        freq, zmag = freq[::-1], zmag[::-1]

    exact_db = 20 * math.log10(R / math.sqrt(1 + (1e3 / corner) ** 2))
    assert transimpedance_db(freq, zmag) == pytest.approx(exact_db, abs=1e-3)
    assert bandwidth_hz(freq, zmag) == pytest.approx(one_pole_bandwidth(corner), rel=5e-3)


def test_order_gives_identical_numbers():
    freq = log_sweep()
    zmag = one_pole(freq, 18e3)
    assert bandwidth_hz(freq[::-1], zmag[::-1]) == bandwidth_hz(freq, zmag)
    assert transimpedance_db(freq[::-1], zmag[::-1]) == transimpedance_db(freq, zmag)


def test_shuffled_sweep_is_sorted():
    freq = log_sweep()
    zmag = one_pole(freq, 18e3)
    order = np.random.default_rng(1).permutation(freq.size)
    assert bandwidth_hz(freq[order], zmag[order]) == bandwidth_hz(freq, zmag)


def test_one_pole_tight_enough_to_catch_slips():
    freq = log_sweep()
    exact = one_pole_bandwidth(18e3)
    assert bandwidth_hz(freq, one_pole(freq, 36e3)) != pytest.approx(exact, rel=5e-3)
    assert bandwidth_hz(freq, one_pole(freq, 9e3)) != pytest.approx(exact, rel=5e-3)


@pytest.mark.parametrize("descending", [False, True])
def test_peaking_before_the_fall(descending):
    freq = log_sweep()
    zmag = second_order(freq, 15e3, 2.0)
    assert zmag.max() > 1.9 * zmag[0]
    if descending:
        freq, zmag = freq[::-1], zmag[::-1]
    assert bandwidth_hz(freq, zmag) == pytest.approx(second_order_bandwidth(15e3, 2.0), rel=5e-3)


def test_crossing_on_a_sweep_point():
    freq = np.array([10.0, 100.0, 1e3, 10e3, 20e3, 40e3])
    zmag = np.array([1e6, 1e6, 1e6, 1e6, 1e6 / math.sqrt(2) * (1 - 1e-12), 1e5])
    assert bandwidth_hz(freq, zmag) == pytest.approx(20e3, rel=1e-9)


def test_reference_is_the_lowest_frequency():
    # 6 dB drop from 10 to 100 Hz, so the -3 dB point lies halfway in log frequency
    freq = np.array([10.0, 100.0, 1e3, 10e3, 40e3])
    zmag = np.array([2e6, 1e6, 1e6, 1e6, 1e6])
    assert bandwidth_hz(freq, zmag) == pytest.approx(10 ** 1.5, rel=1e-9)


def test_transimpedance_between_points():
    freq = np.array([10.0, 100.0, 10e3, 100e3])
    zmag = np.array([1e6, 1e6, 1e5, 1e4])
    # halfway in log frequency from 120 dB to 100 dB
    assert transimpedance_db(freq, zmag) == pytest.approx(110.0, abs=1e-9)
    assert transimpedance_db(freq, zmag, at_hz=50e3) == pytest.approx(100 - 20 * math.log10(5), abs=1e-9)


@pytest.mark.parametrize("freq, zmag, message", [
    ([1e3, 1e4, 1e5], [1e6, 1e6, 1e5], "does not reach the passband"),
    ([1.0, 1e3, 1e4], [1e6, 1e6, 9e5], "never falls"),
    ([1.0, 1e3, 1e3, 1e5], [1e6, 1e6, 1e6, 1e5], "appears twice"),
    ([0.0, 1e3, 1e5], [1e6, 1e6, 1e5], "non-positive frequency"),
    ([-1.0, 1e3, 1e5], [1e6, 1e6, 1e5], "non-positive frequency"),
    ([1.0, 1e3, 1e5], [1e6, 0.0, 1e5], "non-positive magnitude"),
    ([1.0, 1e3, 1e5], [1e6, np.nan, 1e5], "NaN or inf"),
    ([1.0, 1e3, np.inf], [1e6, 1e6, 1e5], "NaN or inf"),
    ([1.0], [1e6], "at least 2"),
    ([1.0, 1e3], [1e6], "same length"),
])
def test_bandwidth_rejects(freq, zmag, message):
    with pytest.raises(MeasureError, match=message):
        bandwidth_hz(freq, zmag)


def test_transimpedance_needs_1khz_in_the_sweep():
    with pytest.raises(MeasureError, match="does not cover 1000 Hz"):
        transimpedance_db([1.0, 10.0, 100.0, 500.0], [1e6, 1e6, 1e6, 1e6])
    with pytest.raises(MeasureError, match="does not cover 1000 Hz"):
        transimpedance_db([2e3, 1e4], [1e6, 1e6])


# BAND NOISE

def test_constant_density_is_itself():
    freq = log_sweep()
    assert band_noise(freq, np.full(freq.size, 3e-13)) == pytest.approx(3e-13, rel=1e-12)


@pytest.mark.parametrize("per_decade", [20, 7])
def test_flicker_density(per_decade):
    k = 4e-24  # A^2
    freq = log_sweep(per_decade=per_decade)
    density = np.sqrt(k / freq)
    exact = math.sqrt(k * math.log(10e3 / 500) / (10e3 - 500))
    assert band_noise(freq, density) == pytest.approx(exact, rel=1e-3)
    assert band_noise(freq[::-1], density[::-1]) == pytest.approx(exact, rel=1e-3)


def test_band_edges_are_honoured():
    freq = np.unique(np.concatenate((log_sweep(), [500.0, 10e3])))
    inside = (freq >= 500) & (freq <= 10e3)
    density = np.where(inside, 1e-13, 1e-10)
    assert band_noise(freq, density) == pytest.approx(1e-13, rel=1e-9)


def test_step_inside_the_band():
    # 1e-13 up to 2 kHz and 3e-13 above, with the step between two close points
    freq = np.unique(np.concatenate((log_sweep(), [2e3, 2e3 * (1 + 1e-9)])))
    density = np.where(freq <= 2e3, 1e-13, 3e-13)
    exact = math.sqrt((1e-26 * 1.5e3 + 9e-26 * 8e3) / 9.5e3)
    assert band_noise(freq, density) == pytest.approx(exact, rel=1e-6)


def test_other_band():
    freq = log_sweep()
    density = np.where(freq < 1e3, 1e-10, 2e-13)
    assert band_noise(freq, density, f_lo=1e3, f_hi=1e5) == pytest.approx(2e-13, rel=1e-9)


def test_band_edge_missed_by_rounding_only():
    freq = np.array([100.0, 1e3, 10e3 * (1 - 1e-12)])
    assert band_noise(freq, np.full(3, 1e-13)) == pytest.approx(1e-13, rel=1e-12)


@pytest.mark.parametrize("freq, density, message", [
    ([100.0, 1e3, 5e3], [1e-13] * 3, "does not cover the band edge 10000 Hz"),
    ([600.0, 1e3, 1e5], [1e-13] * 3, "does not cover the band edge 500 Hz"),
    ([100.0, 1e3, 1e5], [1e-13, -1e-13, 1e-13], "negative noise density"),
    ([100.0, 1e3, 1e5], [1e-13, np.nan, 1e-13], "NaN or inf"),
])
def test_band_noise_rejects(freq, density, message):
    with pytest.raises(MeasureError, match=message):
        band_noise(freq, density)


def test_band_noise_rejects_a_reversed_band():
    with pytest.raises(MeasureError, match="not a positive, increasing range"):
        band_noise(log_sweep(), np.ones(log_sweep().size), f_lo=10e3, f_hi=500)


# EYE

def prbs_waveform(bits, tau, one, zero, offsets=None, delay_bits=0.0, points_per_bit=40):
    """First-order response to the bits, with an optional offset added to chosen bits."""
    period = 1.0 / RATE
    offsets = offsets or {}
    targets = [(one if bit else zero) + offsets.get(index, 0.0) for index, bit in enumerate(bits)]

    start = T0 + delay_bits * period
    times = [0.0, start / 2]
    values = [zero, zero]
    level = zero
    for index, target in enumerate(targets):
        # A point just after the edge keeps linear interpolation from smearing a fast edge
        elapsed = np.concatenate(([0.0, 1e-4], np.arange(1, points_per_bit) / points_per_bit)) * period
        times.extend(start + index * period + elapsed)
        values.extend(target + (level - target) * np.exp(-elapsed / tau))
        level = target + (level - target) * math.exp(-period / tau)
    times.append(start + len(bits) * period)
    values.append(level)
    return np.array(times), np.array(values)


def after_skip_counts(bits, skip=8):
    used = bits[skip:]
    return used.count(1), used.count(0)


@pytest.mark.parametrize("one, zero", [(1.0, 0.0), (0.55, 0.95)])
def test_eye_fast_response_is_fully_open(one, zero):
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=one, zero=zero)
    assert eye_opening_pct(t, v, bits, RATE, T0) == pytest.approx(100.0, abs=1e-9)


def test_eye_takes_the_best_phase():
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=0.05 / RATE, one=0.5, zero=0.9, delay_bits=0.3)
    assert eye_opening_pct(t, v, bits, RATE, T0) > 99.99
    assert eye_opening_pct(t, v, bits, RATE, T0, phases=1) < 99.0


def test_eye_with_offsets():
    bits = prbs(7, 127)
    ones, zeros = after_skip_counts(bits)
    one_index = bits.index(1, 40)
    zero_index = bits.index(0, 40)
    offsets = {one_index: -0.2, zero_index: 0.1}
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0, offsets=offsets)

    exact = 100 * (0.8 - 0.1) / ((1 - 0.2 / ones) - 0.1 / zeros)
    assert eye_opening_pct(t, v, bits, RATE, T0) == pytest.approx(exact, rel=1e-9)


def test_eye_with_offsets_inverted():
    bits = prbs(7, 127)
    ones, zeros = after_skip_counts(bits)
    offsets = {bits.index(1, 40): 0.08, bits.index(0, 40): -0.04}
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=0.5, zero=0.9, offsets=offsets)

    inner = (0.9 - 0.04) - (0.5 + 0.08)
    spread = (0.9 - 0.04 / zeros) - (0.5 + 0.08 / ones)
    assert eye_opening_pct(t, v, bits, RATE, T0) == pytest.approx(100 * inner / spread, rel=1e-9)


def test_offsets_before_skip_are_ignored():
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0, offsets={2: 5.0, 7: -5.0})
    assert eye_opening_pct(t, v, bits, RATE, T0) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("one, zero, offset", [(1.0, 0.0, -1.3), (0.5, 0.9, 0.52)])
def test_closed_eye_is_negative(one, zero, offset):
    bits = prbs(7, 127)
    ones, zeros = after_skip_counts(bits)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=one, zero=zero, offsets={bits.index(1, 40): offset})

    # the polarity signs cancel in the ratio
    swing = one - zero
    exact = 100 * (swing + offset) / (swing + offset / ones)
    opening = eye_opening_pct(t, v, bits, RATE, T0)
    assert opening < 0
    assert opening == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("one, zero", [(1.0, 0.0), (0.55, 0.95)])
def test_slow_response_closes_the_eye(one, zero):
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=3.0 / RATE, one=one, zero=zero)
    assert eye_opening_pct(t, v, bits, RATE, T0) < 0


def test_eye_rejects_short_waveform():
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0)
    keep = t < T0 + 100 / RATE
    with pytest.raises(MeasureError, match="does not cover bits 8 to 126"):
        eye_opening_pct(t[keep], v[keep], bits, RATE, T0)
    keep = t > T0 + 20 / RATE
    with pytest.raises(MeasureError, match="does not cover"):
        eye_opening_pct(t[keep], v[keep], bits, RATE, T0)


def test_eye_rejects_equal_bits():
    bits = [1] * 127
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0)
    with pytest.raises(MeasureError, match="are 1"):
        eye_opening_pct(t, v, bits, RATE, T0)


def test_eye_rejects_too_few_bits():
    bits = prbs(7, 30)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0)
    with pytest.raises(MeasureError, match="at least 16 are needed"):
        eye_opening_pct(t, v, bits, RATE, T0)


def test_eye_rejects_flat_waveform():
    bits = prbs(7, 127)
    t = np.linspace(0, T0 + 128 / RATE, 1000)
    with pytest.raises(MeasureError, match="do not differ"):
        eye_opening_pct(t, np.full(t.size, 0.7), bits, RATE, T0)


def test_eye_rejects_time_going_back():
    bits = prbs(7, 127)
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=1.0, zero=0.0)
    t[500], t[501] = t[501], t[500]
    with pytest.raises(MeasureError, match="monotonically"):
        eye_opening_pct(t, v, bits, RATE, T0)


# READER

def test_reader_without_header(tmp_path):
    path = tmp_path / "plain.dat"
    path.write_text("1 2\n3 4\n\n5 6\n")
    table, names = read_columns(path)
    assert names is None
    assert table.tolist() == [[1, 2], [3, 4], [5, 6]]


def test_reader_with_header():
    table, names = read_columns(CASES / "ac_good.dat")
    assert names == ["frequency", "zmag"]
    assert table.shape == (7, 2)


def test_reader_rejects_one_column(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text("frequency\n1\n2\n")
    with pytest.raises(MeasureError, match="1 column, at least 2"):
        read_columns(path)


def test_reader_rejects_extra_column(tmp_path):
    path = tmp_path / "wide.dat"
    path.write_text("1 2\n3 4 5\n")
    with pytest.raises(MeasureError, match=r":2: 3 columns where line 1 has 2"):
        read_columns(path)


# COMMAND LINE

def run(*args, env_extra=None, drop_signoff=True):
    env = dict(os.environ)
    if drop_signoff:
        env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "kontia.measure", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_cli_ac():
    result = run("ac", CASES / "ac_good.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "transimpedance_db = 120\nbandwidth_khz = 20\n"
    assert result.stderr == ""


def test_cli_noise():
    result = run("noise", CASES / "noise_good.dat")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "input_noise_pa = 0.2\n"


def test_cli_signoff_dir(tmp_path):
    (tmp_path / "ac.dat").write_text((CASES / "ac_good.dat").read_text())
    result = run("ac", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "transimpedance_db = 120\nbandwidth_khz = 20\n"


def test_cli_eye(tmp_path):
    bits = prbs(7, 127)
    ones, zeros = after_skip_counts(bits)
    offsets = {bits.index(1, 40): 0.08, bits.index(0, 40): -0.04}
    t, v = prbs_waveform(bits, tau=1e-6 / RATE, one=0.5, zero=0.9, offsets=offsets)
    path = tmp_path / "eye.dat"
    np.savetxt(path, np.column_stack((t, v)), fmt="%.15e", header="time v(out)", comments=" ")

    inner = (0.9 - 0.04) - (0.5 + 0.08)
    spread = (0.9 - 0.04 / zeros) - (0.5 + 0.08 / ones)
    result = run("eye", path, "--rate", "3000", "--t0", "2m", "--order", "7", "--nbits", "127")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"eye_opening_pct = {100 * inner / spread:.6g}\n"

    result = run("eye", "--rate", "3000", "--t0", "0.002", "--order", "7", "--nbits", "127",
                 "--skip", "8", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"eye_opening_pct = {100 * inner / spread:.6g}\n"


@pytest.mark.parametrize("figure, name, message", [
    ("ac", "no_such_file.dat", "no such file"),
    ("ac", "ac_empty.dat", "file is empty"),
    ("ac", "ac_header_only.dat", "no data rows"),
    ("ac", "ac_text_in_number.dat", "'zmag' is not a number"),
    ("ac", "ac_short_row.dat", "1 column where the header has 2"),
    ("ac", "ac_nan.dat", "not finite"),
    ("ac", "ac_one_point.dat", "at least 2"),
    ("ac", "ac_starts_above_passband.dat", "does not reach the passband"),
    ("ac", "ac_stops_in_passband.dat", "never falls"),
    ("noise", "noise_stops_below_band.dat", "does not cover the band edge 10000 Hz"),
    ("noise", "ac_empty.dat", "file is empty"),
    ("eye", "ac_good.dat", "does not cover bits"),
])
def test_cli_rejects(figure, name, message):
    extra = ["--rate", "3000", "--t0", "2m", "--order", "7", "--nbits", "127"] if figure == "eye" else []
    result = run(figure, CASES / name, *extra)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("measure: ")
    assert message in result.stderr


def test_cli_needs_a_file_or_signoff_dir():
    result = run("noise")
    assert result.returncode == 2
    assert result.stderr.startswith("measure: ")
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("args", [[], ["thd"], ["eye", "x.dat", "--rate", "3000"],
                                  ["eye", "x.dat", "--rate", "fast", "--t0", "2m",
                                   "--order", "7", "--nbits", "127"]])
def test_cli_usage_errors(args):
    result = run(*args)
    assert result.returncode == 2
    assert result.stderr.startswith("measure")


# PRBS

def test_prbs7_is_a_maximal_sequence():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert bits[:127].count(1) == 64
    assert bits[:127].count(0) == 63
    assert bits[:7] == [1] * 7
    cyclic = bits[:127] + bits[:6]
    windows = {tuple(cyclic[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (31, (31, 28))])
def test_prbs_recurrence(order, taps):
    bits = prbs(order, 3000)
    assert bits[:order] == [1] * order
    lag = order - taps[1]
    assert all(bits[k + order] == bits[k] ^ bits[k + lag] for k in range(len(bits) - order))


def test_prbs_rejects():
    with pytest.raises(ValueError, match="no taps"):
        prbs(8, 10)
    with pytest.raises(ValueError, match="seed"):
        prbs(7, 10, seed=0)
    with pytest.raises(ValueError, match="seed"):
        prbs(7, 10, seed=128)


def test_pwl_points():
    bits = prbs(7, 127)
    text = pwl(bits, RATE, T0, 1e-6, 0.3e-6, 0.4e-6)
    numbers = [float(word) for word in text.split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert len(times) == 2 * len(bits)
    assert times[0] == T0
    assert levels[0] == 0.3e-6
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert levels[1::2] == [0.4e-6 if bit else 0.3e-6 for bit in bits]
    assert times[-1] == pytest.approx(T0 + 126 / RATE + 1e-6, rel=1e-12)


def test_pwl_rejects_long_edge():
    with pytest.raises(ValueError, match="edge"):
        pwl([0, 1], RATE, T0, 1 / RATE, 0.0, 1.0)


def test_prbs_include_file(tmp_path):
    path = tmp_path / "prbs.inc"
    args = ["--order", "7", "--nbits", "127", "--rate", "3000", "--t0", "2m", "--edge", "1u",
            "--low", "0.3u", "--high", "0.4u", "--name", "ilight", "--plus", "vpd", "--minus", "pd",
            "--out", str(path)]
    assert prbs_main(args) == 0
    lines = path.read_text().splitlines()

    assert lines[0].startswith("*") and "kontia/prbs.py" in lines[0]
    assert lines[1].startswith("* python3 -m kontia.prbs --order 7")
    assert lines[2] == "ilight vpd pd PWL("
    assert all(line.startswith("+") for line in lines[3:])
    assert lines[-1].endswith(" )")
    assert max(len(line) for line in lines) < 1000

    body = " ".join(line[1:] for line in lines[3:]).replace(")", "")
    assert body.split() == pwl(prbs(7, 127), 3000, 2e-3, 1e-6, 0.3e-6, 0.4e-6).split()


@pytest.mark.parametrize("text, value", [("2m", 2e-3), ("0.3u", 0.3e-6), ("1MEG", 1e6),
                                         ("3000", 3000.0), ("1e-6", 1e-6), ("5k", 5e3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15)


def test_spice_number_rejects():
    with pytest.raises(ValueError):
        spice_number("2 ms")
