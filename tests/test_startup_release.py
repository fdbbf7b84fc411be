"""Reference start-up tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_release.py"
sys.path.insert(0, str(SCRIPT.parent))

import startup_release  # noqa: E402
import post_script  # noqa: E402

RELEASE = 12.5e-6
STOP = 13.5e-6
DESIGN_UA = 50.0
STUCK = 5e-9


def time_points():
    """Simulator-like points: coarse before the release, fine for 50 ns after it, then coarse again."""
    return np.unique(np.concatenate([np.linspace(11e-6, RELEASE, 300), RELEASE + np.geomspace(1e-13, 50e-9, 2000),
                                     np.linspace(RELEASE + 50e-9, STOP, 400)]))


def force(time, release=RELEASE):
    return np.clip((release - time) / 0.1e-9 + 0.5, 0.0, 1.0)


def write(folder, time, current, control=None, design=DESIGN_UA, name="startup.dat"):
    control = force(time) if control is None else control
    rows = ["time i_ref v(force) v(design_ua)"]
    rows += [f"{t:.12e} {i:.9e} {f:.9e} {design:.6e}" for t, i, f in zip(time, current, control)]
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(folder):
    return post_script.run(SCRIPT, folder)


figures = post_script.figures


def rise(time, settled, tau, delay=0.0):
    since = np.maximum(time - RELEASE - delay, 0.0)
    return np.where(time < RELEASE, STUCK, STUCK + (settled - STUCK) * (1 - np.exp(-since / tau)))


def test_exponential_start(tmp_path):
    print("checking a start with a 2 ns time constant: 90% after 2 ln 10 ns, and the settled current over its design value")
    time = time_points()
    write(tmp_path, time, rise(time, 45e-6, 2e-9))
    values = figures(run_script(tmp_path))
    assert values["t_start_ns"] == pytest.approx(2 * math.log(10), abs=0.02)
    assert values["current_ratio"] == pytest.approx(0.9, abs=1e-3)
    assert values["i_ref_settled_ua"] == pytest.approx(45, abs=0.01)


def test_delayed_start(tmp_path):
    print("checking a start that waits 6 ns and then rises with a 1 ns time constant")
    time = time_points()
    write(tmp_path, time, rise(time, 52e-6, 1e-9, delay=6e-9))
    values = figures(run_script(tmp_path))
    assert values["t_start_ns"] == pytest.approx(6 + math.log(10), abs=0.02)
    assert values["current_ratio"] == pytest.approx(1.04, abs=1e-3)


def test_overshoot_takes_the_first_crossing(tmp_path):
    print("checking that a ringing start is timed at its first crossing of 90%")
    time = time_points()
    since = np.maximum(time - RELEASE, 0.0)
    current = np.where(time < RELEASE, STUCK, 50e-6 * (1 - np.exp(-since / 1e-9) * np.cos(2 * math.pi * since / 8e-9)))
    write(tmp_path, time, current)
    values = figures(run_script(tmp_path))
    expected = time[np.flatnonzero((time > RELEASE) & (current >= 45e-6))[0]] - RELEASE
    assert values["t_start_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert values["t_start_ns"] < 4


def test_stuck_reference_prints_the_window(tmp_path):
    print("checking that a reference that stays stuck prints the whole window and a ratio near zero")
    time = time_points()
    write(tmp_path, time, np.full_like(time, STUCK))
    done = run_script(tmp_path)
    values = figures(done)
    assert values["t_start_ns"] == pytest.approx((STOP - RELEASE) * 1e9, rel=1e-6)
    assert values["current_ratio"] < 0.01
    assert "did not start" in done.stdout


def test_late_start_prints_the_window(tmp_path):
    print("checking that a reference that starts by leakage inside the final window is not taken as settled")
    time = time_points()
    write(tmp_path, time, rise(time, 50e-6, 20e-9, delay=900e-9))
    values = figures(run_script(tmp_path))
    assert values["t_start_ns"] == pytest.approx((STOP - RELEASE) * 1e9, rel=1e-6)


def test_reference_not_held_fails(tmp_path):
    print("checking that a reference already running at the release fails, so a broken force can't pass")
    time = time_points()
    write(tmp_path, time, np.full_like(time, 50e-6))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not held stuck" in done.stderr


def test_two_releases_fail(tmp_path):
    print("checking that a forcing control with two falling edges fails")
    time = time_points()
    control = np.where((time > 12.0e-6) & (time < 12.1e-6), 0.0, force(time))
    write(tmp_path, time, rise(time, 50e-6, 1e-9), control=control)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "falls 2 times" in done.stderr


def test_swapped_control_edge_fails(tmp_path):
    print("checking that a forcing control that rises at the release instead of falling fails")
    time = time_points()
    write(tmp_path, time, rise(time, 50e-6, 1e-9), control=1.0 - force(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "falls 0 times" in done.stderr


def test_collapsing_start_prints_the_window(tmp_path):
    print("checking that a reference that rises and falls back to its stuck state is not timed by its rising edge")
    time = time_points()
    current = np.where(time < RELEASE + 5e-9, rise(time, 50e-6, 1e-9), STUCK)
    write(tmp_path, time, current)
    values = figures(run_script(tmp_path))
    assert values["t_start_ns"] == pytest.approx((STOP - RELEASE) * 1e9, rel=1e-6)
    assert values["current_ratio"] < 0.01


def test_zero_design_value_fails(tmp_path):
    print("checking that a corner with no design value fails")
    time = time_points()
    write(tmp_path, time, rise(time, 50e-6, 1e-9), design=0.0)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no design current" in done.stderr


def test_missing_file_fails(tmp_path):
    print("checking that a missing waveform fails")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no waveform file" in done.stderr


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled waveform fails")
    time = time_points()
    path = write(tmp_path, time, rise(time, 50e-6, 1e-9))
    lines = path.read_text().split("\n")
    lines[100] = "1.7e-05 doAnalyses: TRAN: Timestep too small"
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line 101" in done.stderr


def test_missing_column_fails(tmp_path):
    print("checking that a waveform without the forcing control fails")
    time = time_points()
    path = write(tmp_path, time, rise(time, 50e-6, 1e-9))
    path.write_text(path.read_text().replace("v(force)", "v(forced)", 1))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no column v(force)" in done.stderr


def test_short_run_fails(tmp_path):
    print("checking that a run ending 100 ns after the release fails")
    time = time_points()
    time = time[time < RELEASE + 100e-9]
    write(tmp_path, time, rise(time, 50e-6, 1e-9))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "too soon" in done.stderr


def test_no_run_folder_fails():
    print("checking that an unset SIGNOFF_DIR fails")
    assert post_script.run_without_folder(SCRIPT).returncode != 0
