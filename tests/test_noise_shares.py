"""Noise figure and contributor tests"""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_shares.py"
ATTENUATOR = ROOT / "tests" / "cases" / "noise_attenuator.sp"
sys.path.insert(0, str(SCRIPT.parent))

import noise_shares  # noqa: E402
import spice_raw  # noqa: E402

SOURCE = 4 * 1.380649e-23 * 290 * 50
ATTENUATOR_GROUPS = (("series_in", ("rseriesin",)), ("shunt", ("rshunt",)), ("series_out", ("rseriesout",)))


def simulate(folder, deck_text):
    deck = pathlib.Path(folder) / "attenuator.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return pathlib.Path(folder) / noise_shares.SPECTRA_FILE


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    return done


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def synthetic(input_density, frequency=None, devices=None):
    """A noise plot with unit gain, whose devices share the output noise as given."""
    frequency = np.linspace(3.1e9, 10.6e9, 16) if frequency is None else frequency
    input_density = np.broadcast_to(np.asarray(input_density, dtype=float), frequency.shape)
    devices = {"onoise_r.xdut.xcore.xrf.r1": np.ones_like(frequency)} if devices is None else devices
    weight = sum(share for share in devices.values())
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, input_density, input_density]
    for name, share in devices.items():
        names.append(name)
        columns.append(input_density * np.sqrt(share / weight))
    return spice_raw.Plot("Noise Spectral Density Curves", names, np.column_stack(columns))


