import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from kontia import model
from kontia import records
from kontia.measure import MeasureError, eye_opening_pct
from kontia.prbs import prbs, pwl
from kontia.records import (ChannelFilter, EyeStatistics, NoiseSource, RecordError, band_power, band_snr_db,
                            discretise, pulse_band_power, pulse_wave)

ROOT = Path(__file__).resolve().parent.parent
R = 1e6
C = 8.7e-12
TAU = R * C


def nominal_channel(**changes):
    freq = np.geomspace(0.1, 1e6, 141)
    values = dict(corner="tt", rf=1e6, cf=8.7e-12, cin=7e-12, gin=1e-10, a0=1e5, fp1=10.0, fp2=8e6,
                  trip_v=0.65, sink_codes=tuple(k * 100e-9 for k in range(32)), noise_freq=tuple(freq),
                  en=tuple(60e-9 * np.sqrt(1 + 1e3 / freq)), sink_noise=tuple(np.full(freq.size, 0.13e-12)),
                  sink_noise_full=tuple(np.full(freq.size, 0.5e-12)))
    values.update(changes)
    return model.Channel(**values)


def one_pole(rate, resistance=R):
    return ChannelFilter(discretise([-resistance], [TAU, 1], rate))


# CHANNEL RESPONSE

@pytest.mark.parametrize("rate", [1e6, 2 / TAU])
def test_one_pole_step_matches_exact_response(rate):
    filter = one_pole(rate)
    output = np.concatenate([filter(np.ones(37)), filter(np.ones(1)), filter(np.ones(400))])
    t = np.arange(output.size) / rate
    exact = -R * (1 - np.exp(-t / TAU))
    assert np.max(np.abs(output - exact)) < 1e-9 * R
    assert output[-1] == pytest.approx(-R, rel=1e-6)


def test_channel_response_at_dc_and_in_band():
    channel = nominal_channel()
    num, den = model.transfer(channel)
    rate = records.PRBS_RATE
    b, a = discretise(num, den, rate)
    assert np.sum(b) / np.sum(a) == pytest.approx(num[-1] / den[-1], rel=1e-9)
    assert np.sum(b) / np.sum(a) < 0

    # A 1 kHz tone sees Zt(1 kHz), apart from the half-sample delay of the hold
    tone = 1e3
    z = np.exp(2j * np.pi * tone / rate)
    discrete = np.polyval(b, z) / np.polyval(a, z) * np.exp(1j * np.pi * tone / rate)
    exact = model.transimpedance(channel, [tone])[0]
    assert abs(discrete / exact - 1) < 1e-3


def test_unstable_or_improper_transfer_fails():
    with pytest.raises(RecordError, match="left half plane"):
        discretise([1.0], [1e-5, -1.0], 1e6)
    with pytest.raises(RecordError, match="more zeros"):
        discretise([1.0, 1.0, 1.0], [1e-5, 1.0], 1e6)
    with pytest.raises(RecordError, match="NaN"):
        discretise([np.nan], [1e-5, 1.0], 1e6)


# BAND SNR

def test_tone_in_white_noise_gives_known_snr():
    rate, seconds = 1e3, 200.0
    t = np.arange(int(rate * seconds)) / rate
    clean = 0.5 * np.sin(2 * np.pi * 2.0 * t) + 3.0 * np.sin(2 * np.pi * 50.0 * t)
    sigma = 2.0
    noisy = clean + sigma * np.random.default_rng(7).standard_normal(t.size)

    # Only the 2 Hz tone lies in the band, and white noise of variance s^2 puts s^2 (2 B / rate) there
    bins = np.count_nonzero((np.fft.rfftfreq(t.size, 1 / rate) >= 0.5) & (np.fft.rfftfreq(t.size, 1 / rate) <= 5))
    expected = 10 * math.log10((0.5 ** 2 / 2) / (2 * sigma ** 2 * bins / t.size))
    assert band_snr_db(clean, noisy, rate, (0.5, 5.0)) == pytest.approx(expected, abs=0.5)
    assert band_power(clean, rate, (0.5, 5.0)) == pytest.approx(0.5 ** 2 / 2, rel=1e-9)


def test_band_figures_reject_bad_input():
    values = np.ones(1000)
    with pytest.raises(RecordError, match="must lie between"):
        band_power(values, 100.0, (5.0, 80.0))
    with pytest.raises(RecordError, match="no frequency bin"):
        band_power(values[:10], 100.0, (0.5, 5.0))
    with pytest.raises(RecordError, match="differ in length"):
        band_snr_db(values, values[:-1], 100.0, (0.5, 5.0))
    with pytest.raises(RecordError, match="no noise"):
        band_snr_db(np.sin(np.arange(1000) * 0.2), np.sin(np.arange(1000) * 0.2), 100.0, (0.5, 5.0))


