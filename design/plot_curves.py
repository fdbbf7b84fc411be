#!/usr/bin/env python3
"""Datasheet curves"""
import io
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import touchstone  # noqa: E402
import wake_envelope  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BAND_GHZ = (3.1, 10.6)
SPARAM = ROOT / "build/touchstone/sparam"
TOUCHSTONE = ROOT / "build/touchstone"
NOISE = ROOT / "build/plots/noise"
WAKE = ROOT / "build/plots/wake"
DOC = ROOT / "doc"
DPI = 80
WAKE_LIMIT_NS = 40
WAKE_CASES = {"settled": "from the settled power-down state", "discharged": "from a discharged start"}


def refuse(message):
    raise SystemExit(f"plot_curves: {message}")


def read_table(path):
    """Return {column: array} from a wrdata file with vector names and one scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        refuse(f"no curve file {path}; run make plots")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        refuse(f"{path} is empty")
    names = lines[0]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        refuse(f"{path} holds a line that is not numeric")
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        refuse(f"{path} does not have {len(names)} columns on every line")
    return {name: values[:, index] for index, name in enumerate(names)}


class Run:
    """One signoff sim run of a bench at the four corners, with the command and commit at the head of its log."""

    def __init__(self, out, bench):
        self.bench = bench
        self.folders = {corner: pathlib.Path(out) / "spec" / bench / corner for corner in CORNERS}
        self.command, self.commit = read_header(pathlib.Path(out).with_suffix(".log"))

        # refuse a run with the core from its schematic
        for corner, folder in self.folders.items():
            try:
                cells = touchstone.read_netlists(folder)
            except touchstone.ConvertError as error:
                refuse(f"{bench} at {corner}: {error}")
            if not cells[touchstone.CORE]:
                refuse(f"{bench} at {corner} simulated {touchstone.CORE} from its schematic, not extracted")


def read_header(log):
    """Return the command and commit from the first two lines of a run's log."""
    if not log.is_file():
        refuse(f"no run log {log}; run make plots")
    header = dict(line.partition(" ")[::2] for line in log.read_text().splitlines()[:2])
    if "sim" not in header.get("command", "").split() or not header.get("commit", "").strip():
        refuse(f"{log} does not begin with its command and commit")
    return header["command"].strip(), header["commit"].strip()


def trim_words(sparam):
    """Return the trim codes that the sparam bench printed, in words."""
    try:
        codes = {corner: touchstone.read_trim_code(folder) for corner, folder in sparam.folders.items()}
    except touchstone.ConvertError as error:
        refuse(str(error))
    if len(set(codes.values())) == 1:
        return f"trim code {codes[CORNERS[0]]} at every corner"
    return "trim codes " + ", ".join(f"{code} at {corner}" for corner, code in codes.items())


def caption(what, runs, trim):
    commits = {run.commit for run in runs}
    if len(commits) != 1:
        refuse(f"the runs come from different commits ({', '.join(sorted(commits))})")
    lines = [f"kotare-lna {what} at commit {commits.pop()}",
             f"lna_core extracted from its layout, other blocks from their schematics, {trim}"]
    lines += [run.command for run in runs]
    return "\n".join(lines)


def save(figure, name):
    path = DOC / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)

    # store in a 64-colour palette to keep each picture at a few tens of kB
    from PIL import Image
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def band_axis(axis, label):
    axis.axvspan(*BAND_GHZ, color="grey", alpha=0.1)
    axis.set_xlim(1, 14)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(label)
    axis.grid(True, linewidth=0.3)


def plot_gain_match_noise(plt, sparam, noise, trim):
    curves = {corner: read_table(folder / "sparam_curves.dat") for corner, folder in sparam.folders.items()}
    noise_curves = {corner: read_table(folder / "noise_curve.dat") for corner, folder in noise.folders.items()}
    print("read the S21, S11 and NF curves of", ", ".join(CORNERS))

    figure, axes = plt.subplots(1, 3, figsize=(12, 4.0))
    for corner in CORNERS:
        ghz = curves[corner]["frequency"] / 1e9
        axes[0].plot(ghz, curves[corner]["s21db"], label=corner)
        axes[1].plot(ghz, curves[corner]["s11db"], label=corner)
        axes[2].plot(noise_curves[corner]["frequency"] / 1e9, noise_curves[corner]["nf"], marker=".", label=corner)
    limits = [("S21 (dB)", 9, "at least"), ("S11 (dB)", -7, "at most"), ("NF (dB)", 5, "at most")]
    for axis, (label, limit, sense) in zip(axes, limits):
        band_axis(axis, label)
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(f"{label}, limit {sense} {limit}", fontsize=9)
    axes[0].set_ylim(-5, 20)
    axes[1].set_ylim(-25, 0)
    axes[2].set_ylim(3, 10)
    axes[0].legend(fontsize=8)
    figure.suptitle(caption("S21, S11 and NF", [sparam, noise], trim), fontsize=8)
    figure.tight_layout()
    save(figure, "curves.png")


