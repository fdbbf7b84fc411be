#!/usr/bin/env python3
"""Bias settling after the enable edge"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import post  # noqa: E402
from post import MeasureError  # noqa: E402

WAVEFORM_FILE = "bias_wake.dat"
COLUMNS = ("time", "v(en)", "v(vdd)", "v(nbias)", "v(vb4)")
TOLERANCE = 0.01
FINAL_BEFORE_FALL_S = 5e-9
MIN_ROWS = 100


def read_waveform(path):
    """Return {column: array} from the bias bench's wrdata file."""
    return post.read_wrdata(path, COLUMNS, MIN_ROWS)


def edges(time, signal, threshold):
    """Return the first rising and the first falling crossing of the threshold."""
    above = signal >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("EN does not both rise and fall in the run")
    if time[falling[0]] < time[rising[0]]:
        raise MeasureError("EN falls before it rises")
    return time[rising[0] + 1], time[falling[0]]


def settle_time(time, values, start, stop, tolerance=TOLERANCE):
    """Return the time after start when values last leave a band around their value at stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("waveform is empty or ragged")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no samples between start and stop")
    final = values[inside][-1]
    if final == 0:
        raise MeasureError("final value is zero, so no relative band")
    outside = inside & (np.abs(values - final) > tolerance * abs(final))
    if not outside.any():
        raise MeasureError("the trace never leaves its band after the edge, so it was settled before it")
    return float(time[outside][-1] - start)


def measure(path):
    """Return the settling times of NBIAS and VB4 in ns."""
    waveform = read_waveform(path)
    time = waveform["time"]
    vdd = float(np.median(waveform["v(vdd)"]))
    rise, fall = edges(time, waveform["v(en)"], vdd / 2)
    stop = fall - FINAL_BEFORE_FALL_S
    return {name: settle_time(time, waveform[column], rise, stop) * 1e9
            for name, column in (("t_nbias_ns", "v(nbias)"), ("t_vb4_ns", "v(vb4)"))}


def main():
    return post.report("bias_settle", WAVEFORM_FILE, measure)


if __name__ == "__main__":
    sys.exit(main())
