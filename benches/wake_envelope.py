#!/usr/bin/env python3
"""Wake-up envelope measurement"""

import math
import os
import pathlib
import sys

import numpy as np

CARRIER_HZ = 5.2e9
SOURCE_DBM = -40.0
LOAD_OHM = 50.0
FINAL_WINDOW_S = 10e-9
TOLERANCE_DB = 1.0
SAMPLES_PER_PERIOD = 64
WAVEFORM_FILE = "wake.dat"
COLUMNS = ("time", "v(rfout)", "v(en)", "v(vdd)")
MIN_ROWS = 100


class MeasureError(Exception):
    """The waveform can't give a wake-up time or a gain."""


def reference_amplitude(dbm=SOURCE_DBM, load=LOAD_OHM):
    """Peak voltage of the available source power across a matched load."""
    return math.sqrt(2.0 * load * 1e-3 * 10.0 ** (dbm / 10.0))


def read_waveform(path):
    """Return {column: array} from a wrdata file with vector names and one time column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # map the header
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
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
            raise MeasureError(f"{path} line {number} is not numeric: {' '.join(words)[:80]}") from None
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(rows)} rows, too short for a wake-up run")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    waveform = {name: table[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(waveform["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return waveform


def rising_edge(time, signal, threshold):
    """Return the single instant at which the signal crosses the threshold upward."""
    above = signal >= threshold
    starts = np.flatnonzero(~above[:-1] & above[1:])
    if len(starts) == 0:
        raise MeasureError(f"EN never rises through {threshold:.3f} V in the {time[-1] * 1e9:.3g} ns of the run")
    if len(starts) > 1:
        raise MeasureError(f"EN rises through {threshold:.3f} V {len(starts)} times")
    index = starts[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, signal, step):
    """Return the signal on a uniform grid from the first sample, by cubic Hermite interpolation.

    Linear interpolation would lose 0.08 dB of a 5.2 GHz tone sampled every
    10 ps, so the slopes are taken from both neighbours of each point.
    """
    time, signal = _distinct(time, signal)
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)

    # take slopes, second order on an uneven grid
    width = np.diff(time)
    secant = np.diff(signal) / width
    slope = np.empty_like(signal)
    slope[0], slope[-1] = secant[0], secant[-1]
    slope[1:-1] = (secant[1:] * width[:-1] + secant[:-1] * width[1:]) / (width[:-1] + width[1:])

    # evaluate each interval
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    span = width[index]
    s = (grid - time[index]) / span
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    values = (h00 * signal[index] + h10 * span * slope[index]
              + h01 * signal[index + 1] + h11 * span * slope[index + 1])
    return grid, values


def _distinct(time, signal):
    """Drop repeated time points, which the simulator can write at a breakpoint."""
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], signal[keep]


def envelope(grid, signal, frequency, samples_per_period):
    """Return the centred times and the carrier amplitude of a uniformly sampled signal.

    I and Q pass through two cascaded one-period moving averages. The second one
    also cancels a linear drift of the DC level, which the output coupling
    capacitor produces while it charges.
    """
    phase = 2.0 * math.pi * frequency * grid
    boxcar = np.full(samples_per_period, 1.0 / samples_per_period)
    kernel = np.convolve(boxcar, boxcar)
    if len(signal) < 2 * len(kernel):
        raise MeasureError("the waveform is shorter than two carrier periods")
    in_phase = np.convolve(signal * np.cos(phase), kernel, mode="valid")
    quadrature = np.convolve(signal * np.sin(phase), kernel, mode="valid")
    delay = (len(kernel) - 1) // 2
    return grid[delay:delay + len(in_phase)], 2.0 * np.hypot(in_phase, quadrature)


def final_value(time, amplitude, window):
    """Return the mean amplitude over the last window of the run."""
    inside = time >= time[-1] - window
    return float(np.mean(amplitude[inside]))


def settle_time(time, amplitude, final, tolerance_db, edge, window):
    """Return the last instant at which the amplitude lies outside the tolerance, less the edge."""
    if not final > 0:
        raise MeasureError("the final output amplitude is zero")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(amplitude / final))
    outside = np.flatnonzero(error_db > tolerance_db)
    if len(outside) == 0:
        raise MeasureError(f"the envelope never leaves {tolerance_db:g} dB of its final value, so it was on before EN")
    last = outside[-1]
    if last == len(time) - 1 or time[last] >= time[-1] - window:
        raise MeasureError(f"the envelope never settles: it is outside {tolerance_db:g} dB of its final value "
                           f"at {time[last] * 1e9:.2f} ns, within the final window")

    # interpolate the crossing of the tolerance
    before, after = error_db[last], error_db[last + 1]
    fraction = (before - tolerance_db) / (before - after) if np.isfinite(before) else 1.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if crossing <= edge:
        raise MeasureError(f"the envelope settles at {crossing * 1e9:.2f} ns, before the EN edge at {edge * 1e9:.2f} ns")
    return crossing - edge


def measure(path):
    """Return (t_wake in ns, gain in dB) from a wake waveform file."""
    waveform = read_waveform(path)
    time = waveform["time"]
    vdd = float(np.median(waveform["v(vdd)"]))
    if not vdd > 0:
        raise MeasureError(f"the supply in {path} is {vdd:g} V")
    edge = rising_edge(time, waveform["v(en)"], vdd / 2.0)
    if time[-1] - FINAL_WINDOW_S <= edge:
        raise MeasureError(f"the run ends {(time[-1] - edge) * 1e9:.2f} ns after the EN edge, "
                           f"within the final window of {FINAL_WINDOW_S * 1e9:g} ns")

    # demodulate the carrier
    step = 1.0 / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    grid, output = resample(time, waveform["v(rfout)"], step)
    centres, amplitude = envelope(grid, output, CARRIER_HZ, SAMPLES_PER_PERIOD)

    # find the settling time and gain
    final = final_value(centres, amplitude, FINAL_WINDOW_S)
    wake = settle_time(centres, amplitude, final, TOLERANCE_DB, edge, FINAL_WINDOW_S)
    gain = 20.0 * math.log10(final / reference_amplitude())
    if not (math.isfinite(wake) and math.isfinite(gain)):
        raise MeasureError("the wake-up time or the gain is not a number")
    return wake * 1e9, gain


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wake_envelope: SIGNOFF_DIR is not set, so there is no run folder to read")
    path = pathlib.Path(folder) / WAVEFORM_FILE
    print(f"wake_envelope: reading {path}", file=sys.stderr)
    try:
        wake, gain = measure(path)
    except MeasureError as error:
        sys.exit(f"wake_envelope: {error}")
    print(f"t_wake_ns = {wake:.3f}")
    print(f"gain_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