def plot_output_and_reverse(plt, sparam, trim):
    curves = {corner: read_table(folder / "sparam_curves.dat") for corner, folder in sparam.folders.items()}
    print("read the S22 and S12 curves of", ", ".join(CORNERS))

    figure, axes = plt.subplots(1, 2, figsize=(9, 4.0))
    for corner in CORNERS:
        ghz = curves[corner]["frequency"] / 1e9
        axes[0].plot(ghz, curves[corner]["s22db"], label=corner)
        axes[1].plot(ghz, curves[corner]["s12db"], label=corner)
    for axis, label in zip(axes, ("S22 (dB)", "S12 (dB)")):
        band_axis(axis, label)
        axis.set_title(label, fontsize=9)
    axes[0].set_ylim(-20, 0)
    axes[1].set_ylim(-110, -30)
    axes[0].legend(fontsize=8)
    figure.suptitle(caption("S22 and S12", [sparam], trim), fontsize=8)
    figure.tight_layout()
    save(figure, "curves_s22_s12.png")


def read_touchstone(skrf, corner, sparam):
    """Return the Touchstone file of a corner, which must come from the sparam run that is plotted."""
    path = TOUCHSTONE / f"kotare_lna_{corner}.s2p"
    if not path.is_file():
        refuse(f"no Touchstone file {path}; run make touchstone")
    comments = path.read_text().splitlines()
    if f"! Command: {sparam.command}" not in comments or f"! Commit: {sparam.commit}" not in comments:
        refuse(f"{path} does not come from the run in {sparam.folders[corner].parents[2]}")
    return skrf.Network(str(path))


def plot_smith(plt, sparam, trim):
    import skrf

    networks = {corner: read_touchstone(skrf, corner, sparam) for corner in CORNERS}
    print("read the Touchstone files of", ", ".join(CORNERS))

    # take the wide sweep's points that cover the band
    ghz = networks[CORNERS[0]].f / 1e9
    first = int(np.flatnonzero(ghz <= BAND_GHZ[0])[-1])
    last = int(np.flatnonzero(ghz >= BAND_GHZ[1])[0])

    figure, axes = plt.subplots(1, 2, figsize=(9, 5.0))
    for axis, (name, port) in zip(axes, (("S11", 0), ("S22", 1))):
        for corner, network in networks.items():
            if not np.allclose(network.f / 1e9, ghz):
                refuse(f"the Touchstone files do not share one frequency grid ({corner})")
            band = network[first:last + 1]
            band.plot_s_smith(m=port, n=port, ax=axis, label=corner, show_legend=False)
            axis.plot(band.s[0, port, port].real, band.s[0, port, port].imag, "o", markersize=3,
                      color=axis.lines[-1].get_color())
        axis.set_title(f"{name}, {ghz[first]:.2f} to {ghz[last]:.2f} GHz (dot at the low end)", fontsize=9)
        axis.set_xlabel("")
        axis.set_ylabel("")
    axes[0].legend(fontsize=8, loc="lower left")
    figure.suptitle(caption("S11 and S22 from the Touchstone files", [sparam], trim), fontsize=8)
    figure.tight_layout()
    save(figure, "smith.png")


def plot_wake(plt, wake, trim):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.0), sharey=True)
    for axis, (case, words) in zip(axes, WAKE_CASES.items()):
        for corner, folder in wake.folders.items():
            path = folder / f"wake_{case}.dat"
            if not path.is_file():
                refuse(f"no waveform file {path}; run make plots")
            try:
                wake_ns, gain, edge, waveform = wake_envelope.measure(path)
                centres, amplitude = wake_envelope.output_envelope(waveform, edge)
                final = wake_envelope.final_value(centres, amplitude, wake_envelope.FINAL_WINDOW_S)
            except wake_envelope.MeasureError as error:
                refuse(f"wake at {corner}, {case} start: {error}")
            relative = 20 * np.log10(np.maximum(amplitude, final * 1e-3) / final)
            axis.plot((centres - edge) * 1e9, relative, label=f"{corner}: wake-up {wake_ns:.1f} ns, gain {gain:.1f} dB")
        axis.axhspan(-wake_envelope.TOLERANCE_DB, wake_envelope.TOLERANCE_DB, color="grey", alpha=0.15)
        axis.axvline(WAKE_LIMIT_NS, color="black", linestyle="--", linewidth=0.8)
        axis.set_ylim(-20, 10)
        axis.set_xlabel("time after the EN edge (ns)")
        axis.set_title(f"Output envelope {words}, limit {WAKE_LIMIT_NS} ns to within 1 dB", fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="lower right")
    axes[0].set_ylabel("5.2 GHz output against its final value (dB)")
    print("read the wake-up waveforms of", ", ".join(CORNERS))
    figure.suptitle(caption("wake-up", [wake], trim), fontsize=8)
    figure.tight_layout()
    save(figure, "wake.png")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # check every run before drawing
    sparam = Run(SPARAM, "sparam")
    noise = Run(NOISE, "noise")
    wake = Run(WAKE, "wake")
    trim = trim_words(sparam)

    plot_gain_match_noise(plt, sparam, noise, trim)
    plot_output_and_reverse(plt, sparam, trim)
    plot_smith(plt, sparam, trim)
    plot_wake(plt, wake, trim)
    return 0


if __name__ == "__main__":
    sys.exit(main())
