#!/usr/bin/env python3
"""Loop gain margins by Tian's method"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
from post import MeasureError  # noqa: E402

LOOP_FILE = "loop.dat"
COLUMNS = ("frequency", "vu_re", "vu_im", "vd_re", "vd_im", "ip_re", "ip_im")
MIN_ROWS = 20
BAND_HZ = (3.1e9, 10.6e9)


def read_loop(path):
    """Return {column: array} from the wrdata file that the loop deck writes."""
    data = post.read_wrdata(path, COLUMNS, MIN_ROWS)
    if not np.all(np.diff(data["frequency"]) > 0) or data["frequency"][0] <= 0:
        raise MeasureError(f"{path} has frequencies that do not rise from above 0 Hz")
    return data

def return_ratio(data):
    """Return the loop's return ratio from the voltage and the current injection.

    The probe is a series source from the upstream to the downstream side and a
    shunt current into the downstream side, each injected alone with 1 V or 1 A.
    """
    upstream = data["vu_re"] + 1j * data["vu_im"]
    downstream = data["vd_re"] + 1j * data["vd_im"]
    probe = data["ip_re"] + 1j * data["ip_im"]
    if np.any(downstream == 0) or np.any(probe == -1):
        raise MeasureError("a probe reading is zero, so the loop is open or the probe is not in it")
    voltage_ratio = -upstream / downstream
    current_ratio = -probe / (probe + 1)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections give no return ratio")
    return (voltage_ratio * current_ratio - 1) / denominator


def wrapped(degrees):
    """Return an angle in degrees wrapped into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def unity_crossings(frequency, ratio):
    """Return [(frequency, phase in degrees, phase margin in degrees)] at every 0 dB crossing."""
    gain_db = 20 * np.log10(np.abs(ratio))
    crossings = []
    for index in np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:])):
        if gain_db[index] == 0 and index > 0:
            continue
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at = math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
        start = math.degrees(np.angle(ratio[index]))
        step = wrapped(math.degrees(np.angle(ratio[index + 1])) - start)
        phase = wrapped(start + fraction * step)
        crossings.append((at, phase, 180.0 - abs(phase)))
    return crossings


def phase_crossings(frequency, ratio):
    """Return [(frequency, gain in dB, gain margin in dB)] wherever the return ratio crosses the negative real axis."""
    real, imaginary = ratio.real, ratio.imag
    gain_db = 20 * np.log10(np.abs(ratio))
    crossings = []
    for index in np.flatnonzero(np.sign(imaginary[:-1]) != np.sign(imaginary[1:])):
        if imaginary[index] == 0 and index > 0:
            continue
        fraction = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        if real[index] + fraction * (real[index + 1] - real[index]) >= 0:
            continue
        at = math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
        gain = gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index])
        crossings.append((at, gain, -gain))
    return crossings


def report(data):
    """Return the printed lines: the least margins, each crossing, and the greatest loop gain in band."""
    frequency = data["frequency"]
    ratio = return_ratio(data)
    gain_db = 20 * np.log10(np.abs(ratio))
    if gain_db[-1] >= 0:
        raise MeasureError(f"the loop gain is {gain_db[-1]:.2f} dB at {frequency[-1] / 1e9:.3g} GHz, "
                           f"the top of the sweep, so a 0 dB crossing may lie beyond it")
    unity = unity_crossings(frequency, ratio)
    if not unity:
        raise MeasureError(f"the loop gain never reaches 0 dB (greatest {gain_db.max():.2f} dB), "
                           f"so the probe may be outside the loop")
    inverted = phase_crossings(frequency, ratio)

    # take the least margins
    lines = [f"pm_deg = {min(margin for _, _, margin in unity):.3f}"]
    if inverted:
        lines.append(f"gm_db = {min(margin for _, _, margin in inverted):.3f}")
    band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if np.any(band):
        lines.append(f"loop_band_max_db = {gain_db[band].max():.3f}")
    lines.append(f"unity_crossings = {len(unity)}")
    lines.append(f"phase_crossings = {len(inverted)}")

    # list every crossing
    for number, (at, phase, margin) in enumerate(unity, start=1):
        lines.append(f"pm_{number}_deg = {margin:.3f}")
        lines.append(f"f_unity_{number}_ghz = {at / 1e9:.4f}")
    for number, (at, gain, margin) in enumerate(inverted, start=1):
        lines.append(f"gm_{number}_db = {margin:.3f}")
        lines.append(f"f_180_{number}_ghz = {at / 1e9:.4f}")
    if not inverted:
        lines.append("the return ratio never crosses the negative real axis in the sweep, so no gain margin is printed")
    return lines


def main():
    folder = post.run_folder("loop_margins")
    path = pathlib.Path(folder) / LOOP_FILE
    print(f"loop_margins: reading {path}", file=sys.stderr)
    try:
        lines = report(read_loop(path))
    except MeasureError as error:
        sys.exit(f"loop_margins: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
