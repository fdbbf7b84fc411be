"""Noise figure and contributor tests"""

import fnmatch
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
GROUPED = CASES / "noise_grouped.csv"
IP = ROOT / "ip"
BENCH = ROOT / "benches" / "noise.sp"
sys.path.insert(0, str(SCRIPT.parent))

import netlist  # noqa: E402
import noise_shares  # noqa: E402
import spice_raw  # noqa: E402
import post_script  # noqa: E402

SOURCE = 4 * 1.380649e-23 * 290 * 50

# hand shares of the matched 3 dB T attenuator: 8.58 ohm in, 141.4 ohm shunt, 8.58 ohm out
ATTENUATOR_SHARES = {"coils": 8.578644 / 50, "gate_bias": 0.485281, "output": 2 * 8.578644 / 50}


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
    print("checking that a matched 3 dB attenuator at 290 K reads 3.01 dB, its resistors in the bench's own groups")
    done = run_script(attenuator_290)
    values = figures(done)
    for name in ("nf_max_db", "nf_3g1_db", "nf_10g6_db"):
        assert values[name] == pytest.approx(10 * math.log10(2), abs=0.005)
    for label in ("3g1", "10g6"):
        assert values[f"excess_total_{label}"] == pytest.approx(1.0, abs=0.002)
        for group in noise_shares.group_names(noise_shares.GROUPS, noise_shares.CORE_RULES):
            assert values[f"excess_{group}_{label}"] == pytest.approx(ATTENUATOR_SHARES.get(group, 0.0), abs=0.002), group
    assert (attenuator_290 / noise_shares.CURVE_FILE).is_file()


def test_attenuator_shares_by_resistor(attenuator_290):
    print("checking each resistor's share across the band against the hand figures 0.1716, 0.4853 and 0.3431")
    plot = spice_raw.find(spice_raw.read(attenuator_290 / noise_shares.SPECTRA_FILE), "noise spectral density")
    _, factor, shares, _ = noise_shares.measure(plot)
    for group, share in ATTENUATOR_SHARES.items():
        assert shares[group] == pytest.approx(np.full(16, share), rel=2e-3), group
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
    assert noise_shares.group_of("xdut.xoutput.xm4_01.nsg13_lv_nmos", groups) is None


def test_parts_are_not_devices():
    print("checking that a device's parts are not counted beside its total")
    devices = {"onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos": np.ones(16), "onoise_n.xdut.xcore.xmn2.nsg13_lv_nmos_idid": np.ones(16),
               "onoise_n.xdut.xcore.xrf.nr1_body thermal noise": np.ones(16)}
    found = noise_shares.device_spectra(synthetic(np.sqrt(SOURCE), devices=devices))
    assert list(found) == ["xdut.xcore.xmn2.nsg13_lv_nmos"]


def test_bench_groups_cover_the_block_devices():
    print("checking the grouping by path of the devices of each block outside the core")
    cases = {"xdut.xdac.xuf_01.xm.nsg13_lv_nmos": "dac", "xdut.xdac.xcf.r1": "dac", "xdut.xdac.xs3.xmtg_p.nsg13_lv_pmos": "dac",
             "xdut.xoutput.xm4_53.nsg13_lv_nmos": "output", "xdut.xoutput.xmc_130.nsg13_lv_nmos": "output",
             "xdut.xoutput.xrs.nr1": "output", "xdut.xoutput.xrd.nr1": "output",
             "xdut.xinput.r1": "coils", "xdut.xinput.r2": "coils", "xdut.xoutput.rlg": "coils", "xdut.xoutput.rld": "coils",
             "xdut.xoutput.rlo": "coils", "xdut.xoutput.xrb.nr1": "gate_bias",
             "xdut.xoutput.xmbp_p.nsg13_lv_pmos": "bias", "xdut.xoutput.xmst_n.nsg13_lv_nmos": "bias",
             "xdut.xbias.xmpv.nsg13_lv_pmos": "bias", "xdut.xbias.xrref.nr1": "bias", "xen.xn0.nsg13_lv_nmos": "bias",
             "xdut.xoutput.xco.r1": "capacitors", "xdut.xoutput.xccas.r1": "capacitors", "xdut.xinput.xcblk.r1": "capacitors"}
    for path, group in cases.items():
        assert noise_shares.group_of(path, noise_shares.GROUPS) == group, path
    assert noise_shares.group_of("xdut.xoutput.rnew", noise_shares.GROUPS) is None


