#!/usr/bin/env python3
"""Output intercept from a two-tone waveform"""
import math
import os
import pathlib
import sys

import numpy as np

WAVEFORM_FILE = "two_tone.dat"
TONE_LOW = 5.20e9
TONE_HIGH = 5.21e9
LOAD_OHMS = 50.0
MIN_ROWS = 1000


class MeasureError(Exception):
    """The waveform can't give an intercept."""


def read_waveform(path):
    """Return time and the output column from a wrdata file with vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(lines)} lines, too few for a spectrum")
    if [name.lower() for name in lines[0]] != ["time", "v(rfout)"]:
        raise MeasureError(f"{path} has the header {' '.join(lines[0])}, not time v(rfout)")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numeric") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is ragged or holds NaN")
    return table[:, 0], table[:, 1]


def tone_amplitude(time, values, frequency):
    """Return the peak amplitude of one tone over a window of whole cycles."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty window")
    phasor = np.trapezoid(values * np.exp(-2j * math.pi * frequency * time), time)
    return 2 * abs(phasor) / span


def power_dbm(amplitude, load=LOAD_OHMS):
    """Return the power of a sine of this peak amplitude into the load."""
    if not amplitude > 0:
        raise MeasureError("a tone has zero amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def oip3_dbm(fundamentals_dbm, products_dbm):
    """Return the worse output intercept of the two sides of a two-tone."""
    if len(fundamentals_dbm) != 2 or len(products_dbm) != 2:
        raise MeasureError("need two fundamentals and two products")
    fundamental = sum(fundamentals_dbm) / 2
    return min(fundamental + (fundamental - product) / 2 for product in products_dbm)


def measure(path):
    """Return the output tone power and the intercept in dBm."""
    time, values = read_waveform(path)
    spacing = TONE_HIGH - TONE_LOW
    fundamentals = [power_dbm(tone_amplitude(time, values, f)) for f in (TONE_LOW, TONE_HIGH)]
    products = [power_dbm(tone_amplitude(time, values, f)) for f in (TONE_LOW - spacing, TONE_HIGH + spacing)]
    return {"pout_tone_dbm": sum(fundamentals) / 2, "oip3_dbm": oip3_dbm(fundamentals, products)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("two_tone: SIGNOFF_DIR is not set, so there is no run folder to read")
    path = pathlib.Path(folder) / WAVEFORM_FILE
    print(f"two_tone: reading {path}", file=sys.stderr)
    try:
        figures = measure(path)
    except MeasureError as error:
        sys.exit(f"two_tone: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