# PPG PULSE

def test_pulse_has_unit_span_and_a_dicrotic_notch():
    phase = np.arange(4000) / 4000
    wave = pulse_wave(phase)
    assert np.ptp(wave) == pytest.approx(1, rel=1e-5)
    assert abs(wave.mean()) < 1e-12

    turns = np.flatnonzero(np.diff(np.sign(np.diff(wave)))) + 1
    peaks = [index for index in turns if wave[index] > wave[index - 1]]
    notch = [index for index in turns if wave[index] < wave[index - 1] and 0.3 < phase[index] < 0.45]
    assert phase[np.argmax(wave)] == pytest.approx(0.22, abs=0.01)
    assert len(notch) == 1
    assert any(0.45 < phase[index] < 0.55 for index in peaks)


@pytest.mark.parametrize("bpm, harmonics", [(40, 5), (180, 1)])
def test_pulse_with_white_noise_gives_known_snr(bpm, harmonics):
    rate, seconds = 1e3, 120.0
    t = np.arange(int(rate * seconds)) / rate
    clean = 1e-3 * pulse_wave(t * bpm / 60)
    counted = sum((amplitude / records.PULSE_SPAN) ** 2 / 2 for amplitude, _ in records.PULSE_HARMONICS[:harmonics])
    assert pulse_band_power(bpm, (0.5, 5.0)) == pytest.approx(counted, rel=1e-12)
    assert band_power(clean, rate, (0.5, 5.0)) == pytest.approx(1e-6 * counted, rel=1e-6)

    sigma = 1e-3
    noisy = clean + sigma * np.random.default_rng(3).standard_normal(t.size)
    expected = 10 * math.log10(1e-6 * counted / (sigma ** 2 * 2 * 4.5 / rate))
    assert band_snr_db(clean, noisy, rate, (0.5, 5.0)) == pytest.approx(expected, abs=0.4)


def test_nearest_code():
    assert [records.nearest_code(current) for current in (0.3e-6, 0.34e-6, 1e-6, 2e-6)] == [3, 3, 10, 20]
    with pytest.raises(RecordError, match="outside the sink's range"):
        records.nearest_code(3.5e-6)


# NOISE

def _band_mean(freq, psd, low, high):
    inside = (freq >= low) & (freq <= high)
    return psd[inside].mean()


def test_flat_noise_density():
    rate, level = 10e3, 4e-24
    source = NoiseSource(lambda freq: np.full(freq.shape, level), rate, 4096, np.random.default_rng(11))
    noise = np.concatenate([source(size) for size in (1000, 2 ** 19, 3, 2 ** 19)])
    freq, psd = signal.welch(noise, rate, nperseg=4096)
    for low, high in ((10, 100), (100, 1000), (1000, 4900)):
        assert _band_mean(freq, psd, low, high) == pytest.approx(level, rel=0.04)
    assert noise.var() == pytest.approx(level * rate / 2, rel=0.02)


def test_flicker_noise_density():
    rate, level = 10e3, 1e-24

    def density(freq):
        return level * 100.0 / freq

    source = NoiseSource(density, rate, 2 ** 14, np.random.default_rng(12))
    noise = np.concatenate([source(2 ** 18) for _ in range(8)])
    freq, psd = signal.welch(noise, rate, nperseg=2 ** 14)
    for low, high in ((5, 10), (50, 100), (500, 1000), (2500, 5000)):
        expected = level * 100.0 * math.log(high / low) / (high - low)
        assert _band_mean(freq, psd, low, high) == pytest.approx(expected, rel=0.05)


def test_noise_does_not_depend_on_chunks():
    def density(freq):
        return 1e-24 * (1 + 300 / freq)

    whole = NoiseSource(density, 10e3, 1024, np.random.default_rng(5))(5000)
    pieces = NoiseSource(density, 10e3, 1024, np.random.default_rng(5))
    split = np.concatenate([pieces(700), pieces(1), pieces(4299)])
    assert np.allclose(whole, split, rtol=0, atol=1e-9 * np.abs(whole).max())


def test_shot_noise_density():
    rate, current = 1e6, 1e-6
    noise = records.shot_noise(np.full(400000, current), rate, np.random.default_rng(2))
    assert noise.var() == pytest.approx(2 * records.CHARGE * current * rate / 2, rel=0.01)


def test_noise_grid_must_reach_half_the_rate():
    channel = nominal_channel()
    with pytest.raises(RecordError, match="below half the sample rate"):
        records.input_density(channel, 3, 4e6)