def kit_leaf(device):
    """Return the suffix that ngspice adds to a kit device's path in the spectra, or None for a noiseless one."""
    if device.kind == "mos":
        return f".n{device.model}"
    if device.kind == "resistor":
        return "" if device.model == "r" else ".nr1"
    if device.kind == "capacitor" and device.model in ("cap_cmim", "cap_rfcmim"):
        return ".r1"
    return None


def present_design(folder):
    """Return the noisy devices of ip/ outside the core as paths in the spectra, and the core's own devices."""
    cells = ("lna_input", "lna_core", "lna_dac", "lna_bias", "lna_output", "lna_top")
    joined = pathlib.Path(folder) / "lna_top.sp"
    joined.write_text("\n".join((IP / f"{cell}.sp").read_text() for cell in cells))
    paths = []
    for name, device in netlist.read_devices(joined, "lna_top").items():
        leaf = kit_leaf(device)
        if leaf is not None and not name.startswith("xcore."):
            paths.append(f"xdut.{name}{leaf}")
    return paths, netlist.read_devices(IP / "lna_core.sp", noise_shares.CORE_CELL)


def test_every_device_of_the_design_has_a_group(tmp_path):
    print("checking that every noisy device in ip/ falls in a group, so that the noise bench runs on the present design")
    paths, core = present_design(tmp_path)
    print(f"{len(paths)} devices outside the core, {len(core)} in it")
    assert [path for path in paths if noise_shares.group_of(path) is None] == []
    noisy = {name: device for name, device in core.items() if kit_leaf(device) is not None}
    assert {name: device.describe() for name, device in noisy.items() if noise_shares.core_group(device) is None} == {}


def test_every_name_in_the_groups_exists(tmp_path):
    print("checking that every path pattern and every core net of the groups names something in ip/ or the bench")
    paths, core = present_design(tmp_path)
    bench_instances = {line.split()[0].lower() for line in BENCH.read_text().splitlines() if line[:1] in ("x", "X")}
    for group, patterns in noise_shares.GROUPS:
        for pattern in patterns:
            top = pattern.split(".")[0]
            found = any(fnmatch.fnmatchcase(path, pattern) for path in paths) or top != "xdut" and top in bench_instances
            assert found, f"{group}: {pattern} names nothing"
    nets = {net for device in core.values() for net in device.nets}
    for group, _, _, names in noise_shares.CORE_RULES:
        for name in names.split():
            assert name == "0" or any(fnmatch.fnmatchcase(net, name) for net in nets), f"{group}: no core net {name}"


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
    "xmsw_01": "bias", "xmsw_02": "bias", "xinv.xmn": "bias", "xinv.xmp": "bias", "xmcl_x": "bias", "xmcl_w": "bias",
    "xmcl_z": "bias", "xmcl_vdds": "bias", "xmb1_s": "bias", "xmb1_pd": "bias", "xmb1_pm": "bias", "xmb1_d": "bias",
    "xmbp1_n": "bias", "xmbp1_p": "bias", "xmbpn_n": "bias", "xmbpn_p": "bias", "xmbpp": "bias", "xmbpp_low": "bias",
    "xmbp3": "bias", "xmn1_01": "input_pair", "xmn1_02": "input_pair", "xmp1_01": "input_pair", "xmp1_02": "input_pair",
    "xrf": "rf", "xmn2_01": "cancelling", "xmn2_02": "cancelling", "xmp2_01": "cancelling", "xmp2_02": "cancelling",
    "xmn3_01": "follower", "xmn3_02": "follower", "xrg1": "gate_bias", "xrgn": "gate_bias", "xrgp": "gate_bias",
    "xrgp_low": "gate_bias", "xrgp_fast": "gate_bias", "xrgp_fast_low": "gate_bias", "xrb3": "gate_bias",
    "xcdec": "capacitors", "xcnb1": "capacitors", "xcg1": "capacitors", "xcgn": "capacitors", "xcgp": "capacitors",
    "xcw": "capacitors", "xcy": "capacitors", "xwy": "capacitors",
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
        if device.model in ("c", "cparasitic"):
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
    assert schematic == {"bias": 19, "input_pair": 4, "rf": 1, "cancelling": 4, "follower": 2, "gate_bias": 7}


