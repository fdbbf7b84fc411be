#!/usr/bin/env python3
"""Wake-up envelope measurement"""

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
from post import MeasureError  # noqa: E402

CARRIER_HZ = 5.2e9
SOURCE_DBM = -40.0
LOAD_OHM = 50.0
FINAL_WINDOW_S = 10e-9
TOLERANCE_DB = 1.0
FINAL_SPREAD_DB = 0.2
SAMPLES_PER_PERIOD = 64
CASES = ("settled", "discharged")
COLUMNS = ("time", "v(rfout)", "v(en)", "v(vdd)")
MIN_ROWS = 100
TONE_LEAD_S = 1.5e-9
ENVELOPE_LEAD_S = 3e-9
MIN_REST_S = 20e-9
DRIFT_LIMIT_V = 1e-3
DRIFT_SHARE = 0.1


def reference_amplitude(dbm=SOURCE_DBM, load=LOAD_OHM):
    """Peak voltage of the available source power across a matched load."""
    return math.sqrt(2.0 * load * 1e-3 * 10.0 ** (dbm / 10.0))


def read_waveform(path, required=COLUMNS):
    """Return {column: array} of every column of a wrdata file with vector names and one time column."""
    waveform = post.read_wrdata(path, required, MIN_ROWS, every=True)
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


def resample(time, signal, step, start=None):
    """Return the signal on a uniform grid from start (default: the first sample), by cubic Hermite interpolation.

    Linear interpolation would lose 0.08 dB of a 5.2 GHz tone sampled every
    10 ps, so the slopes are taken from both neighbours of each point.
    """
    time, signal = _distinct(time, signal)
    start = time[0] if start is None else max(start, time[0])
    count = int(math.floor((time[-1] - start) / step)) + 1
    grid = start + step * np.arange(count)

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


def final_spread(time, amplitude, window):
    """Return the spread in dB of the amplitude over the last window of the run."""
    inside = amplitude[time >= time[-1] - window]
    if not np.min(inside) > 0:
        raise MeasureError("the output amplitude is zero in the final window")
    return 20.0 * math.log10(np.max(inside) / np.min(inside))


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


def output_envelope(waveform, edge):
    """Return the centred times and the carrier amplitude at the output, from shortly before the EN edge."""
    step = 1.0 / (CARRIER_HZ * SAMPLES_PER_PERIOD)
    grid, output = resample(waveform["time"], waveform["v(rfout)"], step, start=edge - ENVELOPE_LEAD_S)
    return envelope(grid, output, CARRIER_HZ, SAMPLES_PER_PERIOD)


def measure(path):
    """Return (t_wake in ns, gain in dB, EN edge in s, waveform) from one case's waveform file."""
    waveform = read_waveform(path)
    time = waveform["time"]
    vdd = float(np.median(waveform["v(vdd)"]))
    if not vdd > 0:
        raise MeasureError(f"the supply in {path} is {vdd:g} V")
    edge = rising_edge(time, waveform["v(en)"], vdd / 2.0)
    if time[-1] - FINAL_WINDOW_S <= edge:
        raise MeasureError(f"the run ends {(time[-1] - edge) * 1e9:.2f} ns after the EN edge, "
                           f"within the final window of {FINAL_WINDOW_S * 1e9:g} ns")

    # find the settling time and gain
    centres, amplitude = output_envelope(waveform, edge)
    final = final_value(centres, amplitude, FINAL_WINDOW_S)
    wake = settle_time(centres, amplitude, final, TOLERANCE_DB, edge, FINAL_WINDOW_S)
    spread = final_spread(centres, amplitude, FINAL_WINDOW_S)
    if spread > FINAL_SPREAD_DB:
        raise MeasureError(f"the envelope still moves {spread:.2f} dB over the final {FINAL_WINDOW_S * 1e9:g} ns, "
                           f"more than {FINAL_SPREAD_DB:g} dB, so the run ends before its final value")
    gain = 20.0 * math.log10(final / reference_amplitude())
    if not (math.isfinite(wake) and math.isfinite(gain)):
        raise MeasureError("the wake-up time or the gain is not a number")
    return wake * 1e9, gain, edge, waveform


def label(column):
    """Return a figure name for a node vector: v(xdut.xcore.gn2) becomes core_gn2, v(xdut.x) becomes x."""
    match = re.fullmatch(r"v\((.+)\)", column)
    if not match:
        raise MeasureError(f"column {column} is not a node voltage")
    parts = match.group(1).split(".")
    if parts[0] == "xdut":
        parts = parts[1:]
    parts = [part[1:] if part.startswith("x") else part for part in parts[:-1]] + parts[-1:]
    return "_".join(parts)


def node_columns(waveform):
    """Return the node voltage columns of a waveform, other than the fixed ones."""
    return [name for name in waveform if name not in COLUMNS]


