"""Touchstone view tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "touchstone.py"
FIGURES = ROOT / "benches" / "sparam_figures.py"
DECK = ROOT / "tests" / "cases" / "touchstone_two_port.sp"
sys.path.insert(0, str(SCRIPT.parent))

import spice_raw  # noqa: E402
import post_script  # noqa: E402
import nodal  # noqa: E402

Z0 = 50.0
RIN, X, Z, ROUT = range(4)
COMMAND = "signoff sim signoff/lna.toml sparam -j 2 --out build/touchstone/sparam"
COMMIT = "0123abc"
CELLS = """* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core X Z
.ends lna_core
* lna_input
.subckt lna_input RFIN X
.ends lna_input
"""
PAIRS = {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}


def expected_s(frequency):
    """S of the case deck at RFIN and RFOUT, from its nodal matrix reduced to the ports."""
    omega = 2 * math.pi * frequency
    matrix = np.zeros((4, 4), dtype=complex)
    nodal.branch(matrix, RIN, None, 1j * omega * 100e-15)
    nodal.branch(matrix, ROUT, None, 1j * omega * 100e-15)
    nodal.branch(matrix, RIN, X, 1 / 10)
    nodal.branch(matrix, X, None, 1 / 50 + 1j * omega * 200e-15)
    matrix[Z, X] += 40e-3
    nodal.branch(matrix, Z, None, 1 / 200 + 1j * omega * 500e-15)
    nodal.branch(matrix, Z, ROUT, 1 / 10)
    nodal.branch(matrix, ROUT, X, 1 / 3e3)
    return nodal.two_port_s(matrix, [RIN, ROUT], [X, Z], Z0)


def convert(folder, output, corner="tt"):
    command = [sys.executable, str(SCRIPT), str(folder), str(output),
               "--corner", corner, "--command", COMMAND, "--commit", COMMIT]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def copy_run(source, target):
    for path in source.iterdir():
        if path.is_file():
            shutil.copy(path, target / path.name)
    return target


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    print("simulating the case two-port as the sparam bench would")
    folder = tmp_path_factory.mktemp("sparam")
    shutil.copy(DECK, folder / "run.sp")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert done.returncode == 0, (folder / "run.log").read_text()
    (folder / "cells.spice").write_text(CELLS)
    return folder


@pytest.fixture(scope="module")
def touchstone(run, tmp_path_factory):
    path = tmp_path_factory.mktemp("touchstone") / "kotare_lna_tt.s2p"
    assert convert(run, path).returncode == 0
    return path


def test_every_point_against_nodal_analysis(touchstone):
    print("checking every point of the Touchstone file, read by scikit-rf, against the nodal analysis")
    network = skrf.Network(str(touchstone))
    assert np.all(network.z0 == Z0)
    assert len(network.f) == 101
    assert network.f[0] == pytest.approx(0.1e9)
    assert 30e9 <= network.f[-1] < 32e9
    expected = np.array([expected_s(frequency) for frequency in network.f])
    assert np.max(np.abs(network.s - expected)) < 1e-6


def test_5g2_against_printed_figures(run, touchstone):
    print("checking S21, S11, S22 and S12 at 5.2 GHz against the figures that sparam_figures.py prints")
    figures = post_script.figures(post_script.run(FIGURES, run))
    network = skrf.Network(str(touchstone))
    at_5g2 = network.interpolate(skrf.Frequency(5.2, 5.2, 1, unit="GHz"), kind="cubic").s[0]
    for name, (row, column) in PAIRS.items():
        found = 20 * math.log10(abs(at_5g2[row, column]))
        print(f"{name}: {found:.4f} dB from the Touchstone file, {figures[f'{name}_5g2_db']:.4f} dB printed")
        assert found == pytest.approx(figures[f"{name}_5g2_db"], abs=0.02)


def test_5g2_phase_against_band_sweep(run, touchstone):
    print("checking the complex S at 5.2 GHz against the band sweep and the nodal analysis, to catch a conjugate")
    network = skrf.Network(str(touchstone))
    at_5g2 = network.interpolate(skrf.Frequency(5.2, 5.2, 1, unit="GHz"), kind="cubic").s[0]
    band = spice_raw.read(run / "sparam_band.raw")[0]
    expected = expected_s(5.2e9)
    for name, (row, column) in PAIRS.items():
        swept = spice_raw.at(band, 5.2e9, f"s_{row + 1}_{column + 1}")
        assert swept == pytest.approx(expected[row, column], abs=1e-9)
        # the case is only useful if a conjugate moves each value well past the tolerance
        assert abs(swept.imag) > 0.1 * abs(swept)
        assert abs(at_5g2[row, column] - swept) < 2e-3 * max(abs(swept), 0.01)


def test_header_names_the_run(touchstone):
    print("checking the comment lines and the option line")
    lines = touchstone.read_text().splitlines()
    comments = "\n".join(line for line in lines if line.startswith("!"))
    assert lines.count("# GHz S RI R 50") == 1
    assert "corner tt (process tt, 1.2 V, 27 C)" in comments
    assert "Trim code 5" in comments
    assert "lna_core extracted from its layout, lna_input from its schematic" in comments
    assert "CPADIN RFIN 0 100f, CPADOUT RFOUT 0 100f" in comments
    assert f"Command: {COMMAND}" in comments
    assert f"Commit: {COMMIT}" in comments
    options = lines.index("# GHz S RI R 50")
    assert all(line.startswith("!") for line in lines[:options])
    assert all(len(line.split()) == 9 for line in lines[options + 1:])


def garble(folder):
    path = folder / "sparam_wide.raw"
    lines = path.read_text().split("\n")
    lines[40] = "\t7.9e-01,x4.0e-01"
    path.write_text("\n".join(lines))


def truncate(folder):
    path = folder / "sparam_wide.raw"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))


def untrim(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("trim_code = 5", ""))


def schematic_core(folder):
    path = folder / "cells.spice"
    path.write_text(path.read_text().replace("* lna_core, extracted by Magic", "* lna_core"))


BAD_RUNS = {
    "missing": (lambda folder: (folder / "sparam_wide.raw").unlink(), "no raw file"),
    "garbled": (garble, "not numeric"),
    "truncated": (truncate, "ends at point"),
    "short": (lambda folder: shutil.copy(folder / "sparam_band.raw", folder / "sparam_wide.raw"), "not over"),
    "no_trim_code": (untrim, "trim_code 0 times"),
    "schematic_core": (schematic_core, "from its schematic"),
    "no_cells": (lambda folder: (folder / "cells.spice").unlink(), "no cell netlist"),
}


@pytest.mark.parametrize("case", BAD_RUNS)
def test_bad_run_fails(run, tmp_path, case):
    print(f"checking that a run folder with a {case.replace('_', ' ')} input fails the converter")
    spoil, message = BAD_RUNS[case]
    folder = copy_run(run, tmp_path)
    spoil(folder)
    output = tmp_path / "out.s2p"
    done = convert(folder, output)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_unknown_corner_fails(run, tmp_path):
    print("checking that a corner that the limits do not hold fails the converter")
    done = convert(run, tmp_path / "out.s2p", corner="tt_hot")
    assert done.returncode != 0
    assert "no corner tt_hot" in done.stderr
