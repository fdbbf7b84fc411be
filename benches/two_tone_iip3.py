#!/usr/bin/env python3
"""Input intercept of the whole amplifier from a two-tone waveform"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
from post import MeasureError, power_dbm, tone_amplitude  # noqa: E402

WAVEFORM_FILE = "two_tone.dat"
OUTPUT = "v(rfout)"
SOURCE = "v(source)"
TONE_LOW = 5.20e9
TONE_HIGH = 5.21e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
MIN_ROWS = 1000
POINTS_PER_CYCLE = 10
# The intercept assumes equal tones, so the source tones must match closely.
SOURCE_BALANCE_DB = 0.1
# A window off a whole beat by this fraction leaks each tone into the products
# at -120 dBc, which moves a product at -70 dBc by 0.03 dB.
BEAT_SLACK = 1e-6


def read_waveform(path):
    """Return time, output and source EMF from the two-tone wrdata file."""
    waveform = post.read_wrdata(path, ("time", OUTPUT, SOURCE), MIN_ROWS)
    time = waveform["time"]

    # refuse a time axis that steps back or skips cycles
    steps = np.diff(time)
    if not np.all(steps > 0):
        raise MeasureError(f"{path}: time does not rise on every row")
    upper = 2 * TONE_HIGH - TONE_LOW
    if steps.max() * upper * POINTS_PER_CYCLE > 1:
        raise MeasureError(f"{path}: the longest step, {steps.max() * 1e12:.1f} ps, leaves fewer than "
                           f"{POINTS_PER_CYCLE} points a cycle at {upper / 1e9:.2f} GHz")
    return time, waveform[OUTPUT], waveform[SOURCE]


def available_dbm(emf):
    """Return the power available from the source resistance for a tone of this peak EMF."""
    return power_dbm(emf / 2, SOURCE_OHMS)


def measure(path):
    """Return the tone powers, both third-order products and the worse input intercept."""
    time, output, source = read_waveform(path)
    post.whole_beats(time, TONE_HIGH - TONE_LOW, BEAT_SLACK)
    spacing = TONE_HIGH - TONE_LOW

    # read each tone at the source and the output
    inputs = [available_dbm(tone_amplitude(time, source, f)) for f in (TONE_LOW, TONE_HIGH)]
    if abs(inputs[0] - inputs[1]) > SOURCE_BALANCE_DB:
        raise MeasureError(f"the source tones differ by {abs(inputs[0] - inputs[1]):.2f} dB")
    outputs = [power_dbm(tone_amplitude(time, output, f), LOAD_OHMS) for f in (TONE_LOW, TONE_HIGH)]
    low, high = (power_dbm(tone_amplitude(time, output, f), LOAD_OHMS) for f in (TONE_LOW - spacing, TONE_HIGH + spacing))

    # refer the worse side to the input
    pin = sum(inputs) / 2
    pout = sum(outputs) / 2
    iip3 = min(pin + (pout - product) / 2 for product in (low, high))
    return {"iip3_dbm": iip3, "gain_db": pout - pin, "pin_tone_dbm": pin, "pout_tone_dbm": pout,
            "im3_low_dbm": low, "im3_high_dbm": high}


def main():
    return post.report("two_tone_iip3", WAVEFORM_FILE, measure)


if __name__ == "__main__":
    sys.exit(main())
