import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from kontia import model
from kontia.measure import bandwidth_hz
from kontia.model import (BOLTZMANN, CODES, Channel, ModelError, band_input_noise, input_noise, load,
                          open_loop_gain, output_level, read_amplifier, read_channel, read_feedback,
                          main, read_input, read_sink, save, sink_current, sink_noise_density, transfer,
                          transimpedance, zf)

GRID = np.logspace(-1, 6, 141)
F_LO, F_HI = 500.0, 10e3


def channel(**changes):
    values = dict(corner="tt", rf=1e6, cf=8.7e-12, cin=7.5e-12, gin=3.7e-9, a0=1.9e5, fp1=26.0,
                  fp2=9.7e6, trip_v=0.65, sink_codes=[100e-9 * code for code in range(CODES)],
                  noise_freq=GRID, en=np.full(GRID.size, 20e-9), sink_noise=np.full(GRID.size, 0.13e-12),
                  sink_noise_full=np.full(GRID.size, 0.45e-12))
    values.update(changes)
    return Channel(**values)


def quiet(**changes):
    """A channel whose noise comes only from what the test gives it."""
    values = dict(rf=1e30, cf=0.0, cin=0.0, gin=0.0, en=np.zeros(GRID.size),
                  sink_noise=np.zeros(GRID.size), sink_noise_full=np.zeros(GRID.size))
    values.update(changes)
    return channel(**values)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# TRANSIMPEDANCE

def test_one_pole_rc():
    rc = channel(a0=1e12, fp1=1e9, fp2=1e12, cin=0.0, gin=0.0, rf=1e6, cf=8.7e-12)
    corner = 1 / (2 * math.pi * 1e6 * 8.7e-12)

    low = transimpedance(rc, [0.01])[0]
    assert low.real == pytest.approx(-1e6, rel=1e-6)
    assert abs(low.imag) < 1e-3 * 1e6

    at_corner = transimpedance(rc, [corner])[0]
    assert abs(at_corner) == pytest.approx(1e6 / math.sqrt(2), rel=1e-6)
    assert np.angle(-at_corner, deg=True) == pytest.approx(-45.0, abs=1e-3)

    freq = np.logspace(0, 7, 1401)
    assert bandwidth_hz(freq, np.abs(transimpedance(rc, freq))) == pytest.approx(corner, rel=2e-3)



def test_range_figures_follow_the_feedback():
    # 100 kohm with the same Cf: 20 dB down and ten times the corner
    rc = channel(a0=1e12, fp1=1e9, fp2=1e12, cin=0.0, gin=0.0, rf=1e5, cf=8.7e-12)
    corner = 1 / (2 * math.pi * 1e5 * 8.7e-12)
    db, bandwidth = model.response(rc)
    assert db == pytest.approx(100.0, abs=0.01)
    assert bandwidth == pytest.approx(corner, rel=0.01)

    figures = dict(model.figures_100k(rc, (100.3, corner * 1.02)))
    assert figures["transimpedance_error_100k_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["rf_100k_kohm"] == pytest.approx(100.0)
    assert figures["channel_bandwidth_100k_khz"] == pytest.approx(corner * 1.02e-3)

    # Error is a magnitude either way round
    assert dict(model.figures_100k(rc, (99.7, corner)))["transimpedance_error_100k_db"] == pytest.approx(0.3, abs=0.01)

def test_feedback_and_gain():
    ch = channel()
    assert zf(ch, [0.0])[0] == pytest.approx(1e6)
    assert open_loop_gain(ch, [0.0])[0] == pytest.approx(1.9e5)
    assert np.angle(open_loop_gain(ch, [26.0])[0], deg=True) == pytest.approx(-45.0, abs=0.1)


def test_loop_gain_error_at_dc():
    ch = channel(a0=100.0, gin=1e-6)
    expected = -100.0 * 1e6 / (1 + 100.0 + 1e6 * 1e-6)
    assert transimpedance(ch, [0.0])[0].real == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("changes", [{}, {"a0": 300.0, "fp2": 2e5}, {"gin": 0.0, "cin": 0.0}])
def test_transfer_matches_transimpedance(changes):
    ch = channel(**changes)
    numerator, denominator = transfer(ch)
    freq = np.array([0.0, 1.0, 1e3, 18e3, 1e6, 3e7])
    s = 2j * np.pi * freq
    assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), transimpedance(ch, freq),
                       rtol=1e-9, atol=0)


# NOISE

