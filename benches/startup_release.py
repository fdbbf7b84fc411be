#!/usr/bin/env python3
"""Reference start-up from its stuck state"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402
from post import MeasureError  # noqa: E402

WAVEFORM_FILE = "startup.dat"
COLUMNS = ("time", "i_ref", "v(force)", "v(design_ua)")
SETTLED_WINDOW_S = 200e-9
TARGET = 0.9
STARTED = 0.5
STEADY = 0.02
HELD = 0.1
MIN_ROWS = 20


def read_waveform(path):
    """Return {column: array} from the start-up deck's wrdata file."""
    waveform = post.read_wrdata(path, COLUMNS, MIN_ROWS)
    if np.any(np.diff(waveform["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return waveform

def release_time(time, force):
    """Return the instant at which the forcing control last falls through half of its level."""
    high = force >= 0.5
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) != 1:
        raise MeasureError(f"the forcing control falls {len(falls)} times, not once")
    index = falls[0]
    fraction = (force[index] - 0.5) / (force[index] - force[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(waveform):
    """Return (current_ratio, t_start in s, window in s, settled current in A, design current in A)."""
    time, current = waveform["time"], waveform["i_ref"]
    design = float(np.median(waveform["v(design_ua)"])) * 1e-6
    if not design > 0:
        raise MeasureError("the deck gives no design current for this corner")
    release = release_time(time, waveform["v(force)"])
    window = time[-1] - release
    if window <= 2 * SETTLED_WINDOW_S:
        raise MeasureError(f"the run ends {window * 1e9:.1f} ns after the release, too soon to settle")

    # settled current over the end of the run
    tail = current[time >= time[-1] - SETTLED_WINDOW_S]
    settled = float(np.mean(tail))
    at_release = float(np.interp(release, time, current))
    if at_release > HELD * max(settled, design):
        raise MeasureError(f"the reference carries {at_release * 1e6:.2f} uA at the release, so it was not held stuck")

    # a reference that never starts, or still moves at the end, keeps the whole window as its time
    if settled < STARTED * design or np.ptp(tail) > STEADY * abs(settled):
        return settled / design, window, window, settled, design
    after = time > release
    target = TARGET * settled
    reached = np.flatnonzero(after & (current >= target))
    first = reached[0]
    start_time, start_current = (time[first - 1], current[first - 1]) if time[first - 1] >= release else (release, at_release)
    fraction = (target - start_current) / (current[first] - start_current)
    crossing = start_time + fraction * (time[first] - start_time)
    return settled / design, crossing - release, window, settled, design


def main():
    folder = post.run_folder("startup_release")
    path = pathlib.Path(folder) / WAVEFORM_FILE
    print(f"startup_release: reading {path}", file=sys.stderr)
    try:
        ratio, start, window, settled, design = measure(read_waveform(path))
    except MeasureError as error:
        sys.exit(f"startup_release: {error}")
    print(f"i_ref_settled_ua = {settled * 1e6:.4f}")
    print(f"i_ref_design_ua = {design * 1e6:.4f}")
    print(f"current_ratio = {ratio:.4f}")
    print(f"t_start_ns = {start * 1e9:.3f}")
    if start >= window:
        print(f"the reference did not start and settle within the {window * 1e9:.0f} ns after its release, so the window is printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
