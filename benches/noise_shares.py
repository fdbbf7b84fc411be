#!/usr/bin/env python3
"""Noise figure and its contributors"""

import fnmatch
import math
import os
import pathlib
import re
import sys

import numpy as np

import spice_raw

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0
SPECTRA_FILE = "noise_spectra.raw"
CURVE_FILE = "noise_curve.dat"
REPORTED = ((3.1e9, "3g1"), (10.6e9, "10g6"))
BALANCE = 1e-3

# contributor groups
# Each pattern is matched against the instance path (xdut.xcore.xmn1.nsg13_lv_nmos),
# first group first. A device that matches none is counted under "other", which
# is printed too, so the shares always add up to F - 1. Edit this list when the
# circuit gains or renames devices.
GROUPS = (
    ("input_pair", ("xdut.xcore.xmn1*", "xdut.xcore.xmp1*")),
    ("rf", ("xdut.xcore.xrf*",)),
    ("cancelling", ("xdut.xcore.xmn2*", "xdut.xcore.xmp2*")),
    ("follower", ("xdut.xcore.xmn3*",)),
    ("dac", ("xdut.xdac.*",)),
    ("output", ("xdut.xoutput.xm*", "xdut.xoutput.xrs*", "xdut.xoutput.xrd*")),
    ("coils", ("xdut.xinput.r1", "xdut.xinput.r2", "xdut.xoutput.rlg", "xdut.xoutput.rld")),
    ("gate_bias", ("xdut.xcore.xrgn*", "xdut.xcore.xrgp*", "xdut.xcore.xrb3*", "xdut.xoutput.xrb*")),
    ("bias", ("xdut.xbias.*", "xdut.xcore.xmsw*", "xdut.xcore.xmft*", "xen.*")),
    ("capacitors", ("xdut.*.xc*.r1",)),
)
OTHER = "other"


class MeasureError(Exception):
    """The spectra can't give a noise figure."""


def device_spectra(plot):
    """Return {instance path: output noise density in V/rtHz} of every noisy device.

    ngspice writes each device's total and then its parts (onoise_NAME_idid,
    onoise_NAME_body thermal noise, ...) under the same stem, so a vector whose
    name extends another vector's name by an underscore is a part, not a device.
    """
    names = [name for name in plot.names if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    stems = {name.lower() for name in names}
    devices = {}
    for name in names:
        lower = name.lower()
        cuts = [match.start() for match in re.finditer("_", lower)]
        if " " in lower or any(lower[:cut] in stems for cut in cuts):
            continue
        path = re.sub(r"^[a-z]\.", "", lower[len("onoise_"):])
        if path in devices:
            raise MeasureError(f"the device {path} appears twice in the spectra")
        devices[path] = plot[name].real
    if not devices:
        raise MeasureError("the spectra hold no device contributions; the noise command needs its points-per-summary argument")
    return devices


def group_of(path, groups):
    for group, patterns in groups:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return group
    return OTHER


def measure(plot, groups=GROUPS):
    """Return (frequency, F, {group: excess noise factor per point}, {device: excess per point})."""
    frequency = plot.scale
    input_density = plot["inoise_spectrum"].real
    output_density = plot["onoise_spectrum"].real
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasureError("the noise spectra hold a zero or negative density")
    source = 4.0 * BOLTZMANN * REFERENCE_K * SOURCE_OHM
    factor = 1.0 + input_density ** 2 / source

    # refer each device to the input against the 290 K source
    gain = (output_density / input_density) ** 2
    devices = {path: density ** 2 / gain / source for path, density in device_spectra(plot).items()}
    total = sum(devices.values())
    mismatch = np.max(np.abs(total / (factor - 1.0) - 1.0))
    if mismatch > BALANCE:
        raise MeasureError(f"the device spectra add up to {1 + mismatch:.4f} times the output noise, "
                           "so a device is missing or counted twice")

    # add up the groups
    shares = {group: np.zeros_like(frequency) for group, _ in groups}
    shares[OTHER] = np.zeros_like(frequency)
    for path, excess in devices.items():
        shares[group_of(path, groups)] += excess
    return frequency, factor, shares, devices


def index_of(frequency, wanted):
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"the sweep has no point at {wanted / 1e9:g} GHz")
    return index


def report(plot, groups=GROUPS):
    """Return the printed lines: figures as 'name = value', and one text line per reported frequency."""
    frequency, factor, shares, devices = measure(plot, groups)
    nf = 10.0 * np.log10(factor)
    lines = [f"nf_max_db = {np.max(nf):.4f}"]
    for wanted, label in REPORTED:
        index = index_of(frequency, wanted)
        lines.append(f"nf_{label}_db = {nf[index]:.4f}")
        lines.append(f"excess_total_{label} = {factor[index] - 1.0:.4f}")
        for group in shares:
            lines.append(f"excess_{group}_{label} = {shares[group][index]:.4f}")
        unassigned = sorted(((excess[index], path) for path, excess in devices.items() if group_of(path, groups) == OTHER), reverse=True)
        named = ", ".join(f"{path} {excess:.4f}" for excess, path in unassigned[:3]) or "none"
        lines.append(f"largest unassigned contributors at {wanted / 1e9:g} GHz: {named}")
    return lines, frequency, nf


def write_curve(path, frequency, nf):
    rows = [" frequency nf"] + [f" {f:.10e} {value:.10e}" for f, value in zip(frequency, nf)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("noise_shares: SIGNOFF_DIR is not set, so there is no run folder to read")
    path = pathlib.Path(folder) / SPECTRA_FILE
    print(f"noise_shares: reading {path}", file=sys.stderr)
    try:
        plot = spice_raw.find(spice_raw.read(path), "noise spectral density")
        lines, frequency, nf = report(plot)
    except (spice_raw.RawError, MeasureError) as error:
        sys.exit(f"noise_shares: {error}")
    if not all(math.isfinite(value) for value in nf):
        sys.exit("noise_shares: the noise figure is not a number")
    write_curve(pathlib.Path(folder) / CURVE_FILE, frequency, nf)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
