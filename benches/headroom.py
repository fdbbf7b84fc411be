#!/usr/bin/env python3
"""Least current-source headroom"""

import math
import os
import pathlib
import re
import sys

LOG_FILE = "run.log"
LINE = re.compile(r"^current source (\S+) vds (\S+) vdsat (\S+)\s*$")


class MeasureError(Exception):
    """The log can't give a headroom."""


def read_devices(text):
    """Return {device: (vds, vdsat)} from the bench's 'current source' lines."""
    devices = {}
    for line in text.splitlines():
        if not line.startswith("current source"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"the line '{line.strip()[:80]}' is not 'current source NAME vds V vdsat V'")
        name = match[1]
        try:
            vds, vdsat = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"the line '{line.strip()[:80]}' holds a value that is not a number") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{name} has no finite operating point")
        if name in devices:
            raise MeasureError(f"{name} is listed twice")
        devices[name] = (vds, vdsat)
    if not devices:
        raise MeasureError("the log holds no current-source lines, so the operating point was not read")
    return devices


def short_name(device):
    return re.sub(r"\.n?sg13_lv_[np]mos$", "", device)


def report(devices):
    """Return the printed lines: the least margin as a figure, then one text line per device, worst first."""
    margins = sorted(((vds - vdsat, name) for name, (vds, vdsat) in devices.items()))
    least, worst = margins[0]
    vds, vdsat = devices[worst]
    lines = [f"headroom_min_v = {least:.4f}",
             f"least headroom in {short_name(worst)}: VDS {vds:.4f} V, Vdsat {vdsat:.4f} V"]
    lines += [f"headroom of {short_name(name)}: {margin:.4f} V" for margin, name in margins]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("headroom: SIGNOFF_DIR is not set, so there is no run folder to read")
    path = pathlib.Path(folder) / LOG_FILE
    print(f"headroom: reading {path}", file=sys.stderr)
    if not path.is_file():
        sys.exit(f"headroom: no log {path}")
    try:
        lines = report(read_devices(path.read_text(errors="replace")))
    except MeasureError as error:
        sys.exit(f"headroom: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
