"""Tests of the bias block bench measurements"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("bias_corners", ROOT / "benches/blocks/bias_corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def test_settle_time_of_a_rising_exponential():
    time = np.linspace(0, 100e-9, 100001)
    start, tau = 10e-9, 4e-9
    values = np.where(time < start, 0.0, 0.7 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(100)
    assert bench.settle_time(time, values, start, 100e-9) == pytest.approx(expected, rel=0.01)


def test_settle_time_of_a_falling_overshoot():
    time = np.linspace(0, 100e-9, 100001)
    start, tau = 10e-9, 2e-9
    values = np.where(time < start, 0.0, 0.8 * (1 + 0.5 * np.exp(-(time - start) / tau)))
    expected = tau * math.log(50)
    assert bench.settle_time(time, values, start, 100e-9) == pytest.approx(expected, rel=0.01)


def test_settle_time_is_zero_for_a_flat_trace():
    time = np.linspace(0, 10e-9, 101)
    assert bench.settle_time(time, np.full(101, 0.5), 1e-9, 10e-9) == 0.0


def test_settle_time_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.settle_time([0, 1e-9], [0.5], 0, 1e-9)
    with pytest.raises(ValueError):
        bench.settle_time([0, 1e-9], [0.5, 0.5], 2e-9, 3e-9)
    with pytest.raises(ValueError):
        bench.settle_time([0, 1e-9, 2e-9], [1, 0, 0], 0, 2e-9)


def test_read_wake_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        bench.read_wake(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(ValueError):
        bench.read_wake(garbled)


def test_read_scalar_fails_when_absent():
    assert bench.read_scalar("t_pwr_n_rise        =  5.2e-10 targ= 1e-7\n", "t_pwr_n_rise") == pytest.approx(5.2e-10)
    with pytest.raises(ValueError):
        bench.read_scalar("t_pwr_n_fall = failed\n", "t_pwr_n_fall")


def test_pd_deck_moves_to_85_c():
    deck = bench.build_pd_deck("ss_cold")
    assert ".temp 85" in deck and ".temp -20" not in deck


def test_unknown_corner_exits_non_zero():
    with pytest.raises(SystemExit) as stop:
        bench.main(["nowhere"])
    assert stop.value.code != 0