def test_bad_density_fails():
    with pytest.raises(RecordError, match="negative"):
        records.noise_kernel(lambda freq: -np.ones(freq.shape), 1e3, 64)
    with pytest.raises(RecordError, match="even number"):
        records.noise_kernel(lambda freq: np.ones(freq.shape), 1e3, 63)


# PRBS STIMULUS AND EYE

def test_prbs_current_follows_the_pwl_writer():
    bits = prbs(7, 40)
    rate = records.PRBS_RATE
    ramp = records.bit_ramp(rate)
    first, level = records.prbs_current(bits[:17], 0.3e-6, ramp)
    second, _ = records.prbs_current(bits[17:], level, ramp)
    current = np.concatenate([first, second])

    pairs = np.array(pwl(bits, 3e3, 0.0, 1e-6, 0.3e-6, 0.4e-6).split(), dtype=float)
    t = np.arange(current.size) / rate
    assert np.max(np.abs(current - np.interp(t, pairs[0::2], pairs[1::2]))) < 1e-13


@pytest.mark.parametrize("resistance", [R, -R])
def test_eye_in_chunks_matches_measure(resistance):
    bits = np.array(prbs(7, 127))
    rate = records.PRBS_RATE
    ramp = records.bit_ramp(rate)
    current, _ = records.prbs_current(bits, 0.3e-6, ramp)

    # A slow pole closes the eye to well below 100 %
    slow = ChannelFilter(discretise([-resistance], [1 / (2 * np.pi * 900.0), 1], rate))
    output = 0.65 + slow(current - 0.3e-6)
    t = np.arange(output.size) / rate
    expected = eye_opening_pct(t, output, bits, 3e3, 0.0, 8)
    assert 20 < expected < 95

    eye = EyeStatistics(ramp.size)
    step = ramp.size
    for start in (8, 50, 51, 100):
        stop = {8: 50, 50: 51, 51: 100, 100: 127}[start]
        eye.add(bits[start:stop], output[start * step:stop * step])
    assert eye.opening()[0] == pytest.approx(expected, abs=1e-9)


def test_eye_with_too_few_bits_fails():
    eye = EyeStatistics(256)
    eye.add(np.array([0, 1, 0, 1]), np.zeros(4 * 256))
    with pytest.raises(MeasureError, match="at least 16"):
        eye.opening()
    with pytest.raises(RecordError, match="phases"):
        EyeStatistics(100)


# RECORDS ON THE NOMINAL CHANNEL

def test_prbs31_record_noise_matches_the_model():
    channel = nominal_channel()
    record = records.prbs31_record(channel, 3000, np.random.default_rng(1), chunk_bits=700)
    assert record["clean_eye_pct"] > 99.9
    assert 90 < record["eye_pct"] < record["clean_eye_pct"]
    assert record["spread_mv"] == pytest.approx(100, rel=0.01)
    assert record["noise_uv"] == pytest.approx(record["expected_uv"], rel=0.1)
    assert record["snr_db"] == pytest.approx(20 * math.log10(record["spread_mv"] * 1e3 / record["noise_uv"]))


def test_ppg_record_noise_matches_the_model():
    channel = nominal_channel()
    record = records.ppg_record(channel, 2e-6, 0.02, 60, 20.0, np.random.default_rng(4), rate=40e3,
                                taps=2 ** 16, chunk=300000)
    assert record["code"] == 20
    assert 0 < record["sink_pct"] < 100
    assert record["noise_pa"] == pytest.approx(record["expected_pa"], rel=0.15)
    level = model.output_level(channel, 2e-6, 20)
    assert record["out_low"] < level - 0.02 < level + 0.02 < record["out_high"]

    # Signal power through Zt at the heart rate over the same noise
    signal_power = (0.02 * 2e-6) ** 2 * pulse_band_power(60, records.PPG_BAND) * R ** 2
    noise_power = (record["noise_pa"] * 1e-12 * R) ** 2 * (records.PPG_BAND[1] - records.PPG_BAND[0])
    assert record["snr_db"] == pytest.approx(10 * math.log10(signal_power / noise_power), abs=0.3)


# AGAINST THE TRANSISTORS

def test_bench_stimulus_is_the_prbs7_pwl():
    settings, times, currents = records.bench_stimulus(ROOT / "benches" / "prbs7.inc")
    assert (settings.order, settings.nbits, settings.rate, settings.t0) == (7, 127, 3e3, 2e-3)
    pairs = np.array(pwl(prbs(7, 127), 3e3, 2e-3, 1e-6, 0.3e-6, 0.4e-6).split(), dtype=float)
    assert np.allclose(times, pairs[0::2], rtol=1e-9) and np.allclose(currents, pairs[1::2], rtol=1e-9)


