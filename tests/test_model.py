"""Tests of the model's fit, its bench's measurements and the trim on the model"""
import importlib.util
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench")
fit = bench.fit
trim = load("trim")


# phasors
def uneven_time(start, stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time * (stop - start) / (time[-1] - start) + start * (1 - (stop - start) / (time[-1] - start))


def test_phasor_of_a_sine_on_uneven_steps():
    print("a 5.2 GHz sine of 0.3 V at 40 degrees reads back from uneven 2 to 4 ps steps")
    time = uneven_time(1.9e-9, 7e-9, 2000)
    values = 0.7 + 0.3 * np.cos(2 * math.pi * 5.2e9 * time + math.radians(40))
    value = fit.phasor(time, values, 5.2e9)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(40, abs=0.3)
    assert abs(fit.phasor(time, values, 5.4e9)) < 1e-3


def test_phasor_refuses_a_short_trace_or_a_broken_window():
    print("a trace that starts late, or a tone with no whole number of cycles, is refused")
    time = np.linspace(2.5e-9, 7e-9, 1000)
    with pytest.raises(fit.FitError):
        fit.phasor(time, np.cos(time), 5.2e9)
    time = np.linspace(1.9e-9, 7e-9, 1000)
    with pytest.raises(fit.FitError):
        fit.phasor(time, np.cos(time), 5.3e9)


# pole and transconductance
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pole_transconductance_gives_back_gain_and_pole(sign):
    print(f"g = {sign * 60} mS behind a 25 ps pole reads back, sign kept")
    omega = 2 * math.pi * 5.2e9
    value = sign * 0.06 / (1 + 1j * omega * 25e-12)
    gain, tau = fit.pole_transconductance(value)
    assert gain == pytest.approx(sign * 0.06, rel=1e-9)
    assert tau == pytest.approx(25e-12, rel=1e-9)


def test_a_phase_lead_keeps_the_magnitude_with_no_pole():
    print("a 20 degree lead can't come from a pole: magnitude kept, tau 0")
    value = 0.04 * np.exp(1j * math.radians(20))
    gain, tau = fit.pole_transconductance(value)
    assert (gain, tau) == (pytest.approx(0.04), 0.0)


# third-order coefficient
@pytest.mark.parametrize("g3", [-2.0, 3.0])
def test_third_order_of_a_known_cubic(g3):
    print(f"i = 0.05 u + {g3} u^3 with two 20 mV tones gives back g3 from the lower product")
    time = np.linspace(1.9e-9, 7e-9, 40001)
    drive = 0.02 * np.cos(2 * math.pi * 5.2e9 * time + 0.3) + 0.02 * np.cos(2 * math.pi * 5.4e9 * time - 1.1)
    current = 0.05 * drive + g3 * drive ** 3
    low, high = fit.phasor(time, drive, 5.2e9), fit.phasor(time, drive, 5.4e9)
    value = fit.third_order(fit.phasor(time, current, 5.0e9), low, high)
    assert value.real == pytest.approx(g3, rel=1e-3)
    assert abs(value.imag) < 1e-3 * abs(g3)
    value = fit.third_order(fit.phasor(time, current, 5.6e9), high, low)
    assert value.real == pytest.approx(g3, rel=1e-3)


@pytest.mark.parametrize("degrees", [-30, -150, 40, 170])
def test_all_pass_gives_back_the_phase_of_a_cubic(degrees):
    print(f"a cubic of 0.5 A/V3 at {degrees} degrees is a signed cubic behind an all-pass with that turn")
    value = 0.5 * np.exp(1j * math.radians(degrees))
    gain, tau = fit.all_pass_coefficient(value)
    omega = 2 * math.pi * 5.2e9
    rebuilt = gain * (1 - 1j * omega * tau) / (1 + 1j * omega * tau)
    assert rebuilt == pytest.approx(value, rel=1e-9)
    assert abs(gain) == pytest.approx(0.5)


# files
def test_garbled_or_short_files_are_refused(tmp_path):
    print("a missing file, a word in a number column and a short file are refused")
    with pytest.raises(fit.FitError):
        fit.read_ac(tmp_path / "none.dat", 1)
    bad = tmp_path / "bad.dat"
    bad.write_text("frequency v(z) v(z)\n5.2e9 1 x\n5.4e9 1 2\n")
    with pytest.raises(fit.FitError):
        fit.read_ac(bad, 1)
    short = tmp_path / "short.dat"
    short.write_text("time v(out0)\n0 1\n1e-12 2\n")
    with pytest.raises(fit.FitError):
        fit.read_tran(short, 1)


def test_ac_reader_needs_the_reference_point(tmp_path):
    print("a sweep without 5.2 GHz can't give the reference figures")
    path = tmp_path / "ac.dat"
    path.write_text("frequency v(z) v(z)\n5.0e9 1 0\n5.4e9 1 0\n")
    frequency, (values,) = fit.read_ac(path, 1)
    with pytest.raises(fit.FitError):
        fit.at(frequency, values, 5.2e9)


# DAC figures
def test_dac_error_of_an_exact_dac_and_of_one_bad_code():
    print("an exact code law reads 0%, and code 9 2% high reads 2%")
    ideal = [1000 * (0.75 + code / 30) for code in range(16)]
    assert bench.dac_error_pct(ideal) == pytest.approx(0, abs=1e-9)
    bad = list(ideal)
    bad[9] *= 1 + 0.02 / (0.75 + 9 / 30)
    assert bench.dac_error_pct(bad) == pytest.approx(2.0, rel=1e-6)


def test_reversed_slice_weights_read_as_a_large_error():
    print("slices of 8, 4, 2, 1 in place of 1, 2, 4, 8 read far over the 1.5% limit")
    unit = 1000 / 30
    reversed_ = [750 + unit * sum(weight for bit, weight in enumerate((8, 4, 2, 1)) if code >> bit & 1) for code in range(16)]
    assert bench.dac_error_pct(reversed_) > 10


def test_dac_steps_read_as_lsb():
    print("an exact DAC reads 0 LSB, a step of 1.3 LSB reads 0.3 at either end, reversed slices read over 10")
    lsb = 1000 / 30
    ideal = [1000 * (0.75 + code / 30) for code in range(16)]
    assert bench.dac_dnl_lsb(ideal) == pytest.approx(0, abs=1e-9)
    for code in (3, 12):
        steps = [lsb] * 15
        steps[code] = 1.3 * lsb
        steps[14 - code] = 0.7 * lsb
        currents = [750.0 + sum(steps[:index]) for index in range(16)]
        print(f"  uneven steps at {code} and {14 - code}: {bench.dac_dnl_lsb(currents):.3f} LSB")
        assert bench.dac_dnl_lsb(currents) == pytest.approx(0.3, rel=1e-6)
    reversed_ = [750 + lsb * sum(weight for bit, weight in enumerate((8, 4, 2, 1)) if code >> bit & 1) for code in range(16)]
    assert bench.dac_dnl_lsb(reversed_) > 10
    with pytest.raises(fit.FitError):
        bench.dac_dnl_lsb([0.0] + ideal[1:])


def test_dac_currents_from_the_front_end_log():
    print("the log's code lines give 16 currents in code order, and a missing code is refused")
    lines = [f"code {code} i3_ua {1000 + code} z_v 0.4" for code in reversed(range(16))]
    assert bench.dac_currents("\n".join(lines)) == [1000 + code for code in range(16)]
    with pytest.raises(fit.FitError):
        bench.dac_currents("\n".join(lines[1:]))


# the model in ngspice
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to run the model")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(folder / "lna.osdi")], check=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'lna.osdi'}\n")
    return folder


