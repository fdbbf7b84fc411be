#!/usr/bin/env python3
"""Output intercept from a two-tone waveform"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import post  # noqa: E402
from post import MeasureError, power_dbm, tone_amplitude  # noqa: E402

WAVEFORM_FILE = "two_tone.dat"
TONE_LOW = 5.20e9
TONE_HIGH = 5.21e9
LOAD_OHMS = 50.0
MIN_ROWS = 1000
# A window 0.1% off a whole beat leaks each tone into the products at about -60 dBc.
BEAT_SLACK = 1e-3


def read_waveform(path):
    """Return time and the output column from the two-tone wrdata file."""
    waveform = post.read_wrdata(path, ("time", "v(rfout)"), MIN_ROWS)
    return waveform["time"], waveform["v(rfout)"]


def oip3_dbm(fundamentals_dbm, products_dbm):
    """Return the worse output intercept of the two sides of a two-tone."""
    if len(fundamentals_dbm) != 2 or len(products_dbm) != 2:
        raise MeasureError("need two fundamentals and two products")
    fundamental = sum(fundamentals_dbm) / 2
    return min(fundamental + (fundamental - product) / 2 for product in products_dbm)


def whole_beats(time):
    """Return the number of beats in the window, or stop if it is not a whole number."""
    return post.whole_beats(time, TONE_HIGH - TONE_LOW, BEAT_SLACK)


def measure(path):
    """Return the output tone power and the intercept in dBm."""
    time, values = read_waveform(path)
    whole_beats(time)
    spacing = TONE_HIGH - TONE_LOW
    fundamentals = [power_dbm(tone_amplitude(time, values, f)) for f in (TONE_LOW, TONE_HIGH)]
    products = [power_dbm(tone_amplitude(time, values, f)) for f in (TONE_LOW - spacing, TONE_HIGH + spacing)]
    return {"pout_tone_dbm": sum(fundamentals) / 2, "oip3_dbm": oip3_dbm(fundamentals, products)}


def main():
    return post.report("two_tone", WAVEFORM_FILE, measure)


if __name__ == "__main__":
    sys.exit(main())
