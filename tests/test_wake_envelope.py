"""Wake-up envelope measurement tests"""

import math
import os
import pathlib
import re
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


def uneven_time(stop=STOP, seed=7, start=0.0):
    """Return simulator-like time points, 2 to 10 ps apart."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 10e-12, int((stop - start) / 5e-12) + 1000)
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def enable(time, start=EN_START):
    return np.clip((time - start) / EN_RISE, 0.0, 1.0) * VDD


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    values = np.column_stack([time] + [columns[name] for name in columns])
    rows += [" ".join(f"{value:.15e}" for value in row) for row in values]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_waveform(folder, time, rfout, en, vdd=None, name="wake_settled.dat", nodes=None):
    vdd = np.full_like(time, VDD) if vdd is None else vdd
    columns = {"v(rfout)": rfout, "v(en)": en, "v(vdd)": vdd}
    columns.update({"v(xdut.z)": np.full_like(time, 0.4)} if nodes is None else nodes)
    return write_table(pathlib.Path(folder) / name, time, columns)


def carrier(time, amplitude, drift=0.05, edge=EN_EDGE):
    """Tone with a phase offset, a small second harmonic and a DC level that decays after the edge."""
    phase = 2 * math.pi * CARRIER_HZ * time + 0.7
    level = drift * np.exp(-np.maximum(time - edge, 0.0) / 2e-9)
    return amplitude * np.sin(phase) + 0.05 * amplitude * np.sin(2 * phase) + level


def expected_settle(time, amplitude, edge=EN_EDGE):
    """Last instant outside 1 dB of the final amplitude, from the analytic envelope."""
    final = amplitude[-1]
    outside = np.flatnonzero(np.abs(20 * np.log10(np.maximum(amplitude, 1e-12) / final)) > 1.0)
    return time[outside[-1]] - edge


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def check(folder, time, amplitude, en=None):
    """Measure one case of a tone with the given envelope and compare both figures."""
    path = write_waveform(folder, time, carrier(time, amplitude), enable(time) if en is None else en)
    wake, gain, _, _ = wake_envelope.measure(path)
    print(f"t_wake {wake:.3f} ns, gain {gain:.3f} dB")
    want_wake = expected_settle(time, amplitude) * 1e9
    want_gain = 20 * math.log10(amplitude[-1] / REFERENCE)
    assert abs(wake - want_wake) < PERIOD * 1e9
    assert abs(gain - want_gain) < 0.1
    return wake, gain


def measure_fails(folder, time, rfout, en, match, **keywords):
    path = write_waveform(folder, time, rfout, en, **keywords)
    with pytest.raises(wake_envelope.MeasureError, match=match):
        wake_envelope.measure(path)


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
    with pytest.raises(wake_envelope.MeasureError, match="no waveform file"):
        wake_envelope.measure(tmp_path / "wake_settled.dat")


def test_garbled_file(tmp_path):
    print("checking that a garbled file fails")
    time = uneven_time()
    path = write_waveform(tmp_path, time, carrier(time, 1e-3), enable(time))
    lines = path.read_text().split("\n")
    lines[500] = "1.0e-09 0.0 Error: timestep too small"
    path.write_text("\n".join(lines))
    with pytest.raises(wake_envelope.MeasureError, match="line 501"):
        wake_envelope.measure(path)


def test_short_file(tmp_path):
    print("checking that a short file fails")
    time = uneven_time()[:20]
    measure_fails(tmp_path, time, carrier(time, 1e-3), enable(time), "too short")


def test_truncated_run(tmp_path):
    print("checking that a run ending before the final window fails")
    time = uneven_time(stop=12e-9)
    measure_fails(tmp_path, time, carrier(time, np.full_like(time, 1e-3)), enable(time), "final window")


def test_missing_column(tmp_path):
    print("checking that a file without v(en) fails")
    time = uneven_time()
    path = write_waveform(tmp_path, time, carrier(time, 1e-3), enable(time))
    path.write_text(path.read_text().replace("v(en)", "v(enable)", 1))
    with pytest.raises(wake_envelope.MeasureError, match=r"no column v\(en\)"):
        wake_envelope.measure(path)


def test_no_edge(tmp_path):
    print("checking that a file with EN held low fails")
    time = uneven_time()
    measure_fails(tmp_path, time, carrier(time, np.full_like(time, 1e-3)), np.zeros_like(time), "never rises")


def test_never_settles(tmp_path):
    print("checking that an envelope still rising at the end fails")
    time = uneven_time()
    amplitude = np.clip((time - 60e-9) / 15e-9, 1e-3, 1.0) * 10e-3
    measure_fails(tmp_path, time, carrier(time, amplitude), enable(time), "never settles")


def test_creeping_final_window_fails(tmp_path):
    print("checking that an envelope still creeping up 0.5 dB through the final window fails")
    time = uneven_time()
    creep = 10 ** (np.clip((time - 45e-9) / 30e-9, 0.0, 1.0) * 0.75 / 20)
    amplitude = np.where(time < 20e-9, 0.2e-3, 10e-3 * creep)
    measure_fails(tmp_path, time, carrier(time, amplitude), enable(time), "still moves")


def test_always_on(tmp_path):
    print("checking that an output already on before the edge fails")
    time = uneven_time()
    measure_fails(tmp_path, time, carrier(time, np.full_like(time, 10e-3), drift=0.0), enable(time), "before EN")


def test_nan(tmp_path):
    print("checking that a NaN fails")
    time = uneven_time()
    output = carrier(time, np.full_like(time, 1e-3))
    output[3000] = np.nan
    measure_fails(tmp_path, time, output, enable(time), "NaN")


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


SETTLED_EDGE = 100e-9 + EN_RISE / 2
DISCHARGED_EDGE = EN_EDGE


def case_time(edge, stop, coarse=1e-9):
    """Coarse steps through power-down, then simulator-like steps from the tone's start."""
    return np.concatenate([np.arange(0.0, edge - 2e-9, coarse), uneven_time(stop=stop, start=edge - 2e-9)])


