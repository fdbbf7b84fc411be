"""S-parameter, stability and node figure tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sparam_figures.py"
NETWORK = ROOT / "tests" / "cases" / "sparam_network.sp"
sys.path.insert(0, str(SCRIPT.parent))

import spice_raw  # noqa: E402
import sparam_figures  # noqa: E402
import post_script  # noqa: E402
import nodal  # noqa: E402

Z0 = 50.0
RIN, X, Z, ROUT = range(4)


def nodal_matrix(frequency, reverse=False):
    """Admittance matrix of the case network (RFIN, X, Z, RFOUT), with its ports swapped if asked."""
    omega = 2 * math.pi * frequency
    matrix = np.zeros((4, 4), dtype=complex)
    first, last = (ROUT, RIN) if reverse else (RIN, ROUT)
    nodal.branch(matrix, first, X, 1 / 10)
    nodal.branch(matrix, X, None, 1 / 200 + 1j * omega * 300e-15)
    nodal.branch(matrix, X, Z, 1 / 30)
    nodal.branch(matrix, Z, None, 1 / 100 + 1j * omega * 500e-15)
    nodal.branch(matrix, Z, last, 1 / 20)
    return matrix


def expected_s(frequency, reverse=False):
    """S of the two-port at RFIN and RFOUT, from its nodal matrix reduced to the ports."""
    return nodal.two_port_s(nodal_matrix(frequency, reverse), [RIN, ROUT], [X, Z], Z0)


def expected_k_delta(s):
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    return k, abs(delta)


def solve_drive(frequency, inject=False):
    """Node voltages with port 1 driven by 1 V behind 50 ohm, or 1 A injected at Z with both ports terminated."""
    matrix = nodal_matrix(frequency)
    matrix[RIN, RIN] += 1 / Z0
    matrix[ROUT, ROUT] += 1 / Z0
    current = np.zeros(4, dtype=complex)
    if inject:
        current[Z] = 1.0
    else:
        current[RIN] = 1 / Z0
    return np.linalg.solve(matrix, current)


def simulate(folder, text):
    (folder / "network.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "network.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_script(folder):
    return post_script.run(SCRIPT, folder)


figures = post_script.figures


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("network"), NETWORK.read_text())


def test_band_figures_against_nodal_analysis(network):
    print("checking the four S-parameters in the band against the network's own nodal analysis")
    values = figures(run_script(network))
    band = np.linspace(3.1e9, 10.6e9, 76)
    s = [expected_s(f) for f in band]
    s21 = [20 * math.log10(abs(one[1, 0])) for one in s]
    s11 = [20 * math.log10(abs(one[0, 0])) for one in s]
    assert values["s21_min_db"] == pytest.approx(min(s21), abs=1e-3)
    assert values["s21_max_db"] == pytest.approx(max(s21), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(max(s11), abs=1e-3)
    assert values["s22_max_db"] == pytest.approx(max(20 * math.log10(abs(one[1, 1])) for one in s), abs=1e-3)
    assert values["s12_max_db"] == pytest.approx(max(20 * math.log10(abs(one[0, 1])) for one in s), abs=1e-3)
    at_5g2 = expected_s(5.2e9)
    for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1)), ("s12", (0, 1))):
        assert values[f"{name}_5g2_db"] == pytest.approx(20 * math.log10(abs(at_5g2[row, column])), abs=1e-3)


def test_curve_file_against_nodal_analysis(network):
    print("checking the curve file's four S-parameter columns against the nodal analysis")
    run_script(network)
    lines = (network / sparam_figures.CURVE_FILE).read_text().split("\n")
    assert lines[0].split() == ["frequency", "s21db", "s11db", "s22db", "s12db", "rollett"]
    for line in lines[1::20]:
        frequency, s21, s11, s22, s12, _ = map(float, line.split())
        s = expected_s(frequency)
        assert [s21, s11, s22, s12] == pytest.approx([20 * math.log10(abs(s[row, column]))
                                                      for row, column in ((1, 0), (0, 0), (1, 1), (0, 1))], abs=1e-3)


def test_k_and_delta_against_nodal_analysis(network):
    print("checking K and the magnitude of delta from 0.1 to 30 GHz against the nodal analysis")
    values = figures(run_script(network))
    wide = spice_raw.read(network / sparam_figures.FILES["wide"])[0].scale
    wide = wide[: int(np.flatnonzero(wide >= 30e9)[0]) + 1]
    pairs = [expected_k_delta(expected_s(f)) for f in wide]
    assert values["k_min"] == pytest.approx(min(k for k, _ in pairs), rel=1e-4)
    assert values["delta_max"] == pytest.approx(max(d for _, d in pairs), rel=1e-4)
    assert values["k_min"] > 1


def test_node_figures_against_nodal_analysis(network):
    print("checking the stage gains and the admittances at X and Z against the nodal analysis")
    values = figures(run_script(network))
    for frequency, label in ((3.1e9, "3g1"), (10.6e9, "10g6")):
        voltage = solve_drive(frequency)
        assert values[f"gain_input_db_{label}"] == pytest.approx(20 * math.log10(abs(voltage[X]) / 0.5), abs=1e-3)
        assert values[f"gain_xz_db_{label}"] == pytest.approx(20 * math.log10(abs(voltage[Z] / voltage[X])), abs=1e-3)
        assert values[f"gain_out_db_{label}"] == pytest.approx(20 * math.log10(abs(voltage[ROUT] / voltage[Z])), abs=1e-3)
    omega = 2 * math.pi * 10e9
    voltage = solve_drive(10e9)
    admittance_x = (voltage[RIN] - voltage[X]) / 10 / voltage[X]
    assert values["cx_10g_ff"] == pytest.approx(admittance_x.imag / omega * 1e15, rel=1e-4)
    assert values["gx_10g_ms"] == pytest.approx(admittance_x.real * 1e3, rel=1e-4)
    voltage = solve_drive(5.2e9)
    assert values["rin_x_5g2_ohm"] == pytest.approx(1 / ((voltage[RIN] - voltage[X]) / 10 / voltage[X]).real, rel=1e-4)
    admittance_z = 1 / solve_drive(10e9, inject=True)[Z]
    assert values["cz_10g_ff"] == pytest.approx(admittance_z.imag / omega * 1e15, rel=1e-4)
    assert values["gz_10g_ms"] == pytest.approx(admittance_z.real * 1e3, rel=1e-4)


def test_node_admittances_hold_the_shunt_elements(network):
    print("checking that the node capacitances hold at least their own shunt capacitor, within a factor of 2")
    values = figures(run_script(network))
    assert 300 < values["cx_10g_ff"] < 600
    assert 500 < values["cz_10g_ff"] < 1000
    assert values["gz_10g_ms"] > 10


def test_reversed_network_reports_the_other_port(tmp_path):
    print("checking that swapping the ports moves S11 to the other end and keeps K and delta")
    text = NETWORK.read_text().replace("R1 RFIN XP 10", "R1 RFOUT XP 10").replace("RZO Z RFOUT 20", "RZO Z RFIN 20")
    simulate(tmp_path, text)
    values = sparam_figures.band_figures(spice_raw.read(tmp_path / sparam_figures.FILES["band"])[0])
    values |= sparam_figures.wide_figures(spice_raw.read(tmp_path / sparam_figures.FILES["wide"])[0])[0]
    band = np.linspace(3.1e9, 10.6e9, 76)
    s11 = [20 * math.log10(abs(expected_s(f, reverse=True)[0, 0])) for f in band]
    assert values["s11_max_db"] == pytest.approx(max(s11), abs=1e-3)
    forward = [20 * math.log10(abs(expected_s(f)[0, 0])) for f in band]
    assert abs(max(s11) - max(forward)) > 1
    assert values["k_min"] == pytest.approx(figures(run_script(simulate(tmp_path, NETWORK.read_text())))["k_min"], rel=1e-6)


def test_matched_attenuator_k_and_delta():
    print("checking a matched 3 dB attenuator: K 1.25 and delta 0.5")
    half = 1 / math.sqrt(2)
    k, delta = sparam_figures.rollett(np.array([0j]), np.array([half + 0j]), np.array([half + 0j]), np.array([0j]))
    assert k[0] == pytest.approx(1.25)
    assert delta[0] == pytest.approx(0.5)


def synthetic(loop):
    """A wide sweep with matched ports and S12 S21 of the given magnitudes, so that K = (1 + |S12 S21|^2) / (2 |S12 S21|)."""
    frequency = np.geomspace(1e8, 31.6e9, len(loop))
    loop = np.asarray(loop, dtype=complex)
    values = np.column_stack([frequency, np.zeros_like(loop), np.sqrt(loop), np.sqrt(loop), np.zeros_like(loop)])
    return spice_raw.Plot("SP Analysis", ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"], values)


def attenuator_band(points=76, worst_low=True):
    """A band sweep of a two-port with 6 dB forward and 10.5 dB reverse loss, a matched input and a mismatched output.

    S22 and S12 are raised at both ends of the band, the higher value at the low end or at the high end.
    """
    frequency = np.linspace(3.1e9, 10.6e9, points)
    s11 = np.full(points, 0.05 + 0j)
    s21 = np.full(points, -0.5 + 0j)
    s12 = np.full(points, 0.3j)
    s22 = np.full(points, 0.1 + 0j)
    s22[np.argmin(np.abs(frequency - 5.2e9))] = -0.15
    ends = [0, -1] if worst_low else [-1, 0]
    s22[ends] = [1 / 3, 0.2]
    s12[ends] = [0.45j, 0.35j]
    values = np.column_stack([frequency, s11, s12, s21, s22])
    return spice_raw.Plot("SP Analysis", ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"], values)


@pytest.mark.parametrize("worst_low", [True, False], ids=["worst_low", "worst_high"])
def test_attenuator_with_output_mismatch(worst_low):
    print(f"checking S22 and S12 of a known two-port, worst at the {'low' if worst_low else 'high'} end, and the 5.2 GHz figures")
    found = sparam_figures.band_figures(attenuator_band(worst_low=worst_low))
    assert found["s22_max_db"] == pytest.approx(-9.5424, abs=1e-4)
    assert found["s12_max_db"] == pytest.approx(-6.9357, abs=1e-4)
    assert found["s21_5g2_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert found["s11_5g2_db"] == pytest.approx(-26.0206, abs=1e-4)
    assert found["s22_5g2_db"] == pytest.approx(-16.4782, abs=1e-4)
    assert found["s12_5g2_db"] == pytest.approx(-10.4576, abs=1e-4)


def test_band_without_the_5g2_point_fails():
    print("checking that a band sweep with no point at 5.2 GHz fails")
    with pytest.raises(spice_raw.RawError, match="no point at 5.2e"):
        sparam_figures.band_figures(attenuator_band(points=75))


@pytest.mark.parametrize("order", [0, 1], ids=["worst_low", "worst_high"])
def test_least_k_in_both_orders(order):
    print(f"checking that k_min and delta_max take the worst point at the {'low' if order == 0 else 'high'} end")
    loop = np.full(40, 0.1)
    loop[0 if order == 0 else 38] = 0.8
    loop[38 if order == 0 else 0] = 0.5
    figures_found, _ = sparam_figures.wide_figures(synthetic(loop))
    assert figures_found["k_min"] == pytest.approx((1 + 0.64) / 1.6)
    assert figures_found["delta_max"] == pytest.approx(0.8)


@pytest.mark.parametrize("place, judged", [(-2, True), (-1, False)], ids=["first_past_top", "second_past_top"])
def test_point_past_the_top(place, judged):
    print(f"checking that the {'first' if judged else 'second'} point past 30 GHz is {'judged' if judged else 'left out'}")
    loop = np.full(40, 0.1)
    loop[place] = 0.9
    plot = synthetic(loop)
    plot.values[:, 0] = np.concatenate([np.geomspace(1e8, 29e9, 38), [31e9, 35e9]])
    found, _ = sparam_figures.wide_figures(plot)
    assert found["delta_max"] == pytest.approx(0.9 if judged else 0.1)


def test_short_wide_sweep_fails():
    print("checking that a sweep ending below 30 GHz fails")
    plot = synthetic(np.full(40, 0.1))
    plot.values[:, 0] = np.geomspace(1e8, 29.85e9, 40)
    with pytest.raises(sparam_figures.MeasureError, match="not over"):
        sparam_figures.wide_figures(plot)


def test_missing_file_fails(network, tmp_path):
    print("checking that a run without the injection sweep fails")
    for key in ("band", "wide", "drive"):
        (tmp_path / sparam_figures.FILES[key]).write_text((network / sparam_figures.FILES[key]).read_text())
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no raw file" in done.stderr


def test_garbled_file_fails(network, tmp_path):
    print("checking that a garbled band sweep fails")
    for name in sparam_figures.FILES.values():
        (tmp_path / name).write_text((network / name).read_text())
    path = tmp_path / sparam_figures.FILES["band"]
    lines = path.read_text().split("\n")
    lines[30] = "\t1.5e-2,x0.3"
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not numeric" in done.stderr


def test_missing_vector_fails(network, tmp_path):
    print("checking that a drive sweep without the output voltage fails")
    for name in sparam_figures.FILES.values():
        (tmp_path / name).write_text((network / name).read_text())
    path = tmp_path / sparam_figures.FILES["drive"]
    path.write_text(path.read_text().replace("v(out_voltage)", "v(rfout_voltage)"))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no vector out_voltage" in done.stderr


def test_no_run_folder_fails():
    print("checking that an unset SIGNOFF_DIR fails")
    assert post_script.run_without_folder(SCRIPT).returncode != 0
