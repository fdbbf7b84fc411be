#!/usr/bin/env python3
"""Noise figure and its contributors"""

import fnmatch
import math
import pathlib
import re
import sys

import numpy as np

import netlist
import post
import spice_raw

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0
SPECTRA_FILE = "noise_spectra.raw"
CURVE_FILE = "noise_curve.dat"
REPORTED = ((3.1e9, "3g1"), (10.6e9, "10g6"))
BALANCE = 1e-3

CELLS_FILE = "cells.spice"
CORE_CELL = "lna_core"
CORE_PATH = "xdut.xcore"

# contributors outside the core, by instance path
# These blocks are simulated from their schematics, so their instance names hold.
# The output stage's gate bypass and its SETTLE_N inverter go under bias, as the core's do.
GROUPS = (
    ("dac", ("xdut.xdac.*",)),
    ("output", ("xdut.xoutput.xm4_*", "xdut.xoutput.xmc_*", "xdut.xoutput.xrs.*", "xdut.xoutput.xrd.*")),
    ("coils", ("xdut.xinput.r1", "xdut.xinput.r2", "xdut.xoutput.rlg", "xdut.xoutput.rld", "xdut.xoutput.rlo")),
    ("gate_bias", ("xdut.xoutput.xrb.*",)),
    ("bias", ("xdut.xbias.*", "xdut.xoutput.xmst_*", "xdut.xoutput.xmbp_*", "xen.*")),
    ("capacitors", ("xdut.xinput.xc*.r1", "xdut.xoutput.xc*.r1")),
)

# contributors inside the core, by kind and nets
# The extraction renumbers the core's devices, so each is grouped by what it
# connects to in the netlist that was simulated. The first rule that fits wins.
# Mn1's bias leg (PB1, NB1) is a bias generator like the bias block's NBIAS
# diode, so it goes under bias with the header, the clamps and the switches.
CORE_RULES = (
    ("dummies", "mos", "shorted", ""),
    ("bias", "mos", "gate", "pwr_n settle settle_n nbias pb1 nb1"),
    ("cancelling", "mos", "gate", "gn2 gp2"),
    ("follower", "mos", "gate", "g3"),
    ("input_pair", "mos", "gate", "x gn1"),
    ("rf", "resistor", "between", "f y"),
    ("gate_bias", "resistor", "end", "gn1 gn2 gp2 g3"),
    ("floating", "resistor", "end", "0"),
    ("capacitors", "capacitor", "any", ""),
)
ORDER = ("input_pair", "rf", "cancelling", "follower", "dac", "output", "coils", "gate_bias", "bias", "capacitors",
         "dummies", "floating")
UNGROUPED_SHOWN = 5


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


def _matches(net, names):
    return any(fnmatch.fnmatchcase(net, pattern) for pattern in names.split())


def core_group(device, rules=CORE_RULES):
    """Return the group of a core device from its kind and nets, or None."""
    for group, kind, test, names in rules:
        if device.kind != kind:
            continue
        if kind == "mos":
            drain, gate, source, _ = device.nets
            if test == "shorted" and drain == source or test == "gate" and _matches(gate, names):
                return group
            continue
        first, second = device.nets[:2]
        if test == "between":
            one, other = names.split()
            if _matches(first, one) and _matches(second, other) or _matches(first, other) and _matches(second, one):
                return group
        elif test == "any" or test == "end" and (_matches(first, names) or _matches(second, names)):
            return group
    return None


def core_device(path, core):
    """Return (name, Device) of the core device that an instance path in the spectra belongs to."""
    if core is None:
        raise MeasureError(f"the spectra hold the core device {path}, but {CELLS_FILE} has no {CORE_CELL} to classify it by")
    parts = path[len(CORE_PATH) + 1:].split(".")
    for count in range(len(parts), 0, -1):
        name = ".".join(parts[:count])
        if name in core:
            return name, core[name]
    raise MeasureError(f"the core device {path} is not in {CELLS_FILE}, so that netlist is not the one simulated")