@pytest.fixture(scope="module")
def attenuator_290(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_290")
    simulate(folder, ATTENUATOR.read_text())
    return folder


def test_attenuator_reads_its_loss(attenuator_290):
    print("checking that a matched 3 dB attenuator at 290 K reads 3.01 dB across the band")
    done = run_script(attenuator_290)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    for name in ("nf_max_db", "nf_3g1_db", "nf_10g6_db"):
        assert values[name] == pytest.approx(10 * math.log10(2), abs=0.05)
    assert values["excess_total_3g1"] == pytest.approx(1.0, abs=0.005)
    assert values["excess_other_3g1"] == pytest.approx(1.0, abs=0.005)
    assert (attenuator_290 / noise_shares.CURVE_FILE).is_file()


def test_attenuator_shares_by_resistor(attenuator_290):
    print("checking each resistor's share against the hand figures 0.1716, 0.4853 and 0.3431")
    plot = spice_raw.find(spice_raw.read(attenuator_290 / noise_shares.SPECTRA_FILE), "noise spectral density")
    _, factor, shares, _ = noise_shares.measure(plot, ATTENUATOR_GROUPS)
    assert shares["series_in"] == pytest.approx(np.full(16, 8.578644 / 50), rel=2e-3)
    assert shares["shunt"] == pytest.approx(np.full(16, 0.485281), rel=2e-3)
    assert shares["series_out"] == pytest.approx(np.full(16, 2 * 8.578644 / 50), rel=2e-3)
    assert shares["other"] == pytest.approx(np.zeros(16), abs=1e-9)
    assert sum(shares.values()) == pytest.approx(factor - 1, rel=1e-6)


def test_attenuator_at_27c_is_referred_to_290k(tmp_path):
    print("checking that the attenuator at 27 C reads 1 + 300.15/290, because the reference stays at 290 K")
    simulate(tmp_path, ATTENUATOR.read_text().replace(".temp 16.85", ".temp 27"))
    values = figures(run_script(tmp_path))
    assert values["nf_3g1_db"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.005)


@pytest.mark.parametrize("excess", [1.0, 0.5, 3.0])
def test_formula_against_the_source(excess):
    print(f"checking F - 1 = inoise^2 / 4kTRs at 290 K for an excess of {excess}")
    plot = synthetic(np.sqrt(excess * SOURCE))
    lines, _, nf = noise_shares.report(plot)
    assert nf == pytest.approx(np.full(16, 10 * math.log10(1 + excess)), abs=1e-6)
    assert f"excess_total_3g1 = {excess:.4f}" in lines


@pytest.mark.parametrize("peak", [0, 15], ids=["peak_first", "peak_last"])
def test_greatest_noise_figure_in_both_orders(peak):
    print(f"checking that nf_max_db takes the peak at point {peak}")
    excess = np.full(16, 1.0)
    excess[peak] = 4.0
    excess[15 - peak] = 2.0
    lines, _, _ = noise_shares.report(synthetic(np.sqrt(excess * SOURCE)))
    assert lines[0] == f"nf_max_db = {10 * math.log10(5):.4f}"


def test_groups_take_the_first_match():
    print("checking that a device goes to the first group that matches it")
    groups = (("first", ("xdut.xcore.xmn2*",)), ("second", ("xdut.xcore.*",)))
    assert noise_shares.group_of("xdut.xcore.xmn2_03.nsg13_lv_nmos", groups) == "first"
    assert noise_shares.group_of("xdut.xcore.xmn3.nsg13_lv_nmos", groups) == "second"
    assert noise_shares.group_of("xdut.xdac.xuf_01.xm.nsg13_lv_nmos", groups) == "other"


def test_parts_are_not_devices():
    print("checking that a device's parts are not counted beside its total")
    devices = {"onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos": np.ones(16), "onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos_idid": np.ones(16),
               "onoise_n.xdut.xcore.xrf.nr1_body thermal noise": np.ones(16)}
    found = noise_shares.device_spectra(synthetic(np.sqrt(SOURCE), devices=devices))
    assert list(found) == ["xdut.xcore.xmn2.nsg13_lv_nmos"]


def test_bench_groups_cover_the_block_devices():
    print("checking the bench's grouping of one device from each group")
    cases = {"xdut.xcore.xmp1.nsg13_lv_pmos": "input_pair", "xdut.xcore.xrf.nr1": "rf", "xdut.xcore.xmn2.nsg13_lv_nmos": "cancelling",
             "xdut.xcore.xmn3.nsg13_lv_nmos": "follower", "xdut.xdac.xuf_01.xm.nsg13_lv_nmos": "dac",
             "xdut.xoutput.xm4.nsg13_lv_nmos": "output", "xdut.xoutput.xrd.nr1": "output", "xdut.xinput.r2": "coils",
             "xdut.xoutput.rlg": "coils", "xdut.xcore.xrgp.nr1": "gate_bias", "xdut.xoutput.xrb.nr1": "gate_bias",
             "xdut.xbias.xmpv.nsg13_lv_pmos": "bias", "xdut.xcore.xmsw.nsg13_lv_pmos": "bias", "xdut.xcore.xcw.r1": "capacitors"}
    for path, group in cases.items():
        assert noise_shares.group_of(path, noise_shares.GROUPS) == group, path


def test_missing_device_fails():
    print("checking that spectra which do not add up to the output noise fail")
    plot = synthetic(np.sqrt(SOURCE), devices={"onoise_r1": np.ones(16), "onoise_r2": np.ones(16)})
    plot.names, plot.values = plot.names[:-1], plot.values[:, :-1]
    with pytest.raises(noise_shares.MeasureError, match="add up"):
        noise_shares.measure(plot)


def test_no_device_spectra_fails():
    print("checking that a sweep without per-device spectra fails")
    plot = synthetic(np.sqrt(SOURCE))
    plot.names, plot.values = plot.names[:3], plot.values[:, :3]
    with pytest.raises(noise_shares.MeasureError, match="points-per-summary"):
        noise_shares.measure(plot)


def test_sweep_without_band_edge_fails():
    print("checking that a sweep without a point at 10.6 GHz fails")
    plot = synthetic(np.sqrt(SOURCE), frequency=np.linspace(3.1e9, 10.1e9, 15))
    with pytest.raises(noise_shares.MeasureError, match="10.6 GHz"):
        noise_shares.report(plot)


def test_missing_file_fails(tmp_path):
    print("checking that a missing raw file fails")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no raw file" in done.stderr


def test_no_run_folder_fails():
    print("checking that an unset SIGNOFF_DIR fails")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0


def test_garbled_file_fails(attenuator_290, tmp_path):
    print("checking that a raw file with a word among its values fails")
    text = (attenuator_290 / noise_shares.SPECTRA_FILE).read_text().split("\n")
    index = next(number for number, line in enumerate(text) if line.startswith("\t") and "e" in line and number > 40)
    text[index] = "\t2.5e-1O"
    (tmp_path / noise_shares.SPECTRA_FILE).write_text("\n".join(text))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not numeric" in done.stderr


def test_truncated_file_fails(attenuator_290, tmp_path):
    print("checking that a raw file cut short fails")
    text = (attenuator_290 / noise_shares.SPECTRA_FILE).read_text()
    (tmp_path / noise_shares.SPECTRA_FILE).write_text(text[: len(text) // 2])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "ends at point" in done.stderr


def test_ngspice_is_there():
    print("checking that ngspice can be found, since the attenuator cases need it")
    assert shutil.which("ngspice")
