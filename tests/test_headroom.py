"""Current-source headroom tests"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "headroom.py"
CASES = ROOT / "tests" / "cases"
VDSAT_CASE = CASES / "headroom_vdsat.sp"
DECK_CASE = CASES / "headroom_deck.sp"
CORE_CASES = (CASES / "headroom_core_schematic.sp", CASES / "headroom_core_extracted.sp")
REPLICAS = ("xrep_mn1.xm.nsg13_lv_nmos", "xrep_mn2.xm.nsg13_lv_nmos", "xrep_mp2.xm.nsg13_lv_pmos", "xrep_mn3.xm.nsg13_lv_nmos")
sys.path.insert(0, str(SCRIPT.parent))

import headroom  # noqa: E402


def log(*devices, replicas=REPLICAS):
    lines = ["Circuit: kotare-lna current-source headroom", "Doing analysis at TEMP = 85.000000"]
    devices = list(devices) + [(name, 0.9, 0.2) for name in replicas]
    lines += [f"current source {name} vds {vds:.6e} vdsat {vdsat:.6e}" for name, vds, vdsat in devices]
    return "\n".join(lines + ["header_drop_mv = 11.5"]) + "\n"


def run_script(folder, text=None, deck=DECK_CASE, cells=CORE_CASES[1]):
    folder = pathlib.Path(folder)
    if text is not None:
        (folder / "run.log").write_text(text)
    if deck is not None and not (folder / "run.sp").exists():
        shutil.copy(deck, folder / "run.sp")
    if cells is not None and not (folder / "cells.spice").exists():
        shutil.copy(cells, folder / "cells.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(done.stdout + done.stderr)
    return done


def least(done):
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert len(figures) == 1
    return float(figures[0].split(" = ")[1]), done.stdout.splitlines()[1]


def test_known_margins(tmp_path):
    print("checking the least margin of three devices, one of them a PMOS")
    text = log(("xdut.xcore.xmn2.nsg13_lv_nmos", 0.45, 0.24), ("xdut.xbias.xmpv.nsg13_lv_pmos", 0.255, 0.28),
               ("xdut.xoutput.xm4.nsg13_lv_nmos", 0.6, 0.3))
    value, worst = least(run_script(tmp_path, text))
    assert value == pytest.approx(-0.025, abs=1e-6)
    assert "xdut.xbias.xmpv:" in worst


@pytest.mark.parametrize("order", [0, 1], ids=["worst_first", "worst_last"])
def test_worst_in_both_orders(tmp_path, order):
    print(f"checking that the smaller of two unequal margins is taken ({'first' if order == 0 else 'last'} in the log)")
    devices = [("xdut.xdac.xuf_01.xm.nsg13_lv_nmos", 0.29, 0.24), ("xdut.xcore.xmn2.nsg13_lv_nmos", 0.33, 0.24)]
    value, worst = least(run_script(tmp_path, log(*(devices if order == 0 else devices[::-1]))))
    assert value == pytest.approx(0.05, abs=1e-6)
    assert "xdut.xdac.xuf_01.xm:" in worst


def test_sign_of_the_margin(tmp_path):
    print("checking that the margin is VDS less Vdsat, not the other way round")
    value, _ = least(run_script(tmp_path, log(("xdut.xcore.xmn2.nsg13_lv_nmos", 0.2, 0.5))))
    assert value == pytest.approx(-0.3, abs=1e-6)


def test_missing_log_fails(tmp_path):
    print("checking that a missing log fails")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no log" in done.stderr


def test_log_without_devices_fails(tmp_path):
    print("checking that a log with no current-source lines fails")
    done = run_script(tmp_path, "Circuit: kotare-lna\nheader_drop_mv = 11.5\n")
    assert done.returncode != 0
    assert "no current-source lines" in done.stderr


def test_garbled_line_fails(tmp_path):
    print("checking that a current-source line with an empty value fails")
    text = log(("xdut.xcore.xmn2.nsg13_lv_nmos", 0.45, 0.24)).replace("vdsat 2.400000e-01", "vdsat ")
    done = run_script(tmp_path, text)
    assert done.returncode != 0
    assert "is not 'current source" in done.stderr


def test_word_for_a_value_fails(tmp_path):
    print("checking that a current-source line with a word for a value fails")
    text = log(("xdut.xcore.xmn2.nsg13_lv_nmos", 0.45, 0.24)).replace("vdsat 2.400000e-01", "vdsat failed")
    done = run_script(tmp_path, text)
    assert done.returncode != 0


def test_repeated_device_fails():
    print("checking that a device listed twice fails")
    text = log(("xdut.xcore.xmn2.nsg13_lv_nmos", 0.45, 0.24), ("xdut.xcore.xmn2.nsg13_lv_nmos", 0.45, 0.24))
    with pytest.raises(headroom.MeasureError, match="twice"):
        headroom.read_devices(text)


def test_vdss_is_the_saturation_voltage(tmp_path):
    print("checking on a long-channel kit NMOS that PSP's vdss is the knee: half of it gives about 3/4 of the saturated current")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's model can't be read"
    (tmp_path / "vdsat.sp").write_text(VDSAT_CASE.read_text().replace("$PDK_ROOT", pdk))
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "vdsat.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    match = re.search(r"(?m)^vdsat (\S+) ratio (\S+)$", done.stdout)
    assert match, done.stdout + done.stderr
    vdsat, ratio = float(match[1]), float(match[2])
    print(f"vdss {vdsat:.4f} V, current at half of it {ratio:.3f} of saturation")
    assert 0.3 < vdsat < 0.6
    assert 0.55 < ratio < 0.85


# replicas of the core's current sources
@pytest.mark.parametrize("cells", CORE_CASES, ids=["schematic", "extracted"])
def test_replicas_copy_fingers_of_both_core_forms(tmp_path, cells):
    print(f"checking each replica against the fingers of the {cells.stem} case")
    done = run_script(tmp_path, log(), cells=cells)
    assert done.returncode == 0, done.stderr
    assert "replica xrep_mn1 copies 2 fingers of sg13_lv_nmos w 3 um l 0.13 um rfmode 1, drain y, gate gn1, source vsss, body vss" in done.stdout
    assert "replica xrep_mn2 copies 2 fingers of sg13_lv_nmos w 3 um l 0.13 um rfmode 1, drain w, gate gn2, source vsss, body vss" in done.stdout
    assert "replica xrep_mp2 copies 2 fingers of sg13_lv_pmos w 4 um l 0.13 um rfmode 1, drain w, gate gp2, source vdds, body vdds" in done.stdout
    assert "replica xrep_mn3 copies 2 fingers of sg13_lv_nmos w 3 um l 0.13 um rfmode 1, drain vdd, gate g3, source z, body vss" in done.stdout


@pytest.mark.parametrize("old, new, message", [
    ("xdut.xcore.gn2 xdut.xcore.vsss 0 headroom_nmos w=3u", "xdut.xcore.gn2 xdut.xcore.vsss 0 headroom_nmos w=2.5u", "matches no device"),
    ("xdut.xcore.gn2 xdut.xcore.vsss 0", "xdut.xcore.gn2 0 0", "matches no device"),
    ("XREP_MP2 xdut.xcore.w xdut.xcore.gp2 xdut.xcore.vdds xdut.xcore.vdds headroom_pmos",
     "XREP_MP2 xdut.xcore.w xdut.xcore.gp2 xdut.xcore.vdds xdut.xcore.vdds headroom_nmos", "matches no device"),
    ("XREP_MN3 VDD xdut.xcore.g3 xdut.z 0", "XREP_MN3 VDD xdut.xcore.g3 xdut.q 0", "no net of the core"),
    ("XREP_MN3 VDD xdut.xcore.g3 xdut.z 0 headroom_nmos w=3u l=0.13u", "XREP_MN3 VDD xdut.xcore.g3 xdut.z 0 headroom_nmos w=3u",
     "numeric w and l"),
    ("XM dc gc sc bc sg13_lv_nmos w={w} l={l} ng=1 rfmode=1", "XM dc gc sc bc sg13_lv_nmos w={w} l={l} ng=1", "matches no device"),
], ids=["wrong_size", "footer_missed", "wrong_type", "unknown_net", "no_length", "not_rf"])
def test_replica_that_copies_no_finger_fails(tmp_path, old, new, message):
    print(f"checking that a replica which copies no finger of the core fails ({message})")
    text = DECK_CASE.read_text()
    assert old in text
    (tmp_path / "run.sp").write_text(text.replace(old, new))
    done = run_script(tmp_path, log())
    assert done.returncode != 0
    assert message in done.stderr


def test_replica_left_unread_fails(tmp_path):
    print("checking that a replica whose operating point is not in the log fails")
    done = run_script(tmp_path, log(replicas=REPLICAS[:3]))
    assert done.returncode != 0
    assert "xrep_mn3 is placed but its operating point is not read" in done.stderr


def test_deck_without_replicas_fails(tmp_path):
    print("checking that a deck with no replica of the core fails")
    text = "\n".join(line for line in DECK_CASE.read_text().splitlines() if not line.startswith("XREP"))
    (tmp_path / "run.sp").write_text(text + "\n")
    done = run_script(tmp_path, log())
    assert done.returncode != 0
    assert "no replica" in done.stderr


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice"])
def test_missing_deck_or_netlist_fails(tmp_path, missing):
    print(f"checking that a run folder without {missing} fails")
    done = run_script(tmp_path, log(), **{"deck" if missing == "run.sp" else "cells": None})
    assert done.returncode != 0
    assert "no netlist" in done.stderr


def test_replica_agrees_with_the_real_device(tmp_path):
    print("checking at tt on the schematic that each replica's margin equals its core device's own, read directly")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit's model can't be read"
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"

    # build the bench as it is run, with the schematic blocks written out
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    blocks = "\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in
                       ("lna_input", "lna_core", "lna_dac", "lna_bias", "lna_output", "lna_top"))
    header = "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
                        f".lib {models}/cornerCAP.lib cap_typ", ".option seed=1 method=gear reltol=1e-4", ".temp 27",
                        ".param vdd=1.2"])
    pairs = {"xrep_mn2.xm.nsg13_lv_nmos": "xdut.xcore.xmn2_01.nsg13_lv_nmos", "xrep_mp2.xm.nsg13_lv_pmos": "xdut.xcore.xmp2_01.nsg13_lv_pmos",
             "xrep_mn3.xm.nsg13_lv_nmos": "xdut.xcore.xmn3_01.nsg13_lv_nmos"}
    direct = "\n".join(f"let margin = @n.{real}[vds] - @n.{real}[vdss]\necho \"direct {replica} $&margin\"" for replica, real in pairs.items())
    title, body = bench.split("\n", 1)
    body = body.replace(".include $ROOT/ip/lna_top.sp", blocks).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)
    body = body.replace(".endc", direct + "\n.endc", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n{header}\n{body}")
    shutil.copy(tmp_path / "run.sp", tmp_path / "cells.spice")
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nset num_threads=1\nosdi {osdi}/psp103.osdi\n"
                                         f"osdi {osdi}/psp103_nqs.osdi\nosdi {osdi}/r3_cmc.osdi\n")

    # run it and read both
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    (tmp_path / "run.log").write_text(simulated.stdout + simulated.stderr)
    assert simulated.returncode == 0, simulated.stdout[-2000:] + simulated.stderr[-2000:]
    devices = headroom.read_devices(simulated.stdout)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    for replica in pairs:
        match = re.search(rf"(?m)^direct {re.escape(replica)} (\S+)$", simulated.stdout)
        assert match, f"no direct reading for {replica}"
        vds, vdsat = devices[replica]
        print(f"{replica}: replica {1000 * (vds - vdsat):.2f} mV, core device {1000 * float(match[1]):.2f} mV")
        assert vds - vdsat == pytest.approx(float(match[1]), abs=2e-3)
        assert 0.05 < vds - vdsat < 1.0