CURRENTS = [1.5e-3 * (0.75 + code / 30) / (0.75 + 8 / 30) for code in range(16)]


def model_card(gm3_0=-1.0, gm3_1=0.0, gm1_1=0.0, gmo3=0.0):
    card = {"i3ref": CURRENTS[8], "tout": 0.0, "gmo1": 0.04, "gmo3": gmo3, "to3": 0.0, "gout": 0.02, "bout": 0.0}
    for name, value in [("gin", 0.02), ("bin", 0.0), ("tin", 0.0), ("gm1", 0.08), ("gm3", gm3_0), ("t3", 0.0), ("gz", 0.02), ("cz", 0.0)]:
        card.update({f"{name}_0": value, f"{name}_1": 0.0, f"{name}_2": 0.0})
    card["gm3_1"] = gm3_1
    card["gm1_1"] = gm1_1
    return card


def run_model(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_gain_and_intercept_of_known_coefficients(compiled):
    print("matched ports: S21 = 2 x 0.5 x 4 x 1 = 4 (12.04 dB), and a cubic of -1 A/V3 gives its IIP3")
    card = model_card()
    run_model(compiled, "ac", bench.model_deck(card, CURRENTS, bench.TONES, bench.TONE_VOLTS, bench.WINDOW, "ac"))
    _, s21 = fit.read_ac(compiled / "model_ac.dat", 16)
    # The 100 fF pads are the only departure from a matched two-port.
    omega = 2 * math.pi * 5.2e9
    port = 1 / (0.02 + 1j * omega * 100e-15)
    vin = port / (50 + port)
    expected = 2 * vin * (0.08 / 0.02) * 0.04 / (0.02 + 0.02 + 1j * omega * 100e-15)
    assert 20 * math.log10(abs(2 * s21[0][0])) == pytest.approx(20 * math.log10(abs(expected)), abs=0.01)

    run_model(compiled, "tone", bench.model_deck(card, CURRENTS, bench.TONES, bench.TONE_VOLTS, bench.WINDOW, "tone"))
    pin, pout, pim3 = bench.two_tone(compiled / "model_tone.dat", bench.TONES, bench.TONE_VOLTS, bench.WINDOW)[0]
    iip3 = pin + (pout - pim3) / 2
    # The intercept amplitude at the input pin is sqrt(4/3 gm1/gm3); the source's available power is |vin|^-2 / 4 times more.
    amplitude = math.sqrt(4 / 3 * 0.08 / 1.0) / abs(vin)
    expected_iip3 = 10 * math.log10((amplitude / 2) ** 2 / (2 * 50) / 1e-3)
    assert iip3 == pytest.approx(expected_iip3, abs=0.03)


def test_dac_current_reaches_the_model(compiled):
    print("gm1 that rises 10% per 10% of I3: S21 moves by 20 log(1.1) from the reference current to 10% more")
    card = model_card(gm1_1=0.08)
    currents = [CURRENTS[8], 1.1 * CURRENTS[8]] + CURRENTS[2:]
    run_model(compiled, "ac", bench.model_deck(card, currents, bench.TONES, bench.TONE_VOLTS, bench.WINDOW, "ac"))
    _, s21 = fit.read_ac(compiled / "model_ac.dat", 16)
    step = 20 * math.log10(abs(s21[1][0]) / abs(s21[0][0]))
    assert step == pytest.approx(20 * math.log10(1.1), abs=0.005)


def test_quadratic_in_the_dac_current():
    print("values 2 + 3 d - 5 d^2 over 16 currents give back their coefficients, and three points are refused")
    reference = CURRENTS[8]
    values = [2 + 3 * (c / reference - 1) - 5 * (c / reference - 1) ** 2 for c in CURRENTS]
    coefficients, residual = fit.current_quadratic(values, CURRENTS, reference)
    assert coefficients == pytest.approx((2, 3, -5), rel=1e-9)
    assert residual < 1e-12
    with pytest.raises(fit.FitError):
        fit.current_quadratic(values[:3], CURRENTS[:3], reference)


@pytest.mark.parametrize("null", [5, 12])
def test_trim_on_the_model_finds_the_cancelling_code(compiled, null):
    print(f"first-stage cubic that cancels the output stage's at code {null}: the trim picks {null}")
    # The cascade's cubic is gmo1 gm3 / gz + gmo3 (gm1 / gz)^3, zero at gm3 = 0.64 with these values.
    # gm3 = 0.64 + 0.4 (code - null) is linear in d = I3 / I3(code 8) - 1, since code = 30.5 (1 + d) - 22.5.
    card = model_card(gm3_0=0.64 + 0.4 * (8 - null), gm3_1=0.4 * 30.5, gmo3=-0.02)
    run_model(compiled, "tone", bench.model_deck(card, CURRENTS, bench.TONES, bench.TONE_VOLTS, bench.WINDOW, "tone"))
    rows = [{"code": str(code), "pin_dbm": str(pin), "pout_dbm": str(pout), "pim3_dbm": str(pim3)}
            for code, (pin, pout, pim3) in enumerate(bench.two_tone(compiled / "model_tone.dat", bench.TONES, bench.TONE_VOLTS, bench.WINDOW))]
    assert trim.pick(rows).code == null
