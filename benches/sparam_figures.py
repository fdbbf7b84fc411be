#!/usr/bin/env python3
"""S-parameter, stability and node figures"""

import math
import pathlib
import sys

import numpy as np

import post
import spice_raw

BAND_HZ = (3.1e9, 10.6e9)
WIDE_HZ = (0.1e9, 30e9)
NODE_HZ = 10e9
INPUT_HZ = 5.2e9
GAIN_POINTS = ((3.1e9, "3g1"), (10.6e9, "10g6"))
AVAILABLE_V = 0.5
INJECTED_A = 1.0
FILES = {"band": "sparam_band.raw", "wide": "sparam_wide.raw", "drive": "sparam_drive.raw", "inject": "sparam_inject.raw"}
CURVE_FILE = "sparam_curves.dat"


class MeasureError(Exception):
    """The sweeps can't give the figures."""


def rollett(s11, s12, s21, s22):
    """Return Rollett's K and the magnitude of the determinant of S."""
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero at a point, so K is unbounded there")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def decibels(value):
    magnitude = np.abs(value)
    if np.any(magnitude == 0):
        raise MeasureError("a transfer is exactly zero, so it has no value in dB")
    return 20 * np.log10(magnitude)


def covers(plot, low, high, what):
    scale = plot.scale
    if scale[0] > low * (1 + 1e-6) or scale[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the {what} sweep runs from {scale[0]:g} to {scale[-1]:g} Hz, "
                           f"not over {low:g} to {high:g} Hz")
    # take the first point at or past the top as well, so that no part of the range is left out
    last = int(np.flatnonzero(scale >= high * (1 - 1e-9))[0])
    inside = scale >= low * (1 - 1e-9)
    inside[last + 1:] = False
    return inside


def s_parameters(plot):
    return [plot[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]


def band_figures(plot):
    inside = covers(plot, *BAND_HZ, "band")
    s11, s12, s21, s22 = (decibels(values)[inside] for values in s_parameters(plot))
    figures = {"s21_min_db": float(np.min(s21)), "s21_max_db": float(np.max(s21)),
               "s11_max_db": float(np.max(s11)), "s22_max_db": float(np.max(s22)), "s12_max_db": float(np.max(s12))}

    # read each parameter at the datasheet frequency, which must be a swept point
    for name, vector in (("s21", "s_2_1"), ("s11", "s_1_1"), ("s22", "s_2_2"), ("s12", "s_1_2")):
        figures[f"{name}_5g2_db"] = float(decibels(spice_raw.at(plot, INPUT_HZ, vector)))
    return figures


def wide_figures(plot):
    inside = covers(plot, *WIDE_HZ, "wide")
    k, delta = rollett(*s_parameters(plot))
    return {"k_min": float(np.min(k[inside])), "delta_max": float(np.max(delta[inside]))}, k


def node_figures(drive, inject):
    """Stage gains from the port-1 drive, and the admittance at X (drive) and at Z (a current injected at Z)."""
    figures = {}
    for frequency, label in GAIN_POINTS:
        x, z, out = (spice_raw.at(drive, frequency, name) for name in ("x_voltage", "z_voltage", "out_voltage"))
        figures[f"gain_input_db_{label}"] = float(decibels(x / AVAILABLE_V))
        figures[f"gain_xz_db_{label}"] = float(decibels(z / x))
        figures[f"gain_out_db_{label}"] = float(decibels(out / z))

    # admittance at X, seen from the input coil
    omega = 2 * math.pi * NODE_HZ
    admittance_x = spice_raw.at(drive, NODE_HZ, "x_current") / spice_raw.at(drive, NODE_HZ, "x_voltage")
    figures["cx_10g_ff"] = float(admittance_x.imag / omega * 1e15)
    figures["gx_10g_ms"] = float(admittance_x.real * 1e3)
    input_conductance = (spice_raw.at(drive, INPUT_HZ, "x_current") / spice_raw.at(drive, INPUT_HZ, "x_voltage")).real
    if input_conductance <= 0:
        raise MeasureError(f"the conductance at X at {INPUT_HZ / 1e9:g} GHz is {input_conductance:g} S, not positive")
    figures["rin_x_5g2_ohm"] = float(1 / input_conductance)

    # admittance at Z, from its own injection run
    voltage_z = spice_raw.at(inject, NODE_HZ, "z_voltage")
    if voltage_z == 0:
        raise MeasureError("the injected current gives no voltage at Z")
    admittance_z = INJECTED_A / voltage_z
    figures["cz_10g_ff"] = float(admittance_z.imag / omega * 1e15)
    figures["gz_10g_ms"] = float(admittance_z.real * 1e3)
    return figures


def measure(folder):
    folder = pathlib.Path(folder)
    plots = {}
    for key, name in FILES.items():
        found = spice_raw.read(folder / name)
        if len(found) != 1:
            raise MeasureError(f"{name} holds {len(found)} plots, not one")
        plots[key] = found[0]
    figures = band_figures(plots["band"])
    wide, k = wide_figures(plots["wide"])
    figures |= wide
    figures |= node_figures(plots["drive"], plots["inject"])
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError("a figure is not a number")
    return figures, plots["wide"], k


def write_curves(path, plot, k):
    s11, s12, s21, s22 = s_parameters(plot)
    columns = [plot.scale, decibels(s21), decibels(s11), decibels(s22), decibels(s12), k]
    rows = [" frequency s21db s11db s22db s12db rollett"]
    rows += [" " + " ".join(f"{value:.10e}" for value in point) for point in zip(*columns)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def main():
    folder = post.run_folder("sparam_figures")
    print(f"sparam_figures: reading the sweeps in {folder}", file=sys.stderr)
    try:
        figures, wide, k = measure(folder)
    except (spice_raw.RawError, MeasureError) as error:
        sys.exit(f"sparam_figures: {error}")
    write_curves(pathlib.Path(folder) / CURVE_FILE, wide, k)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
