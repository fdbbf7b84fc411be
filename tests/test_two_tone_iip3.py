"""Tests of the whole amplifier's two-tone intercept"""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

import post_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/two_tone_iip3.py"

spec = importlib.util.spec_from_file_location("two_tone_iip3", SCRIPT)
iip3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iip3)

LOW = iip3.TONE_LOW
HIGH = iip3.TONE_HIGH
PRODUCT_LOW = 2 * LOW - HIGH
PRODUCT_HIGH = 2 * HIGH - LOW
EMF = 0.02


def window(start=30e-9, span=100e-9, step=10e-12):
    return start + np.arange(round(span / step) + 1) * step


def emf(time, amplitude=EMF):
    return amplitude * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))


def write(path, time, output, source, header="time v(rfout) v(source)"):
    rows = [header] + [f"{t:.12e} {o:.12e} {s:.12e}" for t, o, s in zip(time, output, source)]
    path.write_text("\n".join(rows) + "\n")
    return path


def dbm_available(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def dbm_load(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


# known answers
def test_cubic_gives_its_intercept_and_gain(tmp_path):
    print("a cubic with a voltage gain of 2 from the EMF and an intercept of -2 dBm available")
    time = window()
    source = emf(time)
    gain = 2.0
    intercept_dbm = -2.0
    intercept_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (intercept_dbm / 10))
    cubic = -4 * gain / (3 * intercept_emf ** 2)
    output = gain * source + cubic * source ** 3
    figures = iip3.measure(write(tmp_path / "two_tone.dat", time, output, source))
    print(figures)

    # compare with the cubic's own tone, compressed by 9/4 of the cubic term, and product
    tone = gain * EMF + 2.25 * cubic * EMF ** 3
    product = 0.75 * abs(cubic) * EMF ** 3
    assert figures["pin_tone_dbm"] == pytest.approx(dbm_available(EMF), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * tone / EMF), abs=0.005)
    assert figures["im3_low_dbm"] == pytest.approx(dbm_load(product), abs=0.005)
    assert figures["im3_high_dbm"] == pytest.approx(dbm_load(product), abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(dbm_available(EMF) + 10 * math.log10(tone / product), abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm, abs=0.05)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side_is_taken(tmp_path, worse):
    print(f"products 6 dB apart, the {worse} one larger, give the {worse} side's intercept")
    time = window()
    source = emf(time)
    large, small = 2e-4, 1e-4
    amplitudes = {"low": large, "high": small} if worse == "low" else {"low": small, "high": large}
    output = (2 * source + amplitudes["low"] * np.cos(2 * math.pi * PRODUCT_LOW * time)
              + amplitudes["high"] * np.sin(2 * math.pi * PRODUCT_HIGH * time))
    figures = iip3.measure(write(tmp_path / "two_tone.dat", time, output, source))
    print(figures)
    assert figures["im3_low_dbm"] == pytest.approx(dbm_load(amplitudes["low"]), abs=0.01)
    assert figures["im3_high_dbm"] == pytest.approx(dbm_load(amplitudes["high"]), abs=0.01)
    expected = dbm_available(EMF) + (dbm_load(2 * EMF) - dbm_load(large)) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_script_prints_every_figure(tmp_path):
    print("the script run as signoff runs it prints the six figures")
    time = window()
    source = emf(time)
    write(tmp_path / "two_tone.dat", time, 2 * source - 10 * source ** 3, source)
    figures = post_script.figures(post_script.run(SCRIPT, tmp_path))
    assert set(figures) == {"iip3_dbm", "gain_db", "pin_tone_dbm", "pout_tone_dbm", "im3_low_dbm", "im3_high_dbm"}
    assert figures["pin_tone_dbm"] == pytest.approx(-30.0, abs=0.01)


# refused inputs
@pytest.mark.parametrize("span", [95e-9, 99.99e-9, 150e-9])
def test_window_off_a_whole_beat_fails(tmp_path, span):
    print(f"a window of {span * 1e9:g} ns is refused")
    time = window(span=span)
    source = emf(time)
    with pytest.raises(iip3.MeasureError, match="whole number"):
        iip3.measure(write(tmp_path / "two_tone.dat", time, 2 * source, source))


def test_two_beats_are_taken(tmp_path):
    print("a window of two whole beats gives the same figures as one")
    time = window(span=200e-9)
    source = emf(time)
    output = 2 * source - 10 * source ** 3
    one = iip3.measure(write(tmp_path / "one.dat", time[:10001], output[:10001], source[:10001]))
    two = iip3.measure(write(tmp_path / "two.dat", time, output, source))
    assert two["iip3_dbm"] == pytest.approx(one["iip3_dbm"], abs=1e-3)


def test_garbled_inputs_fail(tmp_path):
    print("a missing file, a missing column, a text field, too few rows, a coarse step, time stepping back or one tone missing fail")
    time = window()
    source = emf(time)
    output = 2 * source
    with pytest.raises(iip3.MeasureError, match="no waveform file"):
        iip3.measure(tmp_path / "absent.dat")
    with pytest.raises(iip3.MeasureError, match="no column v\\(source\\)"):
        iip3.measure(write(tmp_path / "column.dat", time, output, source, header="time v(rfout) v(rfin)"))
    garbled = write(tmp_path / "garbled.dat", time, output, source)
    lines = garbled.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " 1.0e-3x 0"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(iip3.MeasureError, match="not a number"):
        iip3.measure(garbled)
    with pytest.raises(iip3.MeasureError, match="too short"):
        iip3.measure(write(tmp_path / "short.dat", time[:500], output[:500], source[:500]))
    coarse = window(step=25e-12)
    with pytest.raises(iip3.MeasureError, match="points a cycle"):
        iip3.measure(write(tmp_path / "coarse.dat", coarse, 2 * emf(coarse), emf(coarse)))
    backward = time.copy()
    backward[[100, 101]] = backward[[101, 100]]
    with pytest.raises(iip3.MeasureError, match="does not rise"):
        iip3.measure(write(tmp_path / "backward.dat", backward, output, source))
    one_tone = EMF * np.cos(2 * math.pi * LOW * time)
    with pytest.raises(iip3.MeasureError):
        iip3.measure(write(tmp_path / "one_tone.dat", time, 2 * one_tone, one_tone))


def test_script_fails_without_a_figure(tmp_path):
    print("a run folder without a waveform, or no run folder, stops the script with no figures")
    done = post_script.run(SCRIPT, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert post_script.run_without_folder(SCRIPT).returncode != 0
