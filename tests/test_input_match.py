"""Input match hand model tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import input_match  # noqa: E402

PLAIN = {
    "pad_f": 0.0,
    "cx_f": 0.0,
    "gm1_s": 0.0,
    "gds1_s": 1e-9,
    "cy_f": 0.0,
    "rf_ohm": 220.0,
    "l1_h": 1e-15,
    "l2_h": 1e-15,
    "k": 0.0,
    "cblk_f": 1.0,
}


def impedance(frequency=1e9, **changes):
    return complex(input_match.input_impedance(dict(PLAIN, **changes), [frequency])[0])


def test_passive_path_through_rf():
    print("checking RF and a 50 ohm drain load in series ...")
    value = impedance(gds1_s=1 / 50)
    assert value.real == pytest.approx(270.0, rel=1e-4)
    assert abs(value.imag) < 1e-3
    assert input_match.s11_db([value])[0] == pytest.approx(20 * math.log10(220 / 320), abs=1e-3)


@pytest.mark.parametrize("gm, expected", [(20e-3, 50.0), (10e-3, 100.0)])
def test_shunt_feedback_input_resistance(gm, expected):
    print(f"checking Rin = 1/gm1 at gm1 {gm * 1e3:.0f} mS ...")
    value = impedance(gm1_s=gm)
    assert value.real == pytest.approx(expected, rel=1e-3)


def test_matched_and_mismatched_reflection():
    print("checking S11 at 50 and 100 ohm ...")
    assert input_match.s11_db([impedance(gm1_s=20e-3)])[0] < -60
    assert input_match.s11_db([impedance(gm1_s=10e-3)])[0] == pytest.approx(-9.542, abs=0.01)


@pytest.mark.parametrize("k, expected_nh", [(0.5, 1.0), (-0.5, 3.0)])
def test_coil_coupling_sign(k, expected_nh):
    print(f"checking the series coils at k {k:+.1f} ...")
    # The coils' substrate capacitance moves both figures by under 1 % at 1 GHz.
    frequency = 1e9
    value = impedance(frequency, gds1_s=1e3, rf_ohm=1e-6, l1_h=1e-9, l2_h=1e-9, k=k)
    omega = 2 * math.pi * frequency
    resistance = 2 * (2 * math.pi * input_match.COIL_Q_HZ * 1e-9 / input_match.COIL_Q)
    assert value.imag / omega * 1e9 == pytest.approx(expected_nh, rel=1e-2)
    assert value.real == pytest.approx(resistance, rel=1e-2)


def test_shunt_capacitance_at_x():
    print("checking 50 ohm in parallel with 0.5 pF ...")
    frequency = 5e9
    value = impedance(frequency, gm1_s=20e-3, cx_f=0.5e-12)
    expected = 1 / (1 / 50 + 2j * math.pi * frequency * 0.5e-12)
    assert value == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize(
    "changes",
    [{"cx_f": float("nan")}, {"k": 1.0}, {"k": -1.2}, {"rf_ohm": 0.0}, {"cblk_f": -1e-12}, {"gm1_s": "25m"}],
)
def test_garbled_network_fails(changes):
    print(f"checking that {changes} is refused ...")
    with pytest.raises(input_match.NetworkError):
        input_match.input_impedance(dict(PLAIN, **changes), [1e9])


def test_missing_value_fails():
    print("checking that a network without L2 is refused ...")
    network = dict(PLAIN)
    del network["l2_h"]
    with pytest.raises(input_match.NetworkError):
        input_match.input_impedance(network, [1e9])


def test_band_is_sampled_at_both_edges():
    assert input_match.BAND_HZ[0] == pytest.approx(3.1e9)
    assert input_match.BAND_HZ[-1] == pytest.approx(10.6e9)
    assert np.all(np.diff(input_match.BAND_HZ) > 0)
