#!/usr/bin/env python3
"""Model parameters from the block benches"""
import math
import pathlib

import numpy as np

REFERENCE_HZ = 5.2e9
TONE_LOW = 5.2e9
TONE_HIGH = 5.4e9
LOWER_PRODUCT = 2 * TONE_LOW - TONE_HIGH
UPPER_PRODUCT = 2 * TONE_HIGH - TONE_LOW
# peak EMF of each tone in benches/model/front_end.sp
FRONT_END_TONE_VOLTS = 17.8e-3
WINDOW = (2e-9, 7e-9)
PAD_FARADS = 100e-15
LOAD_OHMS = 50.0


class FitError(Exception):
    """A bench's output can't give a model parameter."""


def read_columns(path, count, min_rows=2):
    """Return the rows of a wrdata file with a header line as an array of count columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"no bench output {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < min_rows + 1:
        raise FitError(f"{path} has {max(len(lines) - 1, 0)} rows, fewer than {min_rows}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path} holds a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != count:
        raise FitError(f"{path} does not have {count} columns on every row")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds NaN or infinite values")
    return table


def read_ac(path, signals):
    """Return the frequencies and one complex array a signal of an AC wrdata file."""
    table = read_columns(path, 1 + 2 * signals, min_rows=1)
    frequency = table[:, 0]
    return frequency, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(signals)]


def at(frequency, values, target):
    """Return the value at a frequency that the sweep holds, or stop."""
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FitError(f"the sweep has no point at {target / 1e9:g} GHz")
    return values[index]


def read_tran(path, signals):
    """Return time and one array a signal of a transient wrdata file."""
    table = read_columns(path, 1 + signals, min_rows=100)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path} has time points out of order")
    return time, [table[:, 1 + k] for k in range(signals)]


def phasor(time, values, frequency, window=WINDOW):
    """Return the complex amplitude X of Re(X exp(j w t)) over a window of whole cycles."""
    start, stop = window
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise FitError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:g} to {stop:g} s")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise FitError(f"{frequency / 1e9:g} GHz has {cycles:.4f} cycles in the window, not a whole number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.interp(grid, time, values)
    return 2 * np.trapezoid(trace * np.exp(-2j * math.pi * frequency * grid), grid) / (stop - start)


def pole_transconductance(transconductance, frequency=REFERENCE_HZ):
    """Return (g, tau) of g / (1 + j w tau) that gives this complex value at the frequency.

    The sign of g takes the phase nearest to a lag of 0 to 90 degrees. A phase
    lead can't come from one pole, so tau is then 0 and only the magnitude is kept.
    """
    magnitude = abs(transconductance)
    if not magnitude > 0:
        raise FitError("a stage has no transconductance at the reference frequency")
    omega = 2 * math.pi * frequency
    best = None
    for sign in (1.0, -1.0):
        lag = -np.angle(transconductance * sign)
        if 0 <= lag < math.pi / 2:
            return sign * magnitude / math.cos(lag), math.tan(lag) / omega
        distance = min(abs(lag), abs(lag - math.pi / 2))
        if best is None or distance < best[0]:
            best = (distance, sign)
    return best[1] * magnitude, 0.0


def susceptance_split(admittance):
    """Return (g, b) of an admittance, refusing a negative conductance."""
    if admittance.real <= 0:
        raise FitError(f"a port's conductance is {admittance.real:.4g} S, not positive")
    return admittance.real, admittance.imag


def third_order(product, low, high):
    """Return the third-order coefficient from the lower product 2 f1 - f2 and the drives of both tones."""
    return product / (0.75 * low * low * np.conj(high))


def all_pass_coefficient(value, frequency=REFERENCE_HZ):
    """Return (g, tau) of a real cubic g behind the all-pass (1 - s tau) / (1 + s tau) that gives this complex coefficient.

    The all-pass turns the products by -2 atan(w tau), 0 to -180 degrees, and
    the sign of g gives the other half turn.
    """
    magnitude = abs(value)
    if not magnitude > 0:
        raise FitError("a stage has no third-order product")
    phase = float(np.angle(value))
    sign = 1.0 if phase <= 0 else -1.0
    turn = phase if sign > 0 else phase - math.pi
    return sign * magnitude, math.tan(-turn / 2) / (2 * math.pi * frequency)


def current_quadratic(values, currents, reference):
    """Return (c0, c1, c2) of values = c0 + c1 d + c2 d^2 with d = current / reference - 1, and the worst residual over the largest value."""
    values = np.asarray(values, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(values) != len(currents) or len(values) < 4:
        raise FitError("a quadratic in the DAC current needs a value at four codes or more")
    if not reference > 0 or np.any(currents <= 0):
        raise FitError("the DAC currents must be positive")
    offset = currents / reference - 1
    coefficients = np.polynomial.polynomial.polyfit(offset, values, 2)
    residual = values - np.polynomial.polynomial.polyval(offset, coefficients)
    scale = np.max(abs(values))
    return tuple(float(c) for c in coefficients), float(np.max(abs(residual)) / scale) if scale > 0 else 0.0


def stage_cubic(time, drive, tau, response, admittance):
    """Return (g3, tau3) of a stage from its two-tone drive and response.

    The drive goes through the stage's input pole tau, and the response's
    products become currents through the admittance at their frequencies.
    """
    low, high = (phasor(time, drive, f) / (1 + 2j * math.pi * f * tau) for f in (TONE_LOW, TONE_HIGH))
    lower = phasor(time, response, LOWER_PRODUCT) * admittance(LOWER_PRODUCT)
    upper = phasor(time, response, UPPER_PRODUCT) * admittance(UPPER_PRODUCT)
    return all_pass_coefficient((third_order(lower, low, high) + third_order(upper, high, low)) / 2)


def fit_front_end(folder, code):
    """Return the first stage's parameters at one code from the front-end run."""
    frequency, (v_in, i_in, v_z, v_out) = read_ac(folder / f"front_ac_{code}.dat", 4)
    frequency_inject, (z_z,) = read_ac(folder / f"front_inject_{code}.dat", 1)
    time, (t_in, t_z, t_out) = read_tran(folder / f"front_tran_{code}.dat", 3)

    # input admittance and the load at Z
    gin, bin_ = susceptance_split(at(frequency, i_in, REFERENCE_HZ) / at(frequency, v_in, REFERENCE_HZ))
    y_z = 1 / at(frequency_inject, z_z, REFERENCE_HZ)
    gz, bz = susceptance_split(y_z)
    cz = max(bz, 0.0) / (2 * math.pi * REFERENCE_HZ)

    # transconductance into Z and its input pole
    transconductance = at(frequency, v_z, REFERENCE_HZ) / at(frequency, v_in, REFERENCE_HZ) * y_z
    gm1, tin = pole_transconductance(transconductance)

    # third-order coefficient from the two tones
    gm3, t3 = stage_cubic(time, t_in, tin, t_z, lambda f: 1 / at(frequency_inject, z_z, f))

    # transistor figures at this code
    s21 = 2 * at(frequency, v_out, REFERENCE_HZ)
    pin = power_dbm(FRONT_END_TONE_VOLTS / 2)
    products = [power_dbm(abs(phasor(time, t_out, f))) for f in (LOWER_PRODUCT, UPPER_PRODUCT)]
    fundamentals = [power_dbm(abs(phasor(time, t_out, f))) for f in (TONE_LOW, TONE_HIGH)]
    pout = sum(fundamentals) / 2
    return {
        "gin": gin, "bin": bin_, "tin": tin, "gm1": gm1, "gm3": gm3, "t3": t3, "gz": gz, "cz": cz,
        "s21_db": 20 * math.log10(abs(s21)),
        "wide_iip3_dbm": pin + (pout - max(products)) / 2,
    }