def bump(time, centre, height, width=0.3e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def write_case(folder, case, edge, wake, amplitude, kick=0.0, dip=0.0, drift=0.0, coarse=1e-9):
    """Write one case: a tone that steps up at edge + wake, and coupled and other nodes of known levels.

    Z rests at 1.0 V in power-down (moving by drift over the stretch), steps to 0.37 V
    at the edge and is kicked by kick volts 0.8 ns after it. The output stage's source node
    dips by dip volts below 0 V, 2 ns after the edge.
    """
    stop = edge + 55e-9
    time = case_time(edge, stop, coarse)
    envelope = np.where(time < edge + wake, 0.05e-3, amplitude)
    rfout = carrier(time, envelope, edge=edge) * (time > edge - 1e-9)
    en = np.clip((time - (edge - EN_RISE / 2)) / EN_RISE, 0.0, 1.0) * VDD
    running = time > edge
    since = np.maximum(time - edge, 0.0)
    z = np.where(running, 0.37, 1.0 + drift * (time - edge) / edge)
    z = z + bump(time, edge + 0.8e-9, kick)
    gn2 = np.where(running, 0.69 * (1 - np.exp(-since / 2e-9)), 0.0)
    coupled = {"v(xdut.z)": z, "v(xdut.xcore.gn2)": gn2}
    write_waveform(folder, time, rfout, en, name=f"wake_{case}.dat", nodes=coupled)
    others = {"v(xdut.xoutput.s)": np.where(running, 0.1, 0.0) - bump(time, edge + 2e-9, dip),
              "v(xdut.xoutput.d)": np.full_like(time, VDD)}
    write_table(pathlib.Path(folder) / f"wake_{case}_nodes.dat", time, others)


def write_folder(folder, settled=(20e-9, 10e-3), discharged=(12e-9, 10e-3), **keywords):
    settled_keywords = {key[8:]: value for key, value in keywords.items() if key.startswith("settled_")}
    discharged_keywords = {key[11:]: value for key, value in keywords.items() if key.startswith("discharged_")}
    write_case(folder, "settled", SETTLED_EDGE, *settled, **settled_keywords)
    write_case(folder, "discharged", DISCHARGED_EDGE, *discharged, **discharged_keywords)


def report(folder):
    done = run_script(folder)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    return done, {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def described(done, word):
    """Return (node, volts, case) from the line that names the highest or lowest node."""
    match = re.search(rf"{word} node voltage: (\S+) at (\S+) V, \S+ ns after the EN edge of the (\S+) start", done.stdout)
    assert match, f"no line names the {word} node"
    return match.group(1), float(match.group(2)), match.group(3)


def test_two_cases(tmp_path):
    print("checking both starts: known wake-up times, gains, levels and extremes")
    write_folder(tmp_path, settled=(20e-9, 10e-3), discharged=(12e-9, 5e-3), settled_kick=1.5, discharged_dip=0.2)
    done, values = report(tmp_path)
    assert values["t_wake_settled_ns"] == pytest.approx(20, abs=0.2)
    assert values["t_wake_discharged_ns"] == pytest.approx(12, abs=0.2)
    assert values["t_wake_ns"] == values["t_wake_settled_ns"]
    assert values["gain_settled_db"] == pytest.approx(20 * math.log10(10e-3 / REFERENCE), abs=0.1)
    assert values["gain_db"] == pytest.approx(20 * math.log10(5e-3 / REFERENCE), abs=0.1)
    assert values["pd_z_v"] == pytest.approx(1.0, abs=1e-4)
    assert values["run_z_v"] == pytest.approx(0.37, abs=1e-3)
    assert values["pd_core_gn2_v"] == pytest.approx(0.0, abs=1e-4)
    assert values["run_core_gn2_v"] == pytest.approx(0.69, abs=1e-3)
    assert values["pd_drift_max_mv"] < 1e-3
    assert "pd_output_s_v" not in values
    assert values["node_max_v"] == pytest.approx(1.87, abs=0.01)
    assert values["node_min_v"] == pytest.approx(-0.1, abs=0.01)
    assert described(done, "highest") == ("z", pytest.approx(1.87, abs=0.01), "settled")
    assert described(done, "lowest") == ("output_s", pytest.approx(-0.1, abs=0.01), "discharged")


@pytest.mark.parametrize("later", ["settled", "discharged"])
def test_later_case_wins(tmp_path, later):
    print(f"checking that the later wake-up is taken when the {later} start is the later one")
    slow, fast = (24e-9, 10e-3), (14e-9, 10e-3)
    write_folder(tmp_path, settled=slow if later == "settled" else fast, discharged=slow if later == "discharged" else fast)
    _, values = report(tmp_path)
    assert values["t_wake_ns"] == pytest.approx(24, abs=0.2)
    assert values[f"t_wake_{later}_ns"] == pytest.approx(24, abs=0.2)


@pytest.mark.parametrize("lower", ["settled", "discharged"])
def test_lower_gain_wins(tmp_path, lower):
    print(f"checking that the lower final gain is taken when the {lower} start has it")
    weak, strong = (15e-9, 4e-3), (15e-9, 12e-3)
    write_folder(tmp_path, settled=weak if lower == "settled" else strong, discharged=weak if lower == "discharged" else strong)
    _, values = report(tmp_path)
    assert values["gain_db"] == pytest.approx(20 * math.log10(4e-3 / REFERENCE), abs=0.1)


@pytest.mark.parametrize("case", ["settled", "discharged"])
def test_extremes_name_their_case(tmp_path, case):
    print(f"checking that the highest and lowest nodes are found in the {case} start")
    write_folder(tmp_path, **{f"{case}_kick": 1.0, f"{case}_dip": 0.3})
    done, values = report(tmp_path)
    assert values["node_max_v"] == pytest.approx(1.37, abs=0.01)
    assert values["node_min_v"] == pytest.approx(-0.2, abs=0.01)
    assert described(done, "highest") == ("z", pytest.approx(1.37, abs=0.01), case)
    assert described(done, "lowest") == ("output_s", pytest.approx(-0.2, abs=0.01), case)


def test_moving_power_down_fails(tmp_path):
    print("checking that a settled start whose Z still moves 2 mV over the last tenth of power-down fails")
    write_folder(tmp_path, settled_drift=20e-3)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not at rest: z moves" in done.stderr


def test_long_power_down(tmp_path):
    print("checking a settled start after 10 ms of power-down taken in 200 us steps")
    write_case(tmp_path, "settled", 10e-3, 22e-9, 10e-3, coarse=200e-6)
    write_case(tmp_path, "discharged", DISCHARGED_EDGE, 12e-9, 10e-3)
    _, values = report(tmp_path)
    assert values["t_wake_settled_ns"] == pytest.approx(22, abs=0.2)
    assert values["pd_z_v"] == pytest.approx(1.0, abs=1e-4)


def test_small_drift_is_printed(tmp_path):
    print("checking that a Z moving 0.5 mV over the last tenth of power-down passes and prints its drift")
    write_folder(tmp_path, settled_drift=5e-3)
    _, values = report(tmp_path)
    assert values["pd_drift_max_mv"] == pytest.approx(0.5, abs=0.02)


def test_short_power_down_fails(tmp_path):
    print("checking that a settled start with too short a power-down stretch fails")
    write_case(tmp_path, "settled", 10e-9, 20e-9, 10e-3)
    write_case(tmp_path, "discharged", DISCHARGED_EDGE, 12e-9, 10e-3)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "can't show the nodes at rest" in done.stderr


@pytest.mark.parametrize("name", ["wake_settled.dat", "wake_discharged.dat", "wake_settled_nodes.dat", "wake_discharged_nodes.dat"])
def test_missing_case_file_fails(tmp_path, name):
    print(f"checking that a run without {name} fails")
    write_folder(tmp_path)
    (tmp_path / name).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no waveform file" in done.stderr


def test_garbled_nodes_file_fails(tmp_path):
    print("checking that a garbled node file fails")
    write_folder(tmp_path)
    path = tmp_path / "wake_discharged_nodes.dat"
    lines = path.read_text().split("\n")
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "line 41" in done.stderr


def test_no_coupled_node_fails(tmp_path):
    print("checking that a case file without coupled nodes fails")
    write_folder(tmp_path)
    time = case_time(SETTLED_EDGE, SETTLED_EDGE + 55e-9)
    envelope = np.where(time < SETTLED_EDGE + 20e-9, 0.05e-3, 10e-3)
    write_table(tmp_path / "wake_settled.dat", time, {"v(rfout)": carrier(time, envelope, edge=SETTLED_EDGE),
                                                      "v(en)": enable(time, start=100e-9), "v(vdd)": np.full_like(time, VDD)})
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "holds no coupled node" in done.stderr


def test_no_run_folder():
    print("checking that an unset SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0


def test_labels():
    print("checking the figure names of node vectors")
    assert wake_envelope.label("v(xdut.xcore.gn2)") == "core_gn2"
    assert wake_envelope.label("v(xdut.x)") == "x"
    assert wake_envelope.label("v(xdut.xoutput.g)") == "output_g"
    with pytest.raises(wake_envelope.MeasureError):
        wake_envelope.label("i(vdd)")
