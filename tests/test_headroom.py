"""Current-source headroom tests"""

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "headroom.py"
VDSAT_CASE = ROOT / "tests" / "cases" / "headroom_vdsat.sp"
sys.path.insert(0, str(SCRIPT.parent))

import headroom  # noqa: E402


def log(*devices):
    lines = ["Circuit: kotare-lna current-source headroom", "Doing analysis at TEMP = 85.000000"]
    lines += [f"current source {name} vds {vds:.6e} vdsat {vdsat:.6e}" for name, vds, vdsat in devices]
    return "\n".join(lines + ["header_drop_mv = 11.5"]) + "\n"


def run_script(folder, text=None):
    if text is not None:
        (pathlib.Path(folder) / "run.log").write_text(text)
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
