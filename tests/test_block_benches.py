"""Tests of the bias and output block bench measurements"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches/blocks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


settle = load("bias_settle")
two_tone = load("two_tone")


# bias settling
def write_bias_file(path, time, en, nbias, vb4, vdd=1.2):
    rows = ["time v(en) v(vdd) v(nbias) v(vb4)"]
    rows += [f"{t:.6e} {e:.6e} {vdd:.6e} {n:.6e} {v:.6e}" for t, e, n, v in zip(time, en, nbias, vb4)]
    path.write_text("\n".join(rows) + "\n")


def test_settle_time_of_a_rising_exponential():
    print("a 4 ns exponential settles to 1% in 4 ln(100) ns")
    time = np.linspace(0, 100e-9, 100001)
    start, tau = 10e-9, 4e-9
    values = np.where(time < start, 0.0, 0.7 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(100)
    assert settle.settle_time(time, values, start, 100e-9) == pytest.approx(expected, rel=0.01)


def test_settle_time_of_a_falling_overshoot():
    print("an overshoot of 50% with 2 ns settles in 2 ln(50) ns")
    time = np.linspace(0, 100e-9, 100001)
    start, tau = 10e-9, 2e-9
    values = np.where(time < start, 0.0, 0.8 * (1 + 0.5 * np.exp(-(time - start) / tau)))
    expected = tau * math.log(50)
    assert settle.settle_time(time, values, start, 100e-9) == pytest.approx(expected, rel=0.01)


def test_a_flat_trace_has_no_settling_time():
    print("a trace that never moves after the edge cannot be timed")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(settle.MeasureError):
        settle.settle_time(time, np.full(101, 0.5), 1e-9, 10e-9)


def test_whole_file_times_both_traces_from_the_en_edge(tmp_path):
    print("NBIAS with 3 ns and VB4 with 6 ns, EN up at 50 ns and down at 200 ns")
    time = np.linspace(0, 400e-9, 40001)
    en = np.where((time > 50e-9) & (time < 200e-9), 1.2, 0.0)
    after = np.clip(time - 50e-9, 0, None)
    running = (time > 50e-9) & (time < 200e-9)
    nbias = np.where(running, 0.7 * (1 - np.exp(-after / 3e-9)), 0.0)
    vb4 = np.where(running, 0.85 * (1 - np.exp(-after / 6e-9)), 0.0)
    path = tmp_path / "bias_wake.dat"
    write_bias_file(path, time, en, nbias, vb4)
    figures = settle.measure(path)
    assert figures["t_nbias_ns"] == pytest.approx(3 * math.log(100), rel=0.02)
    assert figures["t_vb4_ns"] == pytest.approx(6 * math.log(100), rel=0.02)


def test_bias_file_missing_garbled_or_without_en_fails(tmp_path):
    print("a missing, garbled or EN-less file raises")
    with pytest.raises(settle.MeasureError):
        settle.measure(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(en) v(vdd) v(nbias) v(vb4)\n" + "0 1 x 2 3\n" * 200)
    with pytest.raises(settle.MeasureError):
        settle.measure(garbled)
    flat = tmp_path / "flat.dat"
    time = np.linspace(0, 400e-9, 401)
    write_bias_file(flat, time, np.zeros(401), np.full(401, 0.7), np.full(401, 0.8))
    with pytest.raises(settle.MeasureError):
        settle.measure(flat)


# two-tone
def window():
    return np.linspace(20e-9, 120e-9, 200001)


def write_tone_file(path, time, values):
    rows = ["time v(rfout)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


def test_tone_amplitude_separates_close_tones():
    print("two tones 10 MHz apart are read apart")
    time = window()
    values = (0.3 * np.cos(2 * math.pi * two_tone.TONE_LOW * time)
              + 0.1 * np.sin(2 * math.pi * two_tone.TONE_HIGH * time))
    assert two_tone.tone_amplitude(time, values, two_tone.TONE_LOW) == pytest.approx(0.3, rel=1e-3)
    assert two_tone.tone_amplitude(time, values, two_tone.TONE_HIGH) == pytest.approx(0.1, rel=1e-3)
    assert two_tone.tone_amplitude(time, values, 2 * two_tone.TONE_LOW - two_tone.TONE_HIGH) < 1e-4


def test_power_of_100_mv_peak_is_minus_10_dbm():
    print("0.1 V peak into 50 ohm is -10 dBm")
    assert two_tone.power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)


def test_oip3_takes_the_worse_side_in_either_order():
    print("the lower intercept of the two sides is taken")
    assert two_tone.oip3_dbm([-10, -10], [-50, -46]) == pytest.approx(8.0)
    assert two_tone.oip3_dbm([-10, -10], [-46, -50]) == pytest.approx(8.0)


def test_oip3_of_a_cubic_matches_theory(tmp_path):
    print("a cubic with a known intercept, through the whole file")
    time = window()
    amplitude, gain, cubic = 0.01, 1.0, -4.0
    x = amplitude * (np.cos(2 * math.pi * two_tone.TONE_LOW * time) + np.cos(2 * math.pi * two_tone.TONE_HIGH * time))
    path = tmp_path / "two_tone.dat"
    write_tone_file(path, time, gain * x + cubic * x ** 3)
    expected = two_tone.power_dbm(gain * math.sqrt(4 / 3 * abs(gain / cubic)))
    assert two_tone.measure(path)["oip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_two_tone_rejects_missing_tone_or_garbled_file(tmp_path):
    print("a missing tone, file or number raises")
    with pytest.raises(two_tone.MeasureError):
        two_tone.oip3_dbm([-10], [-50, -50])
    with pytest.raises(two_tone.MeasureError):
        two_tone.measure(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(rfout)\n" + "0 nan-ish\n" * 2000)
    with pytest.raises(two_tone.MeasureError):
        two_tone.measure(garbled)
    silent = tmp_path / "silent.dat"
    write_tone_file(silent, window()[::50], np.zeros(len(window()[::50])))
    with pytest.raises(two_tone.MeasureError):
        two_tone.measure(silent)


def test_window_must_hold_whole_beats(tmp_path):
    print("one or two whole beats are taken, a window of 0.95 beat is refused")
    assert two_tone.whole_beats(window()) == 1
    assert two_tone.whole_beats(np.linspace(10e-9, 210e-9, 11)) == 2
    short = np.linspace(20e-9, 115e-9, 190001)
    path = tmp_path / "two_tone.dat"
    write_tone_file(path, short, 0.1 * np.cos(2 * math.pi * two_tone.TONE_LOW * short))
    with pytest.raises(two_tone.MeasureError, match="whole number"):
        two_tone.measure(path)
