import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kontia.measure import (SHARE_GROUPS, MeasureError, band_noise, bandwidth_hz, eye_opening_pct,
                            noise_shares, read_columns, read_rawfile, share_group, sine_figures,
                            sink_reference_devices, transimpedance_db)
from kontia.prbs import main as prbs_main
from kontia.prbs import prbs, pwl, spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

R = 1e6
RATE = 3000.0
T0 = 2e-3
FREQ = 1e3
THD_PCT = 100 * math.hypot(0.01, 0.005)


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


# SINE

def sine_record(stop=10e-3, second=0.01, third=0.005, step=2e-6, seed=2, before=None):
    """1 kHz response of 0.1 V on 0.65 V, with a time step that wanders like a transient's."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.6, 1.4, int(1.5 * stop / step)))))
    t = np.append(t[t < stop], stop)
    phase = 2 * np.pi * FREQ * (t - T0)
    v = 0.65 + 0.1 * (np.sin(phase + 0.3) + second * np.sin(2 * phase + 1.1)
                      + third * np.sin(3 * phase - 0.4))
    if before is not None:
        v = np.where(t < before, v + 0.05 * np.sin(2 * phase) + 0.2 * np.exp(-t / 1e-3), v)
    return t, v


def test_sine_gain_and_distortion():
    t, v = sine_record()
    transimpedance, thd = sine_figures(t, v, FREQ, 0.1e-6, T0)
    assert transimpedance == pytest.approx(120.0, abs=1e-3)
    assert thd == pytest.approx(THD_PCT, abs=0.01)
    assert THD_PCT == pytest.approx(1.118, abs=1e-3)


def test_sine_uniform_grid_is_exact():
    t = T0 + np.arange(8 * 256 + 1) / (256 * FREQ)
    phase = 2 * np.pi * FREQ * (t - T0)
    v = 0.65 + 0.1 * (np.sin(phase) + 0.01 * np.cos(2 * phase) + 0.005 * np.sin(3 * phase + 1))
    transimpedance, thd = sine_figures(t, v, FREQ, 0.1e-6, T0)
    assert transimpedance == pytest.approx(120.0, abs=1e-9)
    assert thd == pytest.approx(THD_PCT, abs=1e-9)


def test_sine_tight_enough_to_catch_slips():
    t, v = sine_record()
    assert sine_figures(t, v, FREQ, 0.2e-6, T0)[0] != pytest.approx(120.0, abs=1e-3)
    assert sine_figures(t, v, FREQ, 0.1e-6, T0, harmonics=2)[1] != pytest.approx(THD_PCT, abs=0.01)
    t, v = sine_record(second=0.005, third=0.01)
    assert sine_figures(t, v, FREQ, 0.1e-6, T0, harmonics=2)[1] == pytest.approx(0.5, abs=0.01)
    t, v = sine_record(second=0.02)
    assert sine_figures(t, v, FREQ, 0.1e-6, T0)[1] != pytest.approx(THD_PCT, abs=0.01)


def test_sine_takes_the_last_periods():
    # Settling and extra distortion up to 5 ms, so only 5 to 10 ms is clean
    t, v = sine_record(before=5e-3)
    transimpedance, thd = sine_figures(t, v, FREQ, 0.1e-6, T0)
    assert transimpedance == pytest.approx(120.0, abs=1e-3)
    assert thd == pytest.approx(THD_PCT, abs=0.01)
    assert sine_figures(t, v, FREQ, 0.1e-6, T0, periods=8)[1] > 2 * THD_PCT


def test_sine_record_ending_a_rounding_error_short():
    t, v = sine_record(before=5e-3)
    t[-1] = 10e-3 * (1 - 1e-12)
    transimpedance, thd = sine_figures(t, v, FREQ, 0.1e-6, T0)
    assert transimpedance == pytest.approx(120.0, abs=1e-3)
    assert thd == pytest.approx(THD_PCT, abs=0.01)


def test_sine_periods_follow_start():
    t, v = sine_record()
    transimpedance, thd = sine_figures(t, v, FREQ, 0.1e-6, 2.37e-3, periods=7)
    assert transimpedance == pytest.approx(120.0, abs=1e-3)
    assert thd == pytest.approx(THD_PCT, abs=0.01)


@pytest.mark.parametrize("stop, start, periods, message", [
    (6.5e-3, T0, 5, "holds 4 whole period(s)"),
    (10e-3, T0, 9, "holds 8 whole period(s)"),
    (10e-3, 12e-3, 1, "holds 0 whole period(s)"),
])
def test_sine_rejects_short_record(stop, start, periods, message):
    t, v = sine_record(stop=stop)
    with pytest.raises(MeasureError, match=re.escape(message)):
        sine_figures(t, v, FREQ, 0.1e-6, start, periods=periods)


@pytest.mark.parametrize("changes, message", [
    ({"freq": 0.0}, "frequency must be positive"),
    ({"amplitude": -0.1e-6}, "amplitude must be positive"),
    ({"periods": 0}, "at least 1 period"),
    ({"harmonics": 1}, "harmonics must lie in 2..127"),
    ({"harmonics": 128}, "harmonics must lie in 2..127"),
])
def test_sine_rejects_settings(changes, message):
    t, v = sine_record()
    settings = {"freq": FREQ, "amplitude": 0.1e-6, "start": T0, **changes}
    with pytest.raises(MeasureError, match=message):
        sine_figures(t, v, **settings)


def test_sine_rejects_flat_waveform():
    t = np.linspace(0, 10e-3, 5001)
    with pytest.raises(MeasureError, match="no component at 1000 Hz"):
        sine_figures(t, np.full(t.size, 0.65), FREQ, 0.1e-6, T0)


def test_sine_rejects_time_going_back():
    t, v = sine_record()
    t[2000], t[2001] = t[2001], t[2000]
    with pytest.raises(MeasureError, match="monotonically"):
        sine_figures(t, v, FREQ, 0.1e-6, T0)


# NOISE SHARES

# Densities in pA/rtHz as written into shares_synthetic.raw for a band of 100 Hz to 10.1 kHz
SYNTHETIC = {
    "core": {"m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8": 0.03,
             "m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8": 0.04},
    "boostn": {"m.xdut.xboostn.xmb.msky130_fd_pr__pfet_01v8": 0.012},
    "boostp": {"m.xdut.xboostp.xmb.msky130_fd_pr__nfet_01v8": 0.009},
    "bias": {"m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8": 0.02,
             "m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8": 0.021},
    "bias_sink_ref": {"m.xdut.xbias.xmc4.msky130_fd_pr__pfet_01v8_lvt": 0.024,
                      "r.xdut.xbias.xrc.rbody": 0.007},
    "sink_bits": {"m.xdut.xsink.xmu0_0.msky130_fd_pr__nfet_01v8": 0.036,
                  "m.xdut.xsink.xmu4_15.msky130_fd_pr__nfet_01v8": 0.077,
                  "r.xdut.xsink.xrs0.rbody": 0.065,
                  "m.xdut.xsink.xmsi0.msky130_fd_pr__nfet_01v8": 0.072},
    "sink_gateline": {"m.xdut.xsink.xmr0.msky130_fd_pr__nfet_01v8": 0.006,
                      "r.xdut.xsink.xrg.rbody": 0.008,
                      "m.xdut.xsink.xcg1.msky130_fd_pr__nfet_01v8": 0.0,
                      "m.xdut.xsink.xmbp1.msky130_fd_pr__nfet_01v8": 0.0},
    "sink_other": {},
    "follower": {"m.xdut.xfollower.xmf.msky130_fd_pr__nfet_01v8_lvt": 0.005},
    "feedback": {"r.xdut.xfeedback.xrf.rbody": 0.128, "r.xdut.xfeedback.xrf.rhead": 0.0096},
    "other": {"r.xpd.rs": 0.0004, "r.xpd.rsh": 0.0013},
}
SMALL_BAND = 10e3 - 500


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def small_device(vectors, path):
    """Integrated noise of one device of shares_small.raw, in A."""
    return float(vectors[f"i(inoise_total{path})"][0])


def test_rawfile_layout():
    vectors = read_rawfile(CASES / "shares_rc.raw")
    assert len(vectors) == 14
    assert next(iter(vectors)) == "v(onoise_total_rl_thermal)"
    assert vectors["i(inoise_total)"].tolist() == [1.282362985261530e-11]
    assert vectors["v(onoise_total_rl_1overf)"].tolist() == [0.0]
    assert vectors["v(onoise_total_rl_thermal)"].tolist() == [8.780088567824532e-07]


def test_rawfile_with_many_points():
    vectors = read_rawfile(CASES / "shares_spectrum.raw")
    assert list(vectors) == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert vectors["frequency"].size == 7
    assert vectors["frequency"][0] == 500.0


def test_shares_synthetic():
    total, groups, devices = noise_shares(read_rawfile(CASES / "shares_synthetic.raw"), 100, 10.1e3)
    everything = [value for members in SYNTHETIC.values() for value in members.values()]
    assert total * 1e12 == pytest.approx(rss(everything), rel=1e-9)
    assert list(groups) == list(SHARE_GROUPS) == list(SYNTHETIC)
    for group, members in SYNTHETIC.items():
        assert groups[group] * 1e12 == pytest.approx(rss(members.values()), rel=1e-9, abs=1e-15), group
    assert len(devices) == len(everything)
    assert list(devices)[:3] == ["r.xdut.xfeedback.xrf.rbody",
                                 "m.xdut.xsink.xmu4_15.msky130_fd_pr__nfet_01v8",
                                 "m.xdut.xsink.xmsi0.msky130_fd_pr__nfet_01v8"]
    assert devices["r.xpd.rs"] * 1e12 == pytest.approx(0.0004, rel=1e-9)


def test_shares_of_an_ngspice_rawfile():
    vectors = read_rawfile(CASES / "shares_small.raw")
    total, groups, devices = noise_shares(vectors)
    scale = 1 / math.sqrt(SMALL_BAND)
    assert total == pytest.approx(float(vectors["i(inoise_total)"][0]) * scale, rel=1e-12)
    assert rss(groups.values()) == pytest.approx(total, rel=1e-9)
    assert len(devices) == 21
    assert "r.xpd.rs" in devices
    assert not any(device.endswith(("_thermal", ".1overf", ".id")) for device in devices)

    gateline = [".m.xdut.xsink.xmr0.msky130_fd_pr__nfet_01v8",
                ".m.xdut.xsink.xcg1.msky130_fd_pr__nfet_01v8",
                ".m.xdut.xsink.xmbp1.msky130_fd_pr__nfet_01v8",
                "_r.xdut.xsink.xrg.rbody", "_r.xdut.xsink.xrg.rhead"]
    sink_ref = [".m.xdut.xbias.xmc4.msky130_fd_pr__pfet_01v8", "_r.xdut.xbias.xrc.rbody",
                "_r.xdut.xbias.xrc.rhead"]
    for group, members in (("sink_gateline", gateline), ("bias_sink_ref", sink_ref),
                           ("sink_bits", [".m.xdut.xsink.xmu0_0.msky130_fd_pr__nfet_01v8"]),
                           ("other", ["_r.xpd.rs", "_r.xpd.rsh"])):
        expected = rss(small_device(vectors, member) for member in members) * scale
        assert groups[group] == pytest.approx(expected, rel=1e-12), group
    assert groups["boostn"] == groups["boostp"] == 0.0


@pytest.mark.parametrize("device, group", [
    ("m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8", "core"),
    ("m.xdut.xboostn.xmd.msky130_fd_pr__nfet_01v8", "boostn"),
    ("m.xdut.xboostp.xmt.msky130_fd_pr__nfet_01v8", "boostp"),
    ("m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8", "bias"),
    ("r.xdut.xbias.xrb.rbody", "bias"),
    ("m.xdut.xbias.xmc0.msky130_fd_pr__pfet_01v8", "bias_sink_ref"),
    ("m.xdut.xbias.xmc5.msky130_fd_pr__pfet_01v8_lvt", "bias_sink_ref"),
    ("r.xdut.xbias.xrc.rhead", "bias_sink_ref"),
    ("m.xdut.xsink.xmu3_7.msky130_fd_pr__nfet_01v8", "sink_bits"),
    ("m.xdut.xsink.xmr3.msky130_fd_pr__nfet_01v8", "sink_gateline"),
    ("m.xdut.xsink.xmr15.msky130_fd_pr__nfet_01v8", "sink_gateline"),
    ("m.xdut.xsink.xmbp2.msky130_fd_pr__nfet_01v8", "sink_gateline"),
    ("m.xdut.xsink.xcg5.msky130_fd_pr__nfet_01v8", "sink_gateline"),
    ("m.xdut.xsink.xcg8.msky130_fd_pr__nfet_01v8", "sink_gateline"),
    ("r.xdut.xsink.xrg.rbody", "sink_gateline"),
    ("r.xdut.xsink.xrr.rbody", "sink_gateline"),
    ("r.xdut.xsink.xrs4.rbody", "sink_bits"),
    ("m.xdut.xsink.xmsd4.msky130_fd_pr__pfet_01v8", "sink_bits"),
    ("m.xdut.xsink.xmcl.msky130_fd_pr__pfet_01v8", "sink_other"),
    ("m.xdut.xfollower.xmf.msky130_fd_pr__nfet_01v8_lvt", "follower"),
    ("r.xdut.xfeedback.xrf.rbody", "feedback"),
    ("m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8", "other"),
    ("r.xdut.rextra", "other"),
    ("r.xpd.rsh", "other"),
    ("rd0", "other"),
])
def test_share_group(device, group):
    assert share_group(device) == group


@pytest.mark.parametrize("factor, passes", [(1.015, True), (0.985, True),
                                            (1.025, False), (0.975, False)])
def test_shares_tolerance(factor, passes):
    vectors = read_rawfile(CASES / "shares_synthetic.raw")
    vectors["i(inoise_total)"] = vectors["i(inoise_total)"] * factor
    if passes:
        noise_shares(vectors)
    else:
        with pytest.raises(MeasureError, match="device totals add up to"):
            noise_shares(vectors)


def test_unknown_term_fails_the_sum():
    # A term name outside NOISE_TERMS is taken for a device, so the sum no longer matches the whole
    vectors = read_rawfile(CASES / "shares_synthetic.raw")
    rbody = "i(inoise_total_r.xdut.xfeedback.xrf.rbody"
    vectors[f"{rbody}_noise)"] = vectors[f"{rbody}_thermal)"]
    with pytest.raises(MeasureError, match="apart"):
        noise_shares(vectors)


@pytest.mark.parametrize("change, message", [
    ({"i(inoise_total)": [0.0]}, "is zero"),
    ({"i(inoise_total_r.xpd.rsh)": [-1e-13]}, "negative noise"),
    ({"i(inoise_total)": [1e-11, 2e-11]}, "looks like a spectrum"),
])
def test_shares_rejects_values(change, message):
    vectors = read_rawfile(CASES / "shares_synthetic.raw")
    vectors.update({name: np.array(values) for name, values in change.items()})
    with pytest.raises(MeasureError, match=message):
        noise_shares(vectors)


def test_shares_rejects_a_missing_whole():
    with pytest.raises(MeasureError, match=r"no i\(inoise_total\)"):
        noise_shares(read_rawfile(CASES / "shares_spectrum.raw"))
    with pytest.raises(MeasureError, match="no device entries"):
        noise_shares({"i(inoise_total)": np.array([1e-11]), "v(onoise_total)": np.array([1e-6])})


def test_shares_rejects_a_reversed_band():
    with pytest.raises(MeasureError, match="not a positive, increasing range"):
        noise_shares(read_rawfile(CASES / "shares_synthetic.raw"), 10e3, 500)


@pytest.mark.parametrize("old, new, message", [
    ("Values:", "Binary:", "binary rawfile"),
    ("\t5\ti(inoise", "\t6\ti(inoise", ":12: variable 5 of 62 expected"),
    ("No. Variables: 62", "No. Variables: many", "is not a count"),
    ("No. Points: 1\n", "", "no 'No. Points:' line"),
    ("Flags: real", "Flags: complex", "complex values"),
    (" 0\t", " 1\t", "where point index 0 is expected"),
])
def test_rawfile_rejects(tmp_path, old, new, message):
    text = (CASES / "shares_synthetic.raw").read_text()
    assert old in text
    path = tmp_path / "broken.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_rawfile(path)


def test_rawfile_rejects_truncation(tmp_path):
    lines = (CASES / "shares_synthetic.raw").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="60 value tokens where 1 point"):
        read_rawfile(path)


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


def figures_of(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if not line.startswith("# ")]
    return {name: float(value) for name, value in pairs}


def test_cli_sine(tmp_path):
    t, v = sine_record(before=5e-3)
    path = tmp_path / "sine.dat"
    np.savetxt(path, np.column_stack((t, v)), fmt="%.15e", header="time v(out)", comments=" ")

    result = run("sine", path, "--freq", "1k", "--amplitude", "0.1u", "--start", "2m")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines()[0] == "transimpedance_db = 120"
    figures = figures_of(result.stdout)
    assert list(figures) == ["transimpedance_db", "thd_pct"]
    assert figures["thd_pct"] == pytest.approx(THD_PCT, abs=0.01)

    result = run("sine", "--freq", "1000", "--amplitude", "1e-7", "--start", "0.002",
                 "--periods", "3", "--harmonics", "2", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["thd_pct"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("name, extra, message", [
    ("sine_short.dat", [], "holds 3 whole period(s) of 1000 Hz from 0.002 s, 5 are needed"),
    ("sine_short.dat", ["--periods", "3", "--harmonics", "200"], "harmonics must lie in"),
    ("no_such_file.dat", [], "no such file"),
    ("sine_garbled.dat", [], ":19: 'time' is not a number"),
    ("ac_empty.dat", [], "file is empty"),
])
def test_cli_sine_rejects(name, extra, message):
    result = run("sine", CASES / name, "--freq", "1k", "--amplitude", "0.1u", "--start", "2m", *extra)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("measure: ")
    assert message in result.stderr


def test_cli_sine_short_record_passes_with_fewer_periods():
    result = run("sine", CASES / "sine_short.dat", "--freq", "1k", "--amplitude", "0.1u",
                 "--start", "2m", "--periods", "3")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["transimpedance_db"] == pytest.approx(120.0, abs=1e-3)


def test_cli_shares():
    result = run("shares", CASES / "shares_synthetic.raw", "--band", "100", "10.1k", "--top", "3")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    everything = [value for members in SYNTHETIC.values() for value in members.values()]
    assert lines[0] == f"noise_total_pa = {rss(everything):.6g}"
    assert lines[1:12] == [f"noise_share_{group}_pa = {rss(members.values()):.6g}"
                           for group, members in SYNTHETIC.items()]
    assert lines[12:] == [
        "# noise_top1_pa is r.xdut.xfeedback.xrf.rbody (feedback)",
        "noise_top1_pa = 0.128",
        "# noise_top2_pa is m.xdut.xsink.xmu4_15.msky130_fd_pr__nfet_01v8 (sink_bits)",
        "noise_top2_pa = 0.077",
        "# noise_top3_pa is m.xdut.xsink.xmsi0.msky130_fd_pr__nfet_01v8 (sink_bits)",
        "noise_top3_pa = 0.072",
    ]


def test_cli_shares_signoff_dir(tmp_path):
    (tmp_path / "noise_devices.raw").write_text((CASES / "shares_small.raw").read_text())
    result = run("shares", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    total = float(read_rawfile(CASES / "shares_small.raw")["i(inoise_total)"][0]) / math.sqrt(SMALL_BAND)
    assert figures["noise_total_pa"] == pytest.approx(total * 1e12, rel=1e-5)
    assert [name for name in figures if name.startswith("noise_share_")] == \
        [f"noise_share_{group}_pa" for group in SHARE_GROUPS]
    assert [name for name in figures if name.startswith("noise_top")] == \
        [f"noise_top{rank}_pa" for rank in range(1, 9)]
    comments = [line for line in result.stdout.splitlines() if line.startswith("# ")]
    assert len(comments) == 8
    assert comments[0] == "# noise_top1_pa is m.xdut.xsink.xmu0_0.msky130_fd_pr__nfet_01v8 (sink_bits)"


@pytest.mark.parametrize("name, extra, message", [
    ("no_such_file.raw", [], "no such file"),
    ("ac_good.dat", [], "not an ngspice rawfile"),
    ("ac_empty.dat", [], "not an ngspice rawfile"),
    ("shares_spectrum.raw", [], "no i(inoise_total) vector"),
    ("shares_text_in_value.raw", [], "value.raw:87: '6.000000000x00001e-13' is not a number"),
    ("shares_mismatch.raw", [], "2.9 % apart"),
    ("shares_synthetic.raw", ["--band", "10k", "500"], "not a positive, increasing range"),
    ("shares_synthetic.raw", ["--top", "-1"], "--top must not be negative"),
])
def test_cli_shares_rejects(name, extra, message):
    result = run("shares", CASES / name, *extra)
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


EXTRACTED_BIAS = """* kontia_bias, extracted by Magic
.subckt kontia_bias in pbias nbias vrefn vrefp isink vdd vss
X0 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 vgd vg vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58
+ as=2.32 ps=16.58 w=8 l=16
X14 vss vg vss sky130_fd_pr__res_high_po_0p35 l=383.01001
X20 isink vcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20
Cw1 in vgd 1.6e-15
.ends
.subckt kontia_sink in iref d0 d1 d2 d3 d4 vdd vss
X0 vg vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=10
.ends
"""


def test_sink_reference_from_nets():
    assert sink_reference_devices(EXTRACTED_BIAS) == {"x1", "x14", "x20"}
    assert sink_reference_devices(".subckt kontia_sink a b\n.ends\n") is None


@pytest.mark.parametrize("device, group", [
    ("m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8", "bias_sink_ref"),
    ("_r.xdut.xbias.x14.x0.rbody", "bias_sink_ref"),
    ("m.xdut.xbias.x0.msky130_fd_pr__pfet_01v8", "bias"),
])
def test_share_group_of_an_extracted_bias_cell(device, group):
    assert share_group(device, sink_reference_devices(EXTRACTED_BIAS)) == group


def test_share_group_refuses_numbered_bias_devices_without_a_netlist():
    with pytest.raises(MeasureError, match="extracted bias cell"):
        share_group("m.xdut.xbias.x1.msky130_fd_pr__nfet_01v8")
