"""Shared reading for the benches' post scripts"""
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    """A bench's output can't give its figure."""


def run_folder(tool):
    """Return the run folder that signoff passes in SIGNOFF_DIR, or stop."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{tool}: SIGNOFF_DIR is not set, so there is no run folder to read")
    return pathlib.Path(folder)


def read_wrdata(path, columns, min_rows=2, every=False):
    """Return {column: array} of a wrdata file with vector names: the named columns, or every column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # map the header
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column in its header {' '.join(lines[0])}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} in its header {' '.join(lines[0])}")

    # parse the rows
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, too short (fewer than {min_rows})")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    return {name: table[:, names.index(name)] for name in (names if every else columns)}


def report(tool, waveform_file, measure):
    """Measure the run folder's waveform file and print its figures, or stop with the reason."""
    path = run_folder(tool) / waveform_file
    print(f"{tool}: reading {path}", file=sys.stderr)
    try:
        figures = measure(path)
    except MeasureError as error:
        sys.exit(f"{tool}: {error}")
    print_figures(figures)
    return 0


def print_figures(figures, digits=3):
    """Print each figure as 'name = value' for signoff to read."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}f}")


def tone_amplitude(time, values, frequency):
    """Return the peak amplitude of one tone over a window of whole cycles."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty window")
    phasor = np.trapezoid(values * np.exp(-2j * np.pi * frequency * time), time)
    return float(2 * abs(phasor) / span)


def power_dbm(amplitude, load=50.0):
    """Return the power of a sine of this peak amplitude into the load."""
    if not amplitude > 0:
        raise MeasureError("a tone has zero amplitude")
    return float(10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3))


def whole_beats(time, spacing, slack=1e-3):
    """Return the number of beats of two tones this far apart in the window, or stop if it is not a whole number."""
    beats = (time[-1] - time[0]) * spacing
    if round(beats) < 1 or abs(beats - round(beats)) > slack:
        raise MeasureError(f"the window holds {beats:.4f} beats, not a whole number, so the tones would leak into the products")
    return round(beats)
