"""Noise figure and contributor tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_shares.py"
CASES = ROOT / "tests" / "cases"
ATTENUATOR = CASES / "noise_attenuator.sp"
SCHEMATIC_CORE = CASES / "noise_core_schematic.sp"
EXTRACTED_CORE = CASES / "noise_core_extracted.sp"
sys.path.insert(0, str(SCRIPT.parent))

import netlist  # noqa: E402
import noise_shares  # noqa: E402
import spice_raw  # noqa: E402
import post_script  # noqa: E402

SOURCE = 4 * 1.380649e-23 * 290 * 50
ATTENUATOR_GROUPS = (("series_in", ("rseriesin",)), ("shunt", ("rshunt",)), ("series_out", ("rseriesout",)))


def simulate(folder, deck_text):
    deck = pathlib.Path(folder) / "attenuator.sp"
    deck.write_text(deck_text)
    (pathlib.Path(folder) / noise_shares.CELLS_FILE).write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return pathlib.Path(folder) / noise_shares.SPECTRA_FILE


def run_script(folder):
    return post_script.run(SCRIPT, folder)


figures = post_script.figures


def synthetic(input_density, frequency=None, devices=None):
    """A noise plot with unit gain, whose devices share the output noise as given."""
    frequency = np.linspace(3.1e9, 10.6e9, 16) if frequency is None else frequency
    input_density = np.broadcast_to(np.asarray(input_density, dtype=float), frequency.shape)
    devices = {"onoise_r.xdut.xinput.r1": np.ones_like(frequency)} if devices is None else devices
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
    groups = (("first", ("xdut.xdac.xuf*",)), ("second", ("xdut.xdac.*",)))
    assert noise_shares.group_of("xdut.xdac.xuf_03.xm.nsg13_lv_nmos", groups) == "first"
    assert noise_shares.group_of("xdut.xdac.xu3_01.xm.nsg13_lv_nmos", groups) == "second"
    assert noise_shares.group_of("xdut.xoutput.xm4_01.nsg13_lv_nmos", groups) == "other"


def test_parts_are_not_devices():
    print("checking that a device's parts are not counted beside its total")
    devices = {"onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos": np.ones(16), "onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos_idid": np.ones(16),
               "onoise_n.xdut.xcore.xrf.nr1_body thermal noise": np.ones(16)}
    found = noise_shares.device_spectra(synthetic(np.sqrt(SOURCE), devices=devices))
    assert list(found) == ["xdut.xcore.xmn2.nsg13_lv_nmos"]


def test_bench_groups_cover_the_block_devices():
    print("checking the grouping by path of one device from each block outside the core")
    cases = {"xdut.xdac.xuf_01.xm.nsg13_lv_nmos": "dac", "xdut.xoutput.xm4.nsg13_lv_nmos": "output",
             "xdut.xoutput.xrd.nr1": "output", "xdut.xinput.r2": "coils", "xdut.xoutput.rlg": "coils",
             "xdut.xoutput.xrb.nr1": "gate_bias", "xdut.xbias.xmpv.nsg13_lv_pmos": "bias", "xen.xn0.nsg13_lv_nmos": "bias",
             "xdut.xoutput.xco.r1": "capacitors", "xdut.xinput.xcblk.r1": "capacitors"}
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
    assert post_script.run_without_folder(SCRIPT).returncode != 0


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


# core devices, classified by their nets
SCHEMATIC_GROUPS = {
    "xmsw_01": "bias", "xmsw_02": "bias", "xmft": "bias", "xsg1": "bias", "xsgn": "bias", "xsgp": "bias", "xsb3": "bias",
    "xhold.xm": "bias", "xmn1_01": "input_pair", "xmn1_02": "input_pair", "xmp1_01": "input_pair", "xmp1_02": "input_pair",
    "xrf": "rf", "xmn2_01": "cancelling", "xmn2_02": "cancelling", "xmp2_01": "cancelling", "xmp2_02": "cancelling",
    "xmn3_01": "follower", "xmn3_02": "follower", "xrg1": "gate_bias", "xrgn": "gate_bias", "xrgp": "gate_bias",
    "xrb3": "gate_bias", "xrz": "z_load", "xcdec": "capacitors", "xcg1": "capacitors", "xcgn": "capacitors",
    "xcgp": "capacitors", "xcw": "capacitors", "xcy": "capacitors", "xcz": "capacitors", "xwy": "capacitors",
}


def core_groups(path):
    devices = netlist.read_devices(path, noise_shares.CORE_CELL)
    return devices, {name: noise_shares.core_group(device) for name, device in devices.items()}


def noisy_counts(path):
    devices, groups = core_groups(path)
    counts = {}
    for name, group in groups.items():
        if devices[name].kind in ("mos", "resistor"):
            counts[group] = counts.get(group, 0) + 1
    return counts


def core_plot(path, weights):
    """Spectra named as ngspice names them for every noisy device of a core case, each at its group's weight."""
    devices, groups = core_groups(path)
    spectra = {}
    for name, device in devices.items():
        if device.model == "c":
            continue
        if device.model == "r":
            spectra[f"onoise_r.{noise_shares.CORE_PATH}.{name}"] = weights[groups[name]]
            continue
        leaf = {"mos": f"n{device.model}", "resistor": "nr1", "capacitor": "r1"}[device.kind]
        prefix = "r" if device.kind == "capacitor" else "n"
        spectra[f"onoise_{prefix}.{noise_shares.CORE_PATH}.{name}.{leaf}"] = weights[groups[name]]
    return spectra


