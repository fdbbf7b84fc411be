"""Loop margin tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_margins.py"
KNOWN_LOOP = ROOT / "tests" / "cases" / "loop_known.sp"
sys.path.insert(0, str(SCRIPT.parent))

import loop_margins  # noqa: E402
import post_script  # noqa: E402

# known loop: 100 (1000/1100) / ((1 + s/p1)(1 + s/p2)(1 + s/p3))
DC_GAIN = 100 * 1000 / 1100
POLES_HZ = (10e6, 1e9, 5e9)


def known_ratio(frequency):
    s = 1j * np.asarray(frequency, dtype=float)
    return DC_GAIN / np.prod([1 + s / pole for pole in POLES_HZ], axis=0)


def bisect(function, low, high):
    """Return the root of a function that changes sign once between low and high (in Hz), on a log scale."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def known_margins():
    """Phase margin at the 0 dB crossing and gain margin at the -180 degree crossing, from the formula."""
    unity = bisect(lambda f: abs(known_ratio(f)) - 1, 1e6, 1e11)
    phase = math.degrees(sum(-math.atan(unity / pole) for pole in POLES_HZ))
    inverted = bisect(lambda f: sum(math.atan(f / pole) for pole in POLES_HZ) - math.pi, 1e6, 1e11)
    return unity, 180 + phase, inverted, -20 * math.log10(abs(known_ratio(inverted)))


def write_loop(folder, frequency, ratio):
    """Write probe readings that give the return ratio through Tian's formula.

    Equal voltage and current ratios of 2T + 1 combine to T.
    """
    both = 2 * np.asarray(ratio) + 1
    downstream = np.ones_like(both)
    upstream = -both * downstream
    probe = -both / (1 + both)
    rows = ["frequency vu_re vu_im vd_re vd_im ip_re ip_im"]
    for values in zip(frequency, upstream.real, upstream.imag, downstream.real, downstream.imag, probe.real, probe.imag):
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path = pathlib.Path(folder) / "loop.dat"
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(folder):
    return post_script.run(SCRIPT, folder)


figures = post_script.figures


def sweep():
    return np.logspace(7, 11, 161)


def shaped(frequency, gain_points, phase_points):
    """Return a return ratio whose gain (dB) and phase (degrees) run straight between (Hz, value) points on a log scale."""
    logs = np.log10(frequency)
    gain = np.interp(logs, [math.log10(f) for f, _ in gain_points], [value for _, value in gain_points])
    phase = np.interp(logs, [math.log10(f) for f, _ in phase_points], [value for _, value in phase_points])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.fixture(scope="module")
