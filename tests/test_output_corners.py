"""Tests of the output stage block bench measurements"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("output_corners", ROOT / "benches/blocks/output_corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def window():
    return np.linspace(bench.WINDOW_START, bench.WINDOW_START + bench.WINDOW, 200001)


def test_tone_amplitude_separates_close_tones():
    time = window()
    values = 0.3 * np.cos(2 * math.pi * bench.TONE_LOW * time) + 0.1 * np.sin(2 * math.pi * bench.TONE_HIGH * time)
    assert bench.tone_amplitude(time, values, bench.TONE_LOW) == pytest.approx(0.3, rel=1e-3)
    assert bench.tone_amplitude(time, values, bench.TONE_HIGH) == pytest.approx(0.1, rel=1e-3)
    assert bench.tone_amplitude(time, values, 2 * bench.TONE_LOW - bench.TONE_HIGH) < 1e-4


def test_power_of_100_mv_peak_is_minus_10_dbm():
    assert bench.power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)


def test_oip3_takes_the_worse_side_in_either_order():
    assert bench.oip3_dbm([-10, -10], [-50, -46]) == pytest.approx(8.0)
    assert bench.oip3_dbm([-10, -10], [-46, -50]) == pytest.approx(8.0)


def test_oip3_of_a_cubic_matches_theory():
    time = window()
    amplitude = 0.01
    gain, cubic = 1.0, -4.0
    x = amplitude * (np.cos(2 * math.pi * bench.TONE_LOW * time) + np.cos(2 * math.pi * bench.TONE_HIGH * time))
    y = gain * x + cubic * x ** 3
    fundamentals = [bench.power_dbm(bench.tone_amplitude(time, y, f)) for f in (bench.TONE_LOW, bench.TONE_HIGH)]
    spacing = bench.TONE_HIGH - bench.TONE_LOW
    products = [bench.power_dbm(bench.tone_amplitude(time, y, f))
                for f in (bench.TONE_LOW - spacing, bench.TONE_HIGH + spacing)]
    expected = bench.power_dbm(gain * math.sqrt(4 / 3 * abs(gain / cubic)))
    assert bench.oip3_dbm(fundamentals, products) == pytest.approx(expected, abs=0.1)


def test_oip3_rejects_a_missing_tone():
    with pytest.raises(ValueError):
        bench.oip3_dbm([-10], [-50, -50])


def test_read_scalar_fails_when_absent_or_repeated():
    assert bench.read_scalar("gain_5g2_db         =  1.25e+00\n", "gain_5g2_db") == pytest.approx(1.25)
    with pytest.raises(ValueError):
        bench.read_scalar("gain_3g1_db = 1\n", "gain_5g2_db")
    with pytest.raises(ValueError):
        bench.read_scalar("cin_max_ff = 1\ncin_max_ff = 2\n", "cin_max_ff")


def test_read_waveform_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        bench.read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\nnot numbers here\n")
    with pytest.raises(ValueError):
        bench.read_waveform(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 2\n")
    with pytest.raises(ValueError):
        bench.read_waveform(short)


def test_unknown_corner_exits_non_zero():
    with pytest.raises(SystemExit) as stop:
        bench.main(["nowhere"])
    assert stop.value.code != 0
