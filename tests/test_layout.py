"""Core layout script tests"""

import collections
import os
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import lna_core  # noqa: E402

gdstk = pytest.importorskip("gdstk")


def test_lengths_read_in_microns():
    assert lna_core.microns("3u") == pytest.approx(3.0)
    assert lna_core.microns("0.13u") == pytest.approx(0.13)
    assert lna_core.microns("1.2e-6") == pytest.approx(1.2)
    assert lna_core.microns("40n") == pytest.approx(0.04)
    with pytest.raises(ValueError):
        lna_core.microns("3x")
    with pytest.raises(ValueError):
        lna_core.microns("")


@pytest.mark.parametrize("counts", [[("Mn2", 24), ("Mn3", 8)], [("Mn3", 8), ("Mn2", 24)], [("Mn2", 30), ("Mn3", 6)]])
def test_even_groups_share_one_centre(counts):
    order = lna_core.centroid_order(counts)
    print("order:", " ".join(order))
    assert collections.Counter(order) == dict(counts)
    assert order == order[::-1]
    for group, _ in counts:
        assert lna_core.centroid(order, group) == pytest.approx(0.0)


@pytest.mark.parametrize("counts", [[("Mn2", 23), ("Mn3", 5)], [("Mn3", 5), ("Mn2", 23)]])
def test_odd_groups_stay_within_a_finger_of_the_centre(counts):
    order = lna_core.centroid_order(counts)
    assert collections.Counter(order) == dict(counts)
    offsets = {group: lna_core.centroid(order, group) for group, _ in counts}
    print("offsets:", offsets)
    assert abs(offsets["Mn2"]) < 0.1
    assert abs(offsets["Mn3"]) < 0.5

    # the smaller group is spread along the row, not bunched in its middle
    slots = [slot for slot, group in enumerate(order) if group == "Mn3"]
    assert slots[0] < len(order) / 4 and slots[-1] > 3 * len(order) / 4


def test_schematic_read_with_its_ports_and_devices():
    ports, devices = lna_core.read_core(CASES / "lna_core_redesign.sp")
    assert ports == ["X", "F", "Z", "NBIAS", "VDD", "VSS", "PWR_N", "PWR", "SETTLE"]
    groups = collections.Counter(device.group for device in devices)
    assert groups["Mn2"] == 30 and groups["Mn3"] == 8 and groups["Mp2"] == 24
    assert "wY" not in groups
    footer = next(device for device in devices if device.name == "XMft")
    assert footer.nets == ["VSSS", "PWR", "VSS", "VSS"] and footer.size("w") == pytest.approx(480)
    assert lna_core.is_power(footer)


@pytest.mark.parametrize("case", ["lna_core_unended.sp", "lna_core_ideal.sp", "lna_core_multifinger.sp", "missing.sp"])
def test_bad_schematic_fails(case):
    with pytest.raises((ValueError, FileNotFoundError)) as error:
        lna_core.read_core(CASES / case)
    print(case, "->", error.value)


@pytest.mark.skipif(not os.environ.get("PYTHON_EXE") or not os.environ.get("PDK_ROOT"), reason="needs the kit's PCells")
def test_redesigned_core_is_drawn(tmp_path):
    out = tmp_path / "lna_core.gds"
    lna_core.build(CASES / "lna_core_redesign.sp", out, tmp_path / "pcells")
    library = gdstk.read_gds(str(out))
    (top,) = library.top_level()
    assert top.name == "lna_core"

    # every port is labelled on metal in the top cell
    labels = {label.text for label in top.labels}
    assert labels >= {"X", "F", "Z", "NBIAS", "VDD", "VSS", "PWR_N", "PWR", "SETTLE"}

    # one single-finger PCell a finger, and a dummy at each end of both RF rows
    references = collections.Counter(reference.cell.name for reference in top.references)
    print(references)
    assert references["nmos_l0p13u_ng1_w3u"] == 16 + 30 + 8 + 3
    assert references["pmos_l0p13u_ng1_w4u"] == 14 + 24 + 3
    assert references["cmim_l70u_w70u"] == 1

    # the outline stays inside the plan's 250 um by 250 um
    (x0, y0), (x1, y1) = top.bounding_box()
    assert x1 - x0 <= 250 and y1 - y0 <= 250