def known_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_loop")
    done = subprocess.run(["ngspice", "-b", str(KNOWN_LOOP)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_ngspice_is_there():
    print("checking that ngspice can be found, since the known loop needs it")
    assert shutil.which("ngspice")


def test_known_loop_ratio(known_loop):
    print("checking the return ratio of the three-pole loop against its formula, with loading on both sides of the probe")
    data = loop_margins.read_loop(known_loop / "loop.dat")
    ratio = loop_margins.return_ratio(data)
    assert np.max(np.abs(ratio / known_ratio(data["frequency"]) - 1)) < 5e-3


def test_known_loop_margins(known_loop):
    print("checking the phase and gain margins of the three-pole loop against the formula")
    unity, phase_margin, inverted, gain_margin = known_margins()
    print(f"formula: {phase_margin:.3f} deg at {unity / 1e9:.4f} GHz, {gain_margin:.3f} dB at {inverted / 1e9:.4f} GHz")
    values = figures(run_script(known_loop))
    assert values["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert values["gm_db"] == pytest.approx(gain_margin, abs=0.05)
    assert values["f_unity_1_ghz"] == pytest.approx(unity / 1e9, rel=5e-3)
    assert values["f_180_1_ghz"] == pytest.approx(inverted / 1e9, rel=5e-3)
    assert values["unity_crossings"] == 1 and values["phase_crossings"] == 1


def test_synthetic_round_trip(tmp_path):
    print("checking that the synthetic probe readings give back their return ratio")
    frequency = sweep()
    write_loop(tmp_path, frequency, known_ratio(frequency))
    ratio = loop_margins.return_ratio(loop_margins.read_loop(tmp_path / "loop.dat"))
    assert np.max(np.abs(ratio / known_ratio(frequency) - 1)) < 1e-7


@pytest.mark.parametrize("worse", ["first", "second"])
def test_least_phase_margin(tmp_path, worse):
    print(f"checking that the least phase margin is taken when the {worse} of three crossings is the worse")
    frequency = sweep()
    gain = [(1e7, 20), (1e8, -10), (3e9, -10), (5e9, 5), (8e9, 5), (2e10, -30), (1e11, -60)]
    low, high = (-150, -100) if worse == "first" else (-100, -150)
    phase = [(1e7, low), (2e9, low), (2.5e9, high), (1e11, high)]
    write_loop(tmp_path, frequency, shaped(frequency, gain, phase))
    values = figures(run_script(tmp_path))
    assert values["unity_crossings"] == 3
    assert values["pm_deg"] == pytest.approx(30, abs=0.5)
    first, second = (30, 80) if worse == "first" else (80, 30)
    assert values["pm_1_deg"] == pytest.approx(first, abs=0.5)
    assert values["pm_2_deg"] == pytest.approx(second, abs=0.5)


@pytest.mark.parametrize("worse", ["first", "second"])
def test_least_gain_margin(tmp_path, worse):
    print(f"checking that the least gain margin is taken when the {worse} of two -180 degree crossings is the worse")
    frequency = sweep()
    near, far = (-6, -20) if worse == "first" else (-20, -6)
    gain = [(1e7, 20), (1.5e8, near), (3e9, near), (3.5e9, far), (1e11, far)]
    phase = [(1e7, -90), (1e8, -120), (1e9, -220), (3e9, -220), (6e9, -140), (1e10, -140), (3e10, -220), (1e11, -220)]
    write_loop(tmp_path, frequency, shaped(frequency, gain, phase))
    values = figures(run_script(tmp_path))
    assert values["phase_crossings"] == 3
    assert values["gm_db"] == pytest.approx(6, abs=0.3)
    assert values["gm_1_db"] == pytest.approx(-near, abs=0.5)


def test_phase_sign(tmp_path):
    print("checking that a crossing at +150 degrees counts as 30 degrees of margin, as -150 does")
    frequency = sweep()
    gain = [(1e7, 20), (1e11, -60)]
    for phase in (150, -150):
        write_loop(tmp_path, frequency, shaped(frequency, gain, [(1e7, phase), (1e11, phase)]))
        values = figures(run_script(tmp_path))
        assert values["pm_deg"] == pytest.approx(30, abs=0.01)


def test_positive_feedback_has_no_margin(tmp_path):
    print("checking that a loop at 180 degrees through its 0 dB crossing reads about zero margin")
    frequency = sweep()
    ratio = shaped(frequency, [(1e7, 20), (1e11, -60)], [(1e7, -175), (1e11, -185)])
    write_loop(tmp_path, frequency, ratio)
    values = figures(run_script(tmp_path))
    assert values["pm_deg"] < 5


def test_no_phase_crossing(tmp_path):
    print("checking that a loop that never reaches -180 degrees prints no gain margin")
    frequency = sweep()
    write_loop(tmp_path, frequency, shaped(frequency, [(1e7, 20), (1e11, -60)], [(1e7, -90), (1e11, -90)]))
    done = run_script(tmp_path)
    values = figures(done)
    assert values["pm_deg"] == pytest.approx(90, abs=0.01)
    assert "gm_db" not in values
    assert "no gain margin" in done.stdout


def test_no_unity_crossing_fails(tmp_path):
    print("checking that a loop gain that never reaches 0 dB fails, since the probe may be outside the loop")
    frequency = sweep()
    write_loop(tmp_path, frequency, shaped(frequency, [(1e7, -10), (1e11, -60)], [(1e7, -90), (1e11, -200)]))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "never reaches 0 dB" in done.stderr


def test_gain_above_0db_at_the_top_fails(tmp_path):
    print("checking that a loop gain still above 0 dB at the top of the sweep fails")
    frequency = sweep()
    write_loop(tmp_path, frequency, shaped(frequency, [(1e7, 20), (1e9, -5), (1e11, 3)], [(1e7, -90), (1e11, -90)]))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "top of the sweep" in done.stderr


def test_open_probe_fails(tmp_path):
    print("checking that a downstream reading of zero fails")
    frequency = sweep()
    path = write_loop(tmp_path, frequency, known_ratio(frequency))
    lines = path.read_text().split("\n")
    words = lines[5].split()
    words[3] = words[4] = "0.0"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "probe reading is zero" in done.stderr


def test_missing_file_fails(tmp_path):
    print("checking that a missing loop file fails")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no waveform file" in done.stderr and "loop.dat" in done.stderr


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled loop file fails")
    frequency = sweep()
    path = write_loop(tmp_path, frequency, known_ratio(frequency))
    lines = path.read_text().split("\n")
    lines[30] = "1.0e9 Error: no such vector"
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line 31" in done.stderr


def test_missing_column_fails(tmp_path):
    print("checking that a loop file without the current injection fails")
    frequency = sweep()
    path = write_loop(tmp_path, frequency, known_ratio(frequency))
    path.write_text(path.read_text().replace("ip_im", "ip_imag", 1))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no column ip_im" in done.stderr


def test_falling_frequency_fails(tmp_path):
    print("checking that a sweep whose frequencies do not rise fails")
    frequency = sweep()[::-1]
    write_loop(tmp_path, frequency, known_ratio(frequency))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "do not rise" in done.stderr


def test_no_run_folder_fails():
    print("checking that an unset SIGNOFF_DIR fails")
    assert post_script.run_without_folder(SCRIPT).returncode != 0


def test_wrapped():
    print("checking the angle wrap")
    assert loop_margins.wrapped(190) == pytest.approx(-170)
    assert loop_margins.wrapped(-190) == pytest.approx(170)
    assert loop_margins.wrapped(180) == pytest.approx(180)
    assert loop_margins.wrapped(-30) == pytest.approx(-30)