def group_of(path, groups=GROUPS, core=None, rules=CORE_RULES):
    """Return the group of a device in the spectra, by its nets inside the core and by its path elsewhere, or None."""
    if path.startswith(CORE_PATH + "."):
        return core_group(core_device(path, core)[1], rules)
    for group, patterns in groups:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return group
    return None


def group_names(groups, rules):
    names = [group for group, _ in groups] + [rule[0] for rule in rules]
    ordered = [group for group in ORDER if group in names]
    ordered += [group for group in dict.fromkeys(names) if group not in ordered]
    return ordered


def describe(path, core):
    """Return a device's path, with its model and nets when it is in the core."""
    if not path.startswith(CORE_PATH + "."):
        return path
    name, device = core_device(path, core)
    return f"{CORE_PATH}.{name} ({device.describe()})"


def measure(plot, groups=GROUPS, core=None, rules=CORE_RULES):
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

    # group every device
    found = {path: group_of(path, groups, core, rules) for path in devices}
    ungrouped = sorted((path for path, group in found.items() if group is None),
                       key=lambda path: np.max(devices[path]), reverse=True)
    if ungrouped:
        named = ", ".join(f"{describe(path, core)} {np.max(devices[path]):.4f}" for path in ungrouped[:UNGROUPED_SHOWN])
        more = f" and {len(ungrouped) - UNGROUPED_SHOWN} more" if len(ungrouped) > UNGROUPED_SHOWN else ""
        raise MeasureError(f"noise sources in no group ({len(ungrouped)} of {len(devices)}, with the greatest excess "
                           f"in band): {named}{more}. Give each a group in GROUPS or CORE_RULES.")

    # add up the groups
    shares = {group: np.zeros_like(frequency) for group in group_names(groups, rules)}
    for path, excess in devices.items():
        shares[found[path]] += excess
    return frequency, factor, shares, devices


def index_of(frequency, wanted):
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"the sweep has no point at {wanted / 1e9:g} GHz")
    return index


def report(plot, groups=GROUPS, core=None, rules=CORE_RULES):
    """Return the printed lines, each a figure as 'name = value'."""
    frequency, factor, shares, _ = measure(plot, groups, core, rules)
    nf = 10.0 * np.log10(factor)
    lines = [f"nf_max_db = {np.max(nf):.4f}"]
    for wanted, label in REPORTED:
        index = index_of(frequency, wanted)
        lines.append(f"nf_{label}_db = {nf[index]:.4f}")
        lines.append(f"excess_total_{label} = {factor[index] - 1.0:.4f}")
        for group in shares:
            lines.append(f"excess_{group}_{label} = {shares[group][index]:.4f}")
    return lines, frequency, nf


def read_core(path):
    """Return the core's devices from the netlist that was simulated, or None when it holds no core."""
    try:
        if CORE_CELL not in netlist.subcircuits(path):
            return None
        return netlist.read_devices(path, CORE_CELL)
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from None


def write_curve(path, frequency, nf):
    rows = [" frequency nf"] + [f" {f:.10e} {value:.10e}" for f, value in zip(frequency, nf)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def main():
    folder = post.run_folder("noise_shares")
    path = pathlib.Path(folder) / SPECTRA_FILE
    cells = pathlib.Path(folder) / CELLS_FILE
    print(f"noise_shares: reading {path} and {cells}", file=sys.stderr)
    try:
        plot = spice_raw.find(spice_raw.read(path), "noise spectral density")
        core = read_core(cells)
        print(f"noise_shares: {CORE_CELL} holds {len(core) if core else 0} devices", file=sys.stderr)
        lines, frequency, nf = report(plot, core=core)
    except (spice_raw.RawError, MeasureError) as error:
        sys.exit(f"noise_shares: {error}")
    if not all(math.isfinite(value) for value in nf):
        sys.exit("noise_shares: the noise figure is not a number")
    write_curve(pathlib.Path(folder) / CURVE_FILE, frequency, nf)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
