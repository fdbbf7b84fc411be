#!/usr/bin/env python3
"""Touchstone view from the sparam bench"""

import argparse
import pathlib
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice_raw  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/lna.limits.toml"
WIDE_FILE = "sparam_wide.raw"
WIDE_HZ = (0.1e9, 30e9)
CORE = "lna_core"
Z0_OHM = 50

# Touchstone 1.1 writes a two-port's pairs in the order S11 S21 S12 S22.
PAIRS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
TRIM_LINE = re.compile(r"^\s*trim_code\s*=\s*(\S+)\s*$")
CELL_LINE = re.compile(r"^\*\s*(\w+)(,\s*extracted\b.*)?$")


class ConvertError(Exception):
    """The run folder can't give a Touchstone view."""


def read_sweep(folder):
    """Return the frequencies and the 2 by 2 S matrices of the wide sweep over 0.1 to 30 GHz."""
    plots = spice_raw.read(pathlib.Path(folder) / WIDE_FILE)
    if len(plots) != 1:
        raise ConvertError(f"{WIDE_FILE} holds {len(plots)} plots, not one")
    plot = plots[0]
    if not np.iscomplexobj(plot.values):
        raise ConvertError(f"{WIDE_FILE} holds real values, not the complex S-parameters of an .sp sweep")
    frequency = plot.scale
    if np.any(np.diff(frequency) <= 0):
        raise ConvertError(f"the frequencies in {WIDE_FILE} do not rise at every point")

    # keep the points that cover the range, up to the first at or past its top
    low, high = WIDE_HZ
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ConvertError(f"{WIDE_FILE} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not over {low:g} to {high:g} Hz")
    first = int(np.flatnonzero(frequency >= low * (1 - 1e-9))[0])
    last = int(np.flatnonzero(frequency >= high * (1 - 1e-9))[0])
    chosen = slice(first, last + 1)

    matrices = np.empty((last + 1 - first, 2, 2), dtype=complex)
    for name in PAIRS:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        matrices[:, row, column] = plot[name][chosen]
    return frequency[chosen], matrices


def read_trim_code(folder):
    """Return the trim code that the bench printed in its log."""
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise ConvertError(f"no simulator log {path}")
    found = [match.group(1) for match in map(TRIM_LINE.match, path.read_text(errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise ConvertError(f"{path} prints trim_code {len(found)} times, not once")
    try:
        code = float(found[0])
    except ValueError:
        raise ConvertError(f"{path} prints trim_code = {found[0]}, not a number") from None
    if code != round(code) or not 0 <= code <= 15:
        raise ConvertError(f"{path} prints trim_code = {found[0]}, not a code from 0 to 15")
    return int(code)


def read_netlists(folder):
    """Return {cell: True when extracted} from the cell headers of the run's cells.spice."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise ConvertError(f"no cell netlist {path}")
    lines = path.read_text(errors="replace").splitlines()
    cells = {}
    for line, following in zip(lines, lines[1:]):
        match = CELL_LINE.match(line.strip())
        if match and following.lower().startswith(".subckt"):
            cells[match.group(1)] = bool(match.group(2))
    if CORE not in cells:
        raise ConvertError(f"{path} holds no {CORE}")
    return cells


def read_pads(folder):
    """Return the pad estimate lines of the run's deck."""
    path = pathlib.Path(folder) / "run.sp"
    if not path.is_file():
        raise ConvertError(f"no deck {path}")
    return [" ".join(line.split()) for line in path.read_text(errors="replace").splitlines() if line.lower().startswith("cpad")]


def describe_corner(name):
    """Return the conditions of a corner of the locked limits, in words."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if name not in corners:
        raise ConvertError(f"there is no corner {name} in {LIMITS.relative_to(ROOT)}")
    corner = corners[name]
    words = [f"process {corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(words)


def header(corner, code, cells, pads, frequency, command, commit):
    if not cells[CORE]:
        raise ConvertError(f"{CORE} was simulated from its schematic, and the view is of the extracted core")
    schematic = [name for name, extracted in cells.items() if not extracted]
    if not schematic:
        others = "every other cell extracted as well"
    elif len(schematic) == 1:
        others = f"{schematic[0]} from its schematic"
    else:
        others = f"{', '.join(schematic[:-1])} and {schematic[-1]} from their schematics"
    lines = [
        f"kotare-lna S-parameters at corner {corner} ({describe_corner(corner)}), amplifier enabled",
        f"Trim code {code}",
        f"{CORE} extracted from its layout, {others}",
        "Pad estimates included: " + (", ".join(pads) if pads else "none"),
        f"Ports: RFIN (1) and RFOUT (2), {Z0_OHM} ohm, at the pins",
        f"Points: {len(frequency)} from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, the wide sweep of the sparam bench",
        f"Command: {command}",
        f"Commit: {commit}",
    ]
    return [f"! {line}" for line in lines]


def write(path, lines, frequency, matrices):
    rows = lines + [f"# GHz S RI R {Z0_OHM}"]
    for hertz, matrix in zip(frequency, matrices):
        pairs = [matrix[int(name[2]) - 1, int(name[4]) - 1] for name in PAIRS]
        rows.append(f"{hertz / 1e9:.9f} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in pairs))
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def convert(folder, output, corner, command, commit):
    frequency, matrices = read_sweep(folder)
    lines = header(corner, read_trim_code(folder), read_netlists(folder), read_pads(folder), frequency, command, commit)
    write(output, lines, frequency, matrices)
    return len(frequency)


def main():
    parser = argparse.ArgumentParser(description="Write a Touchstone file from a sparam run folder")
    parser.add_argument("folder", help="one corner's run folder of the sparam bench")
    parser.add_argument("output", help="the .s2p file to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args()

    print(f"touchstone: reading {args.folder}", file=sys.stderr)
    try:
        points = convert(args.folder, args.output, args.corner, args.command, args.commit)
    except (spice_raw.RawError, ConvertError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"touchstone: {error}")
    print(f"touchstone: wrote {args.output} at {args.corner}, {points} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