def rest_levels(waveform, edge):
    """Return {column: (power-down level, drift over the last tenth of the power-down stretch)}."""
    time = waveform["time"]
    end = edge - TONE_LEAD_S
    if end - time[0] < MIN_REST_S:
        raise MeasureError(f"the power-down stretch ends {(end - time[0]) * 1e9:.1f} ns after the start, "
                           f"shorter than {MIN_REST_S * 1e9:g} ns, so it can't show the nodes at rest")
    before = end - DRIFT_SHARE * (end - time[0])
    levels = {}
    for column in node_columns(waveform):
        level = float(np.interp(end, time, waveform[column]))
        levels[column] = (level, level - float(np.interp(before, time, waveform[column])))
    return levels


def running_levels(waveform):
    """Return {column: mean over the final window}."""
    time = waveform["time"]
    inside = time >= time[-1] - FINAL_WINDOW_S
    return {column: float(np.mean(waveform[column][inside])) for column in node_columns(waveform)}


def extremes(cases):
    """Return the highest and lowest node voltages from the EN edge on, each as (volts, column, case, s after the edge).

    cases maps a case name to (edge, waveforms), where every waveform shares one time column.
    """
    highest = lowest = None
    for case, (edge, waveforms) in cases.items():
        for waveform in waveforms:
            time = waveform["time"]
            after = time >= edge
            for column in [name for name in waveform if name not in ("time", "v(en)", "v(vdd)")]:
                values = waveform[column][after]
                top, bottom = int(np.argmax(values)), int(np.argmin(values))
                if highest is None or values[top] > highest[0]:
                    highest = (float(values[top]), column, case, float(time[after][top] - edge))
                if lowest is None or values[bottom] < lowest[0]:
                    lowest = (float(values[bottom]), column, case, float(time[after][bottom] - edge))
    if highest is None:
        raise MeasureError("no node voltage to search for extremes")
    return highest, lowest


def report(folder):
    """Return the printed lines for the two cases in a run folder."""
    folder = pathlib.Path(folder)
    results = {}
    for case in CASES:
        results[case] = measure(folder / f"wake_{case}.dat")
    nodes = {case: read_waveform(folder / f"wake_{case}_nodes.dat", required=("time",)) for case in CASES}
    for case in CASES:
        if not node_columns(results[case][3]):
            raise MeasureError(f"wake_{case}.dat holds no coupled node")
        if not node_columns(nodes[case]):
            raise MeasureError(f"wake_{case}_nodes.dat holds no node")

    # take the later wake-up and the lower gain
    wake = max(results[case][0] for case in CASES)
    gain = min(results[case][1] for case in CASES)
    lines = [f"t_wake_ns = {wake:.3f}", f"gain_db = {gain:.3f}"]
    lines += [f"t_wake_{case}_ns = {results[case][0]:.3f}" for case in CASES]
    lines += [f"gain_{case}_db = {results[case][1]:.3f}" for case in CASES]

    # compare power-down and running levels of the settled start
    _, _, edge, waveform = results["settled"]
    rest = rest_levels(waveform, edge)
    running = running_levels(waveform)
    worst = max(rest, key=lambda column: abs(rest[column][1]))
    drift = abs(rest[worst][1])
    if drift > DRIFT_LIMIT_V:
        raise MeasureError(f"the settled start is not at rest: {label(worst)} moves {rest[worst][1] * 1e3:.3f} mV "
                           f"over the last tenth of power-down, more than {DRIFT_LIMIT_V * 1e3:g} mV")
    lines.append(f"pd_drift_max_mv = {drift * 1e3:.4f}")
    for column, (level, _) in rest.items():
        lines.append(f"pd_{label(column)}_v = {level:.4f}")
        lines.append(f"run_{label(column)}_v = {running[column]:.4f}")

    # search every saved node for its extremes during wake-up
    highest, lowest = extremes({case: (results[case][2], (results[case][3], nodes[case])) for case in CASES})
    lines.append(f"node_max_v = {highest[0]:.4f}")
    lines.append(f"node_min_v = {lowest[0]:.4f}")

    # describe the levels and extremes in words
    lines.append("")
    lines.append("node          power-down  running  drift")
    for column, (level, change) in rest.items():
        lines.append(f"{label(column):12s}  {level:9.4f} V {running[column]:7.4f} V {change * 1e3:8.4f} mV")
    for word, (value, column, case, after) in (("highest", highest), ("lowest", lowest)):
        lines.append(f"{word} node voltage: {label(column)} at {value:.4f} V, {after * 1e9:.2f} ns after the EN edge "
                     f"of the {case} start")
    return lines


def main():
    folder = post.run_folder("wake_envelope")
    print(f"wake_envelope: reading the {' and '.join(CASES)} starts in {folder}", file=sys.stderr)
    try:
        lines = report(folder)
    except MeasureError as error:
        sys.exit(f"wake_envelope: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