def test_schematic_core_groups():
    print("checking each device of the schematic core case against its intended group")
    _, groups = core_groups(SCHEMATIC_CORE)
    assert groups == SCHEMATIC_GROUPS


def test_extracted_core_gives_the_schematic_groups():
    print("checking that the extracted form of the core case gives the same groups, and dummies and ties apart")
    schematic, extracted = noisy_counts(SCHEMATIC_CORE), noisy_counts(EXTRACTED_CORE)
    print(f"schematic {schematic}")
    print(f"extracted {extracted}")
    assert extracted.pop("dummies") == 2
    assert extracted.pop("floating") == 2
    assert extracted == schematic
    assert schematic == {"bias": 8, "input_pair": 4, "rf": 1, "cancelling": 4, "follower": 2, "gate_bias": 4, "z_load": 1}


@pytest.mark.parametrize("case", [SCHEMATIC_CORE, EXTRACTED_CORE], ids=["schematic", "extracted"])
def test_core_shares_through_the_spectra(case):
    print(f"checking the group shares of the {case.stem} case from spectra named as ngspice names them")
    weights = {"input_pair": 0.05, "rf": 0.4, "cancelling": 0.25, "follower": 0.1, "gate_bias": 0.03, "z_load": 0.2,
               "bias": 0.01, "capacitors": 0.001, "dummies": 1e-6, "floating": 1e-6, "other": 1.0}
    spectra = core_plot(case, weights)
    excess = sum(spectra.values())
    devices = {path: np.full(16, share) for path, share in spectra.items()}
    plot = synthetic(np.sqrt(excess * SOURCE), devices=devices)
    _, factor, shares, _ = noise_shares.measure(plot, core=netlist.read_devices(case, noise_shares.CORE_CELL))
    expected = {"input_pair": 4 * 0.05, "rf": 0.4, "cancelling": 4 * 0.25, "follower": 2 * 0.1, "gate_bias": 4 * 0.03,
                "z_load": 0.2, "bias": 8 * 0.01, "other": 0.0}
    for group, value in expected.items():
        assert shares[group] == pytest.approx(np.full(16, value), rel=1e-9, abs=1e-12), group
    assert sum(shares.values()) == pytest.approx(factor - 1, rel=1e-9)


def test_unknown_core_device_goes_to_other_with_its_nets(tmp_path):
    print("checking that a core device on no known net is counted under other and named with its connections")
    text = EXTRACTED_CORE.read_text().replace(".ends lna_core", "X40 q1 gnd q2 VSS sg13_lv_nmos w=1u l=0.13u\n.ends lna_core")
    case = tmp_path / "unknown.sp"
    case.write_text(text)
    core = netlist.read_devices(case, noise_shares.CORE_CELL)
    assert noise_shares.core_group(core["x40"]) == "other"
    devices = {"onoise_n.xdut.xcore.x40.nsg13_lv_nmos": np.full(16, 0.3), "onoise_n.xdut.xcore.x7.nsg13_lv_nmos": np.full(16, 0.7)}
    lines, _, _ = noise_shares.report(synthetic(np.sqrt(SOURCE), devices=devices), core=core)
    assert "excess_other_3g1 = 0.3000" in lines
    assert "excess_input_pair_3g1 = 0.7000" in lines
    assert "unassigned devices at 3.1 GHz: 1" in lines
    assert "  xdut.xcore.x40 (sg13_lv_nmos drain q1, gate gnd, source q2, body vss) 0.3000" in lines


def test_core_device_missing_from_the_netlist_fails():
    print("checking that a core device in the spectra but not in the netlist fails")
    core = netlist.read_devices(EXTRACTED_CORE, noise_shares.CORE_CELL)
    devices = {"onoise_n.xdut.xcore.x99.nsg13_lv_nmos": np.ones(16)}
    with pytest.raises(noise_shares.MeasureError, match="not the one simulated"):
        noise_shares.measure(synthetic(np.sqrt(SOURCE), devices=devices), core=core)


def test_core_spectra_without_a_core_netlist_fail():
    print("checking that core devices in the spectra fail when the netlist holds no core")
    devices = {"onoise_n.xdut.xcore.x7.nsg13_lv_nmos": np.ones(16)}
    with pytest.raises(noise_shares.MeasureError, match="has no lna_core"):
        noise_shares.measure(synthetic(np.sqrt(SOURCE), devices=devices), core=None)


def test_missing_netlist_fails(attenuator_290, tmp_path):
    print("checking that a run folder without the simulated netlist fails")
    shutil.copy(attenuator_290 / noise_shares.SPECTRA_FILE, tmp_path)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no netlist" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    (".ends lna_core", "", "ends inside"),
    ("X7 vsss gn1 y VSS sg13_lv_nmos", "X7 vsss gn1 y sg13_lv_nmos", "has 3 nets"),
    ("X11 y F VSS rppd", "X11 rppd", "not an instance"),
    (".subckt lna_core X F Z NBIAS VDD VSS PWR_N PWR SETTLE", ".subckt", "without a name"),
], ids=["unended", "three_terminal_mos", "instance_without_nets", "nameless_subckt"])
def test_garbled_netlist_fails(attenuator_290, tmp_path, old, new, message):
    print(f"checking that a garbled core netlist fails ({message})")
    text = EXTRACTED_CORE.read_text()
    assert old in text
    shutil.copy(attenuator_290 / noise_shares.SPECTRA_FILE, tmp_path)
    (tmp_path / noise_shares.CELLS_FILE).write_text(text.replace(old, new))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