def test_flat_sink_noise():
    ch = quiet(sink_noise=np.full(GRID.size, 0.15e-12), sink_noise_full=np.full(GRID.size, 0.6e-12))
    assert band_input_noise(ch, code=3) == pytest.approx(0.15e-12, rel=1e-9)


def test_flicker_sink_noise():
    k = 0.2e-12 * math.sqrt(1e3)
    ch = quiet(sink_noise=k / np.sqrt(GRID), sink_noise_full=2 * k / np.sqrt(GRID))
    expected = k * math.sqrt(math.log(F_HI / F_LO) / (F_HI - F_LO))
    assert band_input_noise(ch, code=3) == pytest.approx(expected, rel=1e-9)


def test_voltage_noise_through_capacitance():
    ch = quiet(cf=6e-12, cin=4e-12, en=np.full(GRID.size, 30e-9))
    scale = 30e-9 * 2 * math.pi * 10e-12
    expected = scale * math.sqrt((F_HI ** 3 - F_LO ** 3) / (3 * (F_HI - F_LO)))
    assert band_input_noise(ch, code=3) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_resistor_noise(temp_c):
    ch = quiet(rf=1e6, temp_c=temp_c)
    expected = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / 1e6)
    assert input_noise(ch, [1e3])[0] == pytest.approx(expected, rel=1e-9)


def test_noise_outside_grid():
    with pytest.raises(ModelError, match="outside the noise grid"):
        input_noise(channel(), [2e6])


def test_sink_noise_by_code():
    a, b = 2e-28, 3e-29
    ch = quiet(sink_noise=np.full(GRID.size, math.sqrt(3 * a + 9 * b)),
               sink_noise_full=np.full(GRID.size, math.sqrt(20 * a + 400 * b)))
    for code in (0, 3, 7, 20, 31):
        assert sink_noise_density(ch, [1e3], code)[0] == pytest.approx(math.sqrt(a * code + b * code ** 2),
                                                                      rel=1e-9)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True])
def test_bad_code(code):
    with pytest.raises(ModelError, match="not an integer"):
        sink_noise_density(channel(), [1e3], code)
    with pytest.raises(ModelError, match="not an integer"):
        sink_current(channel(), code)


# OUTPUT LEVEL

def test_output_level():
    ch = channel(trip_v=0.65)
    assert sink_current(ch, 3) == pytest.approx(300e-9)
    assert output_level(ch, 0.3e-6, 3) == pytest.approx(0.65)
    assert output_level(ch, 0.4e-6, 3) == pytest.approx(0.55)
    assert output_level(ch, 0.3e-6, 4) == pytest.approx(0.75)


# MODEL FILE

def test_save_and_load(tmp_path):
    ch = channel(temp_c=85.0)
    save(ch, tmp_path / "model.json")
    assert load(tmp_path / "model.json") == ch


def test_load_missing_file(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        load(tmp_path / "model.json")


def garbled(tmp_path, change):
    values = json.loads(json.dumps(asdict(channel())))
    change(values)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(values))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("cf"), "missing field.*cf"),
    (lambda values: values.update(sink_codes=values["sink_codes"][:31]), "sink_codes has 31 values"),
    (lambda values: values.update(en=values["en"][1:]), "en has 140 values"),
    (lambda values: values.update(rf=float("nan")), "rf is nan"),
    (lambda values: values["sink_noise"].__setitem__(4, float("inf")), r"sink_noise\[4\] is inf, not finite"),
    (lambda values: values.update(a0="large"), "a0 is 'large'"),
    (lambda values: values.update(noise_freq=values["noise_freq"][::-1]), "ascending"),
    (lambda values: values.update(fp2=-1.0), "fp2 is -1"),
])
def test_load_garbled(tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        load(garbled(tmp_path, change))


def test_load_not_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "rf": ')
    with pytest.raises(ModelError, match="not JSON"):
        load(path)


# BLOCK RESULTS

def two_pole(freq, a0, fp1, fp2):
    s = 2j * np.pi * freq
    return -a0 / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def amplifier_files(tmp_path, sign=1.0):
    freq = np.logspace(-3, 9, 241)
    gain = sign * two_pole(freq, 1e5, 30.0, 8e6)
    op = write_table(tmp_path / "op.dat", ["vdd", "trip_v", "x_v"], [[1.8, 0.65, 1.07]])
    ac = write_table(tmp_path / "ac.dat", ["frequency", "gain_re", "gain_im"],
                     np.column_stack([freq, gain.real, gain.imag]))
    noise = write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                        np.column_stack([GRID, 20e-9 * np.ones(GRID.size)]))
    return op, ac, noise