@pytest.mark.parametrize("case", [SCHEMATIC_CORE, EXTRACTED_CORE], ids=["schematic", "extracted"])
def test_core_shares_through_the_spectra(case):
    print(f"checking the group shares of the {case.stem} case from spectra named as ngspice names them")
    weights = {"input_pair": 0.05, "rf": 0.4, "cancelling": 0.25, "follower": 0.1, "gate_bias": 0.03, "bias": 0.01,
               "capacitors": 0.002, "dummies": 1e-6, "floating": 1e-6}
    spectra = core_plot(case, weights)
    excess = sum(spectra.values())
    devices = {path: np.full(16, share) for path, share in spectra.items()}
    plot = synthetic(np.sqrt(excess * SOURCE), devices=devices)
    _, factor, shares, _ = noise_shares.measure(plot, core=netlist.read_devices(case, noise_shares.CORE_CELL))
    expected = {"input_pair": 4 * 0.05, "rf": 0.4, "cancelling": 4 * 0.25, "follower": 2 * 0.1, "gate_bias": 7 * 0.03,
                "bias": 19 * 0.01, "capacitors": 7 * 0.002}
    for group, value in expected.items():
        assert shares[group] == pytest.approx(np.full(16, value), rel=1e-9, abs=1e-12), group
    assert sum(shares.values()) == pytest.approx(factor - 1, rel=1e-9)


def test_unknown_core_device_fails_with_its_nets(tmp_path):
    print("checking that a core device on no known net stops the measurement and is named with its connections")
    text = EXTRACTED_CORE.read_text().replace(".ends lna_core", "X60 q1 gnd q2 VSS sg13_lv_nmos w=1u l=0.13u\n.ends lna_core")
    case = tmp_path / "unknown.sp"
    case.write_text(text)
    core = netlist.read_devices(case, noise_shares.CORE_CELL)
    assert noise_shares.core_group(core["x60"]) is None
    devices = {"onoise_n.xdut.xcore.x60.nsg13_lv_nmos": np.full(16, 0.3), "onoise_n.xdut.xcore.x15.nsg13_lv_nmos": np.full(16, 0.7)}
    with pytest.raises(noise_shares.MeasureError) as error:
        noise_shares.report(synthetic(np.sqrt(SOURCE), devices=devices), core=core)
    print(error.value)
    assert "noise sources in no group (1 of 2" in str(error.value)
    assert "xdut.xcore.x60 (sg13_lv_nmos drain q1, gate gnd, source q2, body vss) 0.3000" in str(error.value)


def test_core_device_missing_from_the_netlist_fails():
    print("checking that a core device in the spectra but not in the netlist fails")
    core = netlist.read_devices(EXTRACTED_CORE, noise_shares.CORE_CELL)
    devices = {"onoise_n.xdut.xcore.x99.nsg13_lv_nmos": np.ones(16)}
    with pytest.raises(noise_shares.MeasureError, match="not the one simulated"):
        noise_shares.measure(synthetic(np.sqrt(SOURCE), devices=devices), core=core)


def test_core_spectra_without_a_core_netlist_fail():
    print("checking that core devices in the spectra fail when the netlist holds no core")
    devices = {"onoise_n.xdut.xcore.x15.nsg13_lv_nmos": np.ones(16)}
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
    ("X15 y gn1 VSS VSS sg13_lv_nmos", "X15 y gn1 VSS sg13_lv_nmos", "has 3 nets"),
    ("X43 y F VSS rppd", "X43 rppd", "not an instance"),
    (".subckt lna_core X F Z NBIAS VDD VSS PWR_N SETTLE", ".subckt", "without a name"),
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


# known answer through the script, every source in a group
# The case holds one or two devices of every group, named as the bench names
# them, with their parts beside them and a gain of 6 to 3 from input to output.
GROUPED_SHARES = {
    "3g1": {"input_pair": 0.06, "rf": 0.33, "cancelling": 1.03, "follower": 0.16, "dac": 0.27, "output": 0.21,
            "coils": 0.15, "gate_bias": 0.07, "bias": 0.028, "capacitors": 0.0026, "dummies": 0.0, "floating": 0.0},
    "10g6": {"input_pair": 0.52, "rf": 0.63, "cancelling": 1.60, "follower": 0.25, "dac": 0.31, "output": 0.38,
             "coils": 0.32, "gate_bias": 0.16, "bias": 0.051, "capacitors": 0.0044, "dummies": 0.0, "floating": 0.0},
}
GROUPED_NF = {"3g1": 10 * math.log10(3.3106), "10g6": 10 * math.log10(5.2254)}


# parts that ngspice prints under each source, as fractions of its total
PARTS = {
    "nsg13_lv_nmos": ["_flicker", "_idid", "_igig", "_rgate"],
    "nsg13_lv_pmos": ["_flicker", "_idid", "_igig", "_rgate"],
    "nr1": ["_body thermal noise", "_end 1 resistance thermal noise"],
    "r1": ["_1overf", "_thermal"],
    "rlo": ["_1overf", "_thermal"],
    "rfloat0": ["_1overf", "_thermal"],
}
PART_FRACTIONS = [0.3, 0.5, 0.7, 0.9]


