"""Wake-up envelope measurement tests"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "wake_envelope.py"
sys.path.insert(0, str(SCRIPT.parent))

import wake_envelope  # noqa: E402

CARRIER_HZ = 5.2e9
PERIOD = 1.0 / CARRIER_HZ
REFERENCE = 3.1623e-3
VDD = 1.2
STOP = 75e-9
EN_START = 5e-9
EN_RISE = 100e-12
EN_EDGE = EN_START + EN_RISE / 2


def uneven_time(stop=STOP, seed=7):
    """Return simulator-like time points, 2 to 10 ps apart."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 10e-12, int(stop / 5e-12) + 1000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def enable(time, start=EN_START):
    return np.clip((time - start) / EN_RISE, 0.0, 1.0) * VDD


def write_waveform(folder, time, rfout, en, vdd=None, name="wake.dat"):
    vdd = np.full_like(time, VDD) if vdd is None else vdd
    rows = ["time v(rfout) v(en) v(vdd)"]
    rows += [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, rfout, en, vdd)]
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(rows) + "\n")
    return path


def carrier(time, amplitude, drift=0.05):
    """Tone with a phase offset, a small second harmonic and a DC level that decays after the edge."""
    phase = 2 * math.pi * CARRIER_HZ * time + 0.7
    level = drift * np.where(time > EN_EDGE, np.exp(-(time - EN_EDGE) / 2e-9), 1.0)
    return amplitude * np.sin(phase) + 0.05 * amplitude * np.sin(2 * phase) + level


def expected_settle(time, amplitude):
    """Last instant outside 1 dB of the final amplitude, from the analytic envelope."""
    final = amplitude[-1]
    outside = np.flatnonzero(np.abs(20 * np.log10(np.maximum(amplitude, 1e-12) / final)) > 1.0)
    return time[outside[-1]] - EN_EDGE


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def check(folder, time, amplitude, en=None):
    """Run the script on a tone of the given envelope and compare both figures."""
    write_waveform(folder, time, carrier(time, amplitude), enable(time) if en is None else en)
    done = run_script(folder)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert len(lines) == 2
    values = dict(line.split(" = ") for line in lines)
    want_wake = expected_settle(time, amplitude) * 1e9
    want_gain = 20 * math.log10(amplitude[-1] / REFERENCE)
    assert abs(float(values["t_wake_ns"]) - want_wake) < PERIOD * 1e9
    assert abs(float(values["gain_db"]) - want_gain) < 0.1
    return float(values["t_wake_ns"]), float(values["gain_db"])


def test_reference_amplitude():
    print("checking the -40 dBm reference amplitude")
    assert wake_envelope.reference_amplitude() == pytest.approx(REFERENCE, rel=1e-4)


def test_step(tmp_path):
    print("checking a step from 0.2 mV to 10 mV at 20 ns")
    time = uneven_time()
    amplitude = np.where(time < 20e-9, 0.2e-3, 10e-3)
    wake, gain = check(tmp_path, time, amplitude)
    assert wake == pytest.approx(20 - EN_EDGE * 1e9, abs=0.2)
    assert gain == pytest.approx(10.0, abs=0.1)


def test_step_down_gain(tmp_path):
    print("checking a gain below 0 dB, so that a sign error shows")
    time = uneven_time()
    amplitude = np.where(time < 12e-9, 0.01e-3, 1e-3)
    _, gain = check(tmp_path, time, amplitude)
    assert gain == pytest.approx(-10.0, abs=0.1)


def test_ramp(tmp_path):
    print("checking a linear ramp from the edge to 10 ns after it")
    time = uneven_time()
    amplitude = np.clip((time - EN_EDGE) / 10e-9, 1e-3, 1.0) * 12e-3
    wake, _ = check(tmp_path, time, amplitude)
    assert wake == pytest.approx(10 * 10 ** (-1 / 20), abs=0.2)


def test_edge_after_a_falling_edge(tmp_path):
    print("checking that a falling EN edge is not taken as the edge")
    time = uneven_time()
    en = np.where(time < 2e-9, VDD, enable(time))
    amplitude = np.where(time < 20e-9, 0.2e-3, 10e-3)
    wake, _ = check(tmp_path, time, amplitude, en)
    assert wake == pytest.approx(20 - EN_EDGE * 1e9, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1], ids=["overshoot", "undershoot"])
def test_exponential_settling(tmp_path, sign):
    print(f"checking an envelope that settles from {'above' if sign > 0 else 'below'}")
    time = uneven_time()
    start = 8e-9
    tail = np.where(time > start, 0.6 * np.exp(-(time - start) / 4e-9), 0.6)
    amplitude = np.where(time < start, 0.05e-3, 10e-3 * (1 + sign * tail))
    wake, _ = check(tmp_path, time, amplitude)
    bound = 10 ** (1 / 20) - 1 if sign > 0 else 1 - 10 ** (-1 / 20)
    assert wake == pytest.approx((start + 4e-9 * math.log(0.6 / bound) - EN_EDGE) * 1e9, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1], ids=["last_above", "last_below"])