def test_compare_finds_offset_and_difference(tmp_path):
    channel = nominal_channel()
    _, times, currents = records.bench_stimulus(ROOT / "benches" / "prbs7.inc")
    rate = records.COMPARE_RATE
    t = np.arange(int(round(records.BENCH_STOP * rate)) + 1) / rate
    response = ChannelFilter(discretise(*model.transfer(channel), rate))(np.interp(t, times, currents) - 0.3e-6)

    # The transistors sit 4 mV above the model, with a 1 mV ripple of 1.1 kHz on top
    bench = model.output_level(channel, 0.3e-6, 3) + response + 0.004 + 0.001 * np.sin(2 * np.pi * 1.1e3 * t)
    eye = tmp_path / "eye.dat"
    eye.write_text("time v(out)\n" + "\n".join(f"{x:.12e} {y:.12e}" for x, y in zip(t, bench)))
    compare = records.compare_with_bench(channel, eye, ROOT / "benches" / "prbs7.inc")
    assert compare["offset_mv"] == pytest.approx(-4, abs=0.01)
    assert compare["rms_mv"] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert compare["largest_mv"] == pytest.approx(1, rel=0.01)
    assert compare["model_eye_pct"] > 99.9
    assert compare["bench_eye_pct"] == pytest.approx(98, abs=0.3)


def test_compare_rejects_missing_or_short_waveform(tmp_path):
    channel = nominal_channel()
    with pytest.raises(MeasureError, match="no such file"):
        records.compare_with_bench(channel, tmp_path / "eye.dat", ROOT / "benches" / "prbs7.inc")
    short = tmp_path / "short.dat"
    short.write_text("time v(out)\n0 0.65\n0.01 0.65\n")
    with pytest.raises(RecordError, match="does not cover"):
        records.compare_with_bench(channel, short, ROOT / "benches" / "prbs7.inc")
    garbled = tmp_path / "garbled.inc"
    garbled.write_text("* generated\n* python3 -m kontia.prbs --rate 3k --t0 2m\niph a b DC 1u\n")
    with pytest.raises(RecordError, match="no PWL"):
        records.bench_stimulus(garbled)
    garbled.write_text("* generated\n* python3 -m kontia.prbs --t0 2m\niph a b PWL( 0 1u 1 2u )\n")
    with pytest.raises(RecordError, match="--rate"):
        records.bench_stimulus(garbled)


# COMMAND LINE AND NOTE

def test_wrong_argument_fails_with_a_message(capsys):
    with pytest.raises(SystemExit) as exit:
        records.main(["ppg", "--corners", "tt,typical"])
    assert exit.value.code == 2
    assert "corners must be among" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        records.main(["prbs31", "--bits", "-5"])
    assert "must be positive" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        records.main(["eye"])


@pytest.mark.parametrize("kind, title, headers", [
    ("ppg", "PPG records", ["NOISE_HEADER"]),
    ("prbs31", "PRBS31 segment", ["EYE_HEADER", "COMPARE_HEADER"]),
])
def test_missing_model_json_fails_and_is_written_down(kind, title, headers, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(records, "RUNS", tmp_path / "runs")
    note = tmp_path / "records.rst"
    assert records.main([kind, "--reuse", "--corners", "tt", "--doc", str(note)]) == 1
    error = capsys.readouterr().err
    assert "model.json" in error and "signoff sim" in error
    text = note.read_text()
    assert title in text and "model.json" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("tt ")]
    assert rows == [["tt"] + ["failed"] * (len(getattr(records, header)) - 1) for header in headers]


def test_garbled_model_json_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RUNS", tmp_path)
    folder = records.run_folder("model", "tt")
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"corner": "tt", "rf": 1e6}))
    with pytest.raises(RecordError, match="model.json"):
        records.load_channel("tt")


def test_one_section_is_replaced_and_the_other_kept(tmp_path):
    note = tmp_path / "records.rst"
    records.write_note("PPG records", "first ppg text", note)
    records.write_note("PRBS31 segment", "prbs text", note)
    records.write_note("PPG records", "second ppg text", note)
    text = note.read_text()
    assert text.startswith(records.NOTE_HEAD.splitlines()[0])
    assert "second ppg text" in text and "prbs text" in text and "first ppg text" not in text
    assert text.index("PPG records") < text.index("PRBS31 segment")

    note.write_text("Long records through the channel model\n=====\n\nAn older opening.\n\n" + text.split("\n\n", 3)[3])
    records.write_note("PRBS31 segment", "new prbs text", note)
    text = note.read_text()
    assert "older opening" not in text and text.startswith(records.NOTE_HEAD)
    assert "second ppg text" in text and "new prbs text" in text
