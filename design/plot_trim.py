#!/usr/bin/env python3
"""Datasheet plot of IIP3 and gain against the trim code"""
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TABLES = ROOT / "build/trim/runs/spec/model"
OUTPUT = ROOT / "doc/trim.png"
COLUMNS = ["code", "iip3_dbm", "gain_db"]


def read_table(path):
    """Return {column: list} of a model bench table with all 16 codes, or stop."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_trim: no table {path}; run make trim first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise SystemExit(f"plot_trim: {path} lacks a column of {', '.join(COLUMNS)}")
    try:
        table = {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except ValueError:
        raise SystemExit(f"plot_trim: {path} holds a field that is not a number") from None
    if sorted(table["code"]) != list(range(16)):
        raise SystemExit(f"plot_trim: {path} does not hold codes 0 to 15 once each")
    return table


def read_codes(path):
    """Return the trim code of each corner from the codes file."""
    text = pathlib.Path(path).read_text()
    codes = {}
    for corner_index, corner in enumerate(CORNERS):
        marker = f"(corner_index == {corner_index}) * "
        start = text.find(marker)
        if start < 0:
            raise SystemExit(f"plot_trim: {path} gives no code for {corner}")
        codes[corner] = int(text[start + len(marker):].split()[0].rstrip("}"))
    return codes


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every corner
    tables = {corner: read_table(TABLES / corner / "model_codes.csv") for corner in CORNERS}
    codes = read_codes(ROOT / "trim/codes.sp")
    print("read the model tables of", ", ".join(CORNERS))

    # draw IIP3 and gain
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    for corner in CORNERS:
        table = tables[corner]
        order = sorted(range(16), key=lambda index: table["code"][index])
        code = [table["code"][index] for index in order]
        for axis, name in zip(axes, ["iip3_dbm", "gain_db"]):
            line, = axis.plot(code, [table[name][index] for index in order], marker=".", label=corner)
            picked = order[codes[corner]]
            axis.plot([table["code"][picked]], [table[name][picked]], marker="o", markersize=9, fillstyle="none", color=line.get_color())
    axes[0].axhline(-8, color="black", linestyle="--", linewidth=0.8)
    axes[0].axhline(0, color="grey", linestyle=":", linewidth=0.8)
    axes[0].set_ylim(-9, 1)
    for axis, label in zip(axes, ["IIP3 (dBm)", "gain at 5.2 GHz (dB)"]):
        axis.set_xlabel("trim code")
        axis.set_ylabel(label)
        axis.set_xticks(range(0, 16, 3))
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("IIP3, limit -8 dBm (dashed), stretch 0 dBm (dotted)", fontsize=9)
    axes[1].set_title("gain, circles at the trimmed code", fontsize=9)
    axes[0].legend(fontsize=8)
    figure.suptitle("kotare-lna model fitted on the extracted core, two tones at 5.20 and 5.21 GHz (make trim-fresh)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print("wrote", OUTPUT.relative_to(ROOT))


if __name__ == "__main__":
    sys.exit(main())
