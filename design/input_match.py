#!/usr/bin/env python3
"""Input match of the core's hand model"""

import itertools
import math
import sys

import numpy as np

Z0 = 50.0
BAND_HZ = np.linspace(3.1e9, 10.6e9, 76)
COIL_Q = 10.0
COIL_Q_HZ = 6e9
SUBSTRATE_F_PER_H = 25e-15 / 1e-9

# core as the redesign's hand analysis gives it at tt
CORE = {
    "pad_f": 100e-15,
    "cx_f": 0.69e-12,
    "gm1_s": 25.5e-3,
    "gds1_s": 1.6e-3,
    "cy_f": 100e-15,
    "rf_ohm": 220.0,
}

# grid of the input network
L1_H = np.arange(0.2, 2.01, 0.1) * 1e-9
L2_H = np.arange(0.5, 4.01, 0.25) * 1e-9
COUPLING = np.arange(-0.8, 0.81, 0.1)
CBLK_F = (2e-12, 4e-12, 8e-12)

PAD, A, X, F, Y, COIL1, COIL2 = range(7)
SIZE = 7


class NetworkError(ValueError):
    """A network value is missing or out of range."""


def check(network):
    """Reject a network that a solver would turn into a figure without meaning."""
    needed = ("pad_f", "cx_f", "gm1_s", "gds1_s", "cy_f", "rf_ohm", "l1_h", "l2_h", "k", "cblk_f")
    for name in needed:
        if name not in network:
            raise NetworkError(f"no value for {name}")
        value = network[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetworkError(f"{name} is not a finite number: {value!r}")
    for name in needed:
        if name != "k" and network[name] < 0:
            raise NetworkError(f"{name} is negative: {network[name]}")
    if not abs(network["k"]) < 1:
        raise NetworkError(f"coupling {network['k']} is not below 1 in magnitude")
    if network["rf_ohm"] <= 0 or network["l1_h"] <= 0 or network["l2_h"] <= 0 or network["cblk_f"] <= 0:
        raise NetworkError("RF, both coils and Cblk must be positive")


def input_impedance(network, frequencies):
    """Impedance at the pad of pad C, Cblk, coupled L1 and L2, and the core's hand model.

    The core is gm1 from X into Y, gds1 and Cy at Y, RF from Y to F, and CX at X.
    L1 runs from A to X and L2 from F to X, both dotted at their outer ends, so
    a positive k aids when current flows into X through both coils.
    """
    check(network)
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    count = omega.size
    matrix = np.zeros((count, SIZE, SIZE), dtype=complex)

    def admit(a, b, admittance):
        matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance

    # shunt and series elements
    admit(PAD, None, 1j * omega * network["pad_f"])
    admit(PAD, A, 1j * omega * network["cblk_f"])
    admit(X, None, 1j * omega * network["cx_f"])
    admit(Y, None, network["gds1_s"] + 1j * omega * network["cy_f"])
    admit(Y, F, np.full(count, 1 / network["rf_ohm"], dtype=complex))
    matrix[:, Y, X] += network["gm1_s"]

    # coil substrate capacitance, split between the ends
    for start, end, inductance in ((A, X, network["l1_h"]), (F, X, network["l2_h"])):
        half = 0.5 * SUBSTRATE_F_PER_H * inductance
        admit(start, None, 1j * omega * half)
        admit(end, None, 1j * omega * half)

    # coupled coil branches, series R for Q at 6 GHz
    l1, l2 = network["l1_h"], network["l2_h"]
    mutual = network["k"] * math.sqrt(l1 * l2)
    r1 = 2 * math.pi * COIL_Q_HZ * l1 / COIL_Q
    r2 = 2 * math.pi * COIL_Q_HZ * l2 / COIL_Q
    for branch, (start, end) in ((COIL1, (A, X)), (COIL2, (F, X))):
        matrix[:, start, branch] += 1
        matrix[:, end, branch] -= 1
        matrix[:, branch, start] += 1
        matrix[:, branch, end] -= 1
    matrix[:, COIL1, COIL1] = -(r1 + 1j * omega * l1)
    matrix[:, COIL1, COIL2] = -1j * omega * mutual
    matrix[:, COIL2, COIL1] = -1j * omega * mutual
    matrix[:, COIL2, COIL2] = -(r2 + 1j * omega * l2)

    # one ampere into the pad
    drive = np.zeros((count, SIZE), dtype=complex)
    drive[:, PAD] = 1.0
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return voltages[:, PAD]


def s11_db(impedance):
    reflection = (np.asarray(impedance) - Z0) / (np.asarray(impedance) + Z0)
    return 20 * np.log10(np.abs(reflection))


def main():
    print(f"searching {len(L1_H) * len(L2_H) * len(COUPLING) * len(CBLK_F)} input networks ...", flush=True)
    best = {}
    for l1, l2, k, cblk in itertools.product(L1_H, L2_H, COUPLING, CBLK_F):
        if abs(k) < 0.05:
            continue
        sign = "positive" if k > 0 else "negative"
        network = dict(CORE, l1_h=float(l1), l2_h=float(l2), k=float(round(k, 2)), cblk_f=float(cblk))
        worst = float(np.max(s11_db(input_impedance(network, BAND_HZ))))
        if sign not in best or worst < best[sign][0]:
            best[sign] = (worst, network)
    if len(best) != 2:
        print("error: the grid gave no network of one sign", file=sys.stderr)
        return 1
    for sign, (worst, network) in sorted(best.items()):
        print(
            f"k {sign}: S11 greatest {worst:.2f} dB with L1 {network['l1_h'] * 1e9:.2f} nH, "
            f"L2 {network['l2_h'] * 1e9:.2f} nH, k {network['k']:+.2f}, Cblk {network['cblk_f'] * 1e12:.0f} pF"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