def test_ringing(tmp_path, sign):
    print(f"checking a ringing envelope whose last excursion is {'above' if sign > 0 else 'below'}")
    time = uneven_time()
    start = 10e-9
    since = np.maximum(time - start, 0.0)
    ring = sign * 0.5 * np.exp(-since / 6e-9) * np.cos(2 * math.pi * since / 7e-9)
    amplitude = np.where(time < start, 0.05e-3, 8e-3 * (1 + ring))
    check(tmp_path, time, amplitude)


def test_overshoot_and_undershoot_differ(tmp_path):
    print("checking that overshoot and undershoot of unequal size give unequal times, in both orders")
    time = uneven_time()
    start = 8e-9
    since = np.maximum(time - start, 0.0)
    results = []
    for high, low in ((0.8, 0.3), (0.3, 0.8)):
        tail = np.where(since < 15e-9, high * np.exp(-since / 3e-9), 0.0)
        dip = np.where(since >= 15e-9, -low * np.exp(-(since - 15e-9) / 3e-9), 0.0)
        amplitude = np.where(time < start, 0.05e-3, 10e-3 * (1 + tail + dip))
        results.append(check(tmp_path, time, amplitude)[0])
    assert results[0] < results[1]


def test_missing_file(tmp_path):
    print("checking that a missing file fails")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no waveform file" in done.stderr


def test_no_run_folder():
    print("checking that an unset SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0


def test_garbled_file(tmp_path):
    print("checking that a garbled file fails")
    time = uneven_time()
    path = write_waveform(tmp_path, time, carrier(time, 1e-3), enable(time))
    lines = path.read_text().split("\n")
    lines[500] = "1.0e-09 0.0 Error: timestep too small"
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line 501" in done.stderr


def test_short_file(tmp_path):
    print("checking that a short file fails")
    time = uneven_time()[:20]
    write_waveform(tmp_path, time, carrier(time, 1e-3), enable(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "too short" in done.stderr


def test_truncated_run(tmp_path):
    print("checking that a run ending before the final window fails")
    time = uneven_time(stop=12e-9)
    write_waveform(tmp_path, time, carrier(time, np.full_like(time, 1e-3)), enable(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "final window" in done.stderr


def test_missing_column(tmp_path):
    print("checking that a file without v(en) fails")
    time = uneven_time()
    path = write_waveform(tmp_path, time, carrier(time, 1e-3), enable(time))
    path.write_text(path.read_text().replace("v(en)", "v(enable)", 1))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no column v(en)" in done.stderr


def test_no_edge(tmp_path):
    print("checking that a file with EN held low fails")
    time = uneven_time()
    write_waveform(tmp_path, time, carrier(time, np.full_like(time, 1e-3)), np.zeros_like(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "never rises" in done.stderr


def test_never_settles(tmp_path):
    print("checking that an envelope still rising at the end fails")
    time = uneven_time()
    amplitude = np.clip((time - 60e-9) / 15e-9, 1e-3, 1.0) * 10e-3
    write_waveform(tmp_path, time, carrier(time, amplitude), enable(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "never settles" in done.stderr


def test_always_on(tmp_path):
    print("checking that an output already on before the edge fails")
    time = uneven_time()
    write_waveform(tmp_path, time, carrier(time, np.full_like(time, 10e-3), drift=0.0), enable(time))
    done = run_script(tmp_path)
    assert done.returncode != 0


def test_nan(tmp_path):
    print("checking that a NaN fails")
    time = uneven_time()
    output = carrier(time, np.full_like(time, 1e-3))
    output[3000] = np.nan
    write_waveform(tmp_path, time, output, enable(time))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "NaN" in done.stderr


def test_rising_edge_interpolates():
    print("checking the EN crossing at VDD/2 on both slopes")
    time = np.linspace(0, 10e-9, 1001)
    en = np.clip((time - 4e-9) / 1e-9, 0, 1) * VDD
    assert wake_envelope.rising_edge(time, en, VDD / 2) == pytest.approx(4.5e-9, abs=1e-13)
    with pytest.raises(wake_envelope.MeasureError):
        wake_envelope.rising_edge(time, VDD - en, VDD / 2)


def test_envelope_of_steady_tone():
    print("checking the envelope of a steady 2 mV tone with a DC ramp")
    step = 1 / (CARRIER_HZ * 64)
    grid = np.arange(20000) * step
    signal = 2e-3 * np.cos(2 * math.pi * CARRIER_HZ * grid - 1.1) + 0.3 + grid * 1e6
    _, amplitude = wake_envelope.envelope(grid, signal, CARRIER_HZ, 64)
    assert np.max(np.abs(amplitude - 2e-3)) < 2e-6


def test_resample_keeps_amplitude():
    print("checking that resampling a tone sampled every 8 to 10 ps keeps its amplitude within 0.01 dB")
    generator = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(8e-12, 10e-12, 3000))])
    time = np.insert(time, 1000, time[1000])
    signal = 5e-3 * np.sin(2 * math.pi * CARRIER_HZ * time + 0.3)
    grid, values = wake_envelope.resample(time, signal, 1 / (CARRIER_HZ * 64))
    _, amplitude = wake_envelope.envelope(grid, values, CARRIER_HZ, 64)
    assert np.max(np.abs(20 * np.log10(amplitude / 5e-3))) < 0.01