def fit_output_stage(folder):
    """Return the output stage's parameters from the output-stage run."""
    frequency, (v_z, v_out) = read_ac(folder / "output_ac.dat", 2)
    frequency_inject, (z_out,) = read_ac(folder / "output_inject.dat", 1)
    time, (t_z, t_out) = read_tran(folder / "output_tran.dat", 2)

    # output admittance without the load and the pad
    def load(f):
        return 1 / LOAD_OHMS + 2j * math.pi * f * PAD_FARADS

    def own(f):
        return 1 / at(frequency_inject, z_out, f) - load(f)

    gout, bout = susceptance_split(own(REFERENCE_HZ))

    # transconductance into RFOUT and its input pole
    transconductance = at(frequency, v_out, REFERENCE_HZ) / at(frequency, v_z, REFERENCE_HZ) * (own(REFERENCE_HZ) + load(REFERENCE_HZ))
    gmo1, tout = pole_transconductance(transconductance)

    # third-order coefficient from the two tones
    gmo3, to3 = stage_cubic(time, t_z, tout, t_out, lambda f: own(f) + load(f))
    return {"gout": gout, "bout": bout, "tout": tout, "gmo1": gmo1, "gmo3": gmo3, "to3": to3}


def power_dbm(amplitude, load=LOAD_OHMS):
    """Return the power of a sine of this peak amplitude into the load."""
    if not amplitude > 0:
        raise FitError("a tone has zero amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)
