#!/usr/bin/env python3
"""Datasheet curves"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SPARAM = ROOT / "build/signoff/lna.sim.sparam/spec/sparam"
NOISE = ROOT / "build/signoff/lna.sim.noise/spec/noise"
OUTPUT = ROOT / "doc/curves.png"


def read_table(path):
    """Return {column: array} from a wrdata file with vector names and one scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_curves: no curve file {path}; run the sparam and noise benches first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SystemExit(f"plot_curves: {path} holds a line that is not numeric") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise SystemExit(f"plot_curves: {path} does not have {len(names)} columns on every line")
    return {name: values[:, index] for index, name in enumerate(names)}


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every corner
    sparam = {corner: read_table(SPARAM / corner / "sparam_curves.dat") for corner in CORNERS}
    noise = {corner: read_table(NOISE / corner / "noise_curve.dat") for corner in CORNERS}
    print("read the sparam and noise curves of", ", ".join(CORNERS))

    # draw S21, S11 and NF
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6), dpi=80)
    for corner in CORNERS:
        ghz = sparam[corner]["frequency"] / 1e9
        axes[0].plot(ghz, sparam[corner]["s21db"], label=corner)
        axes[1].plot(ghz, sparam[corner]["s11db"], label=corner)
        axes[2].plot(noise[corner]["frequency"] / 1e9, noise[corner]["nf"], marker=".", label=corner)
    limits = [("S21 (dB)", 9, "at least"), ("S11 (dB)", -7, "at most"), ("NF (dB)", 5, "at most")]
    for axis, (label, limit, sense) in zip(axes, limits):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.axvspan(3.1, 10.6, color="grey", alpha=0.1)
        axis.set_xlim(1, 14)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.set_title(f"{label}, limit {sense} {limit}", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-5, 20)
    axes[1].set_ylim(-25, 0)
    axes[2].set_ylim(3, 10)
    axes[0].legend(fontsize=8)
    figure.suptitle("kotare-lna, core extracted from its layout, other blocks from their schematics, trim code 8 (sparam and noise benches, signoff sim)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print("wrote", OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    sys.exit(main())