def grouped_raw():
    """Write the grouped case as an ngspice ASCII noise plot, with a gain of 6 falling to 3."""
    lines = [line for line in GROUPED.read_text().splitlines() if line and not line.startswith("#")]
    frequency = np.array([float(word) * 1e9 for word in lines[0].split(",")[1:]])
    gain = np.linspace(6, 3, len(frequency))
    sources = [(line.split(",")[0], np.array([float(word) for word in line.split(",")[1:]])) for line in lines[1:]]
    excess = sum(share for _, share in sources)
    names = ["frequency", "inoise_spectrum"]
    columns = [frequency, np.sqrt(excess * SOURCE)]
    for name, share in sources:
        total = np.sqrt(share * SOURCE) * gain
        names.append(name)
        columns.append(total)
        for part, fraction in zip(PARTS[name.rsplit(".", 1)[1]], PART_FRACTIONS):
            names.append(name + part)
            columns.append(fraction * total)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(excess * SOURCE) * gain)

    # format the plot as ngspice writes it
    text = ["Title: * kotare-lna noise contributors, known-answer case", "Date: none",
            "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    text.append("\t0\tfrequency\tfrequency")
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names) if index]
    text.append("Values:")
    for point in range(len(frequency)):
        text.append(f" {point}\t{columns[0][point]:.15e}")
        text += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(text) + "\n\n"


def grouped_folder(folder, raw=None, cells=None):
    folder = pathlib.Path(folder)
    (folder / noise_shares.SPECTRA_FILE).write_text(grouped_raw() if raw is None else raw)
    (folder / noise_shares.CELLS_FILE).write_text(EXTRACTED_CORE.read_text() if cells is None else cells)
    return folder


def test_known_answer_printout(tmp_path):
    print("checking every figure of the grouped case against its hand shares, F - 1 of 2.3106 and 4.2254")
    values = figures(run_script(grouped_folder(tmp_path)))
    expected = {"nf_max_db": GROUPED_NF["10g6"]}
    for label, shares in GROUPED_SHARES.items():
        expected[f"nf_{label}_db"] = GROUPED_NF[label]
        expected[f"excess_total_{label}"] = sum(shares.values())
        expected.update({f"excess_{group}_{label}": share for group, share in shares.items()})
    assert sorted(values) == sorted(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    for label in GROUPED_SHARES:
        groups = sum(value for name, value in values.items() if name.endswith(f"_{label}") and "total" not in name)
        assert groups == pytest.approx(values[f"excess_total_{label}"], abs=1e-3)


@pytest.mark.parametrize("old, new, where, named", [
    ("xdut.xoutput.rlo", "xdut.xoutput.rnew", "raw", "xdut.xoutput.rnew 0.1500"),
    ("X37 pb1 pb1 VDD VDD", "X37 pb1 pb9 VDD VDD", "cells", "xdut.xcore.x37 (sg13_lv_pmos drain pb1, gate pb9, source vdd, body vdd) 0.0070"),
], ids=["block_device", "core_device_on_a_new_net"])
def test_ungrouped_source_fails(tmp_path, old, new, where, named):
    print(f"checking that a source in no group fails the run and is named ({named})")
    raw, cells = grouped_raw(), EXTRACTED_CORE.read_text()
    if where == "raw":
        assert old in raw
        raw = raw.replace(old, new)
    else:
        assert old in cells
        cells = cells.replace(old, new)
    done = run_script(grouped_folder(tmp_path, raw, cells))
    assert done.returncode != 0
    assert "in no group (1 of 22" in done.stderr
    assert named in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("damage, message", [
    ("garbled_value", "not numeric"),
    ("truncated", "ends at point"),
    ("no_variable_count", "no complete plot header"),
    ("missing_raw", "no raw file"),
    ("missing_cells", "no netlist"),
])
def test_damaged_grouped_case_fails(tmp_path, damage, message):
    print(f"checking that the grouped case fails when damaged ({damage})")
    raw = grouped_raw()
    if damage == "garbled_value":
        lines = raw.split("\n")
        index = lines.index("Values:") + 5
        lines[index] = "\t3.1e-1O"
        raw = "\n".join(lines)
    elif damage == "truncated":
        raw = raw[: len(raw) * 3 // 4]
    elif damage == "no_variable_count":
        raw = raw.replace("No. Variables: 95", "No. Variables: many")
    grouped_folder(tmp_path, raw)
    if damage == "missing_raw":
        (tmp_path / noise_shares.SPECTRA_FILE).unlink()
    if damage == "missing_cells":
        (tmp_path / noise_shares.CELLS_FILE).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