def test_amplifier_fit(tmp_path):
    result = read_amplifier(*amplifier_files(tmp_path))
    assert result["trip_v"] == pytest.approx(0.65)
    assert result["x_v"] == pytest.approx(1.07)
    assert result["a0"] == pytest.approx(1e5, rel=1e-6)
    assert result["fp1"] == pytest.approx(30.0, rel=5e-3)
    assert result["fp2"] == pytest.approx(8e6, rel=1e-2)
    assert np.allclose(result["en"], 20e-9)


def test_amplifier_not_inverting(tmp_path):
    with pytest.raises(ModelError, match="not a large inverting gain"):
        read_amplifier(*amplifier_files(tmp_path, sign=-1.0))


def test_feedback_values(tmp_path):
    freq = np.logspace(0, 8, 161)
    through = 1 / 1e6 + 2j * np.pi * freq * 8.7e-12
    total = through + 2j * np.pi * freq * 20e-15
    through_path = write_table(tmp_path / "through.dat", ["frequency", "through_re", "through_im"],
                               np.column_stack([freq, through.real, through.imag]))
    total_path = write_table(tmp_path / "total.dat", ["frequency", "total_re", "total_im"],
                             np.column_stack([freq, total.real, total.imag]))
    rf, cf, parasitic = read_feedback(through_path, total_path)
    assert rf == pytest.approx(1e6, rel=1e-9)
    assert cf == pytest.approx(8.7e-12, rel=1e-6)
    assert parasitic == pytest.approx(20e-15, rel=1e-4)


def test_input_values(tmp_path):
    freq = np.logspace(0, 6, 121)
    admittance = 4e-9 + 2j * np.pi * freq * 7.5e-12
    path = write_table(tmp_path / "input.dat", ["frequency", "y_re", "y_im"],
                       np.column_stack([freq, admittance.real, admittance.imag]))
    gin, cin = read_input(path)
    assert gin == pytest.approx(4e-9)
    assert cin == pytest.approx(7.5e-12, rel=1e-6)


def sink_files(tmp_path):
    codes = write_table(tmp_path / "codes.dat", ["code", "sink_current"],
                        [[code, -100e-9 * code] for code in range(CODES)])
    low = write_table(tmp_path / "low.dat", ["frequency", "onoise_spectrum"],
                      np.column_stack([GRID, np.full(GRID.size, 0.1e-12)]))
    high = write_table(tmp_path / "high.dat", ["frequency", "onoise_spectrum"],
                       np.column_stack([GRID, np.full(GRID.size, 0.4e-12)]))
    return codes, low, high


def test_sink_values(tmp_path):
    current, low, high = read_sink(*sink_files(tmp_path), GRID)
    assert current[3] == pytest.approx(300e-9)
    assert np.allclose(low, 0.1e-12) and np.allclose(high, 0.4e-12)


def test_sink_grid_differs(tmp_path):
    with pytest.raises(ModelError, match="differ from the amplifier noise grid"):
        read_sink(*sink_files(tmp_path), GRID * 1.01)


def test_missing_block_result(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        read_input(tmp_path / "input.dat")


def test_truncated_block_result(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("frequency zmag\n1.0 1e6\n10.0 1e6\n100.0\n")
    with pytest.raises(ModelError, match="1 column where the header has 2"):
        read_channel(path)


def test_non_numeric_block_result(tmp_path):
    path = tmp_path / "input.dat"
    path.write_text("frequency y_re y_im\n1.0 4e-9 4.7e-11\n10.0 nan(ind) 4.7e-10\n")
    with pytest.raises(ModelError, match="'nan\\(ind\\)' is not a number"):
        read_input(path)


def test_missing_column(tmp_path):
    path = write_table(tmp_path / "channel.dat", ["frequency", "vout"], [[1.0, 1e6], [10.0, 1e6]])
    with pytest.raises(ModelError, match="no column zmag"):
        read_channel(path)



# BENCH

def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_simulation(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken block\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\n"
                                     "op\nlet level = v(nowhere)\nwrdata broken.dat level\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(model, "DECKS", decks)
    monkeypatch.setitem(model.INCLUDES, "broken", [])
    monkeypatch.setitem(model.OUTPUTS, "broken", ["broken.dat"])
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(ModelError, match=r"v\(nowhere\).*model_broken\.log"):
        model.simulate("broken", environment)
