#!/usr/bin/env python3
"""gm/ID tables for sg13_lv MOS"""
import csv
import math
import pathlib
import sys

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5)
CORNER_NAMES = ("tt", "ss_hot", "ss_cold", "ff_cold")
GMID_POINTS = (6, 8, 10, 12, 15)
WIDTH_UM = 10.0
FINGERS = 5
VGS_STEP = 0.01
COLUMNS = ("vgs_v", "id_w_ua_um", "gm_id_per_v", "ft_ghz", "vdsat_v", "gds_id_per_v")
MIN_ROWS = 20

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "gmid"
SUMMARY = ROOT / "design" / "gmid_tables.md"
RUN_DIR = ROOT / "build" / "signoff" / "lna.sim.gmid" / "spec" / "gmid"

# The PSP operating point gives cgg without the overlap terms, so the gate
# capacitance is cgg + cgsol + cgdol. That sum matched -Im(Ig)/w from an AC run
# within 0.1 % (NMOS at tt, PMOS at ss_cold), so no numerical derivative is needed.
OP_NAMES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")


class TableError(ValueError):
    """A gm/ID table is missing, garbled or out of range."""


def ft_ghz(gm, cgg):
    """Transit frequency gm / (2 pi Cgg) in GHz, from gm in S and Cgg in F."""
    if not (cgg > 0 and gm >= 0) or not math.isfinite(gm) or not math.isfinite(cgg):
        raise TableError(f"cannot take fT from gm={gm} and Cgg={cgg}")
    return gm / (2 * math.pi * cgg) / 1e9


def table_row(vgs, ids, gm, gds, cgg_total, vdsat, width_um=WIDTH_UM):
    """One table row from operating-point values of a device of width_um."""
    ids, gm, gds, vdsat = abs(ids), abs(gm), abs(gds), abs(vdsat)
    if ids <= 0:
        raise TableError(f"zero drain current at Vgs={vgs}")
    return (vgs, ids / width_um * 1e6, gm / ids, ft_ghz(gm, cgg_total), vdsat, gds / ids)


def read_table(path):
    """Read one CSV table; raise TableError if it is missing or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table")
    reader = csv.reader(lines)
    header = tuple(name.strip() for name in next(reader))
    if header != COLUMNS:
        raise TableError(f"{path}: header {header} is not {COLUMNS}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: row {number} has {len(fields)} fields")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError as error:
            raise TableError(f"{path}: row {number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}: row {number} is not finite")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise TableError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} expected")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise TableError(f"{path}: Vgs is not ascending")
    return rows


def at_gmid(rows, target):
    """Interpolate every column at gm/ID = target on the falling branch of the curve.

    Returns a dict keyed by COLUMNS. Raises TableError if target is not reached.
    """
    peak = max(range(len(rows)), key=lambda index: rows[index][2])
    branch = rows[peak:]
    for upper, lower in zip(branch, branch[1:]):
        if upper[2] >= target >= lower[2] and upper[2] > lower[2]:
            fraction = (upper[2] - target) / (upper[2] - lower[2])
            values = [a + fraction * (b - a) for a, b in zip(upper, lower)]
            values[2] = float(target)
            return dict(zip(COLUMNS, values))
    raise TableError(f"gm/ID {target} is outside {branch[-1][2]:.2f} to {branch[0][2]:.2f}")


def op_vector(kind, index, name):
    return f"@n.x{kind}{index}.n{DEVICES[kind]}[{name}]"


def parse_sweep(path, kind):
    """Turn one wrdata file into the supply and a list of row lists, one per length."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep")
    text = path.read_text().split("\n")
    header = text[0].split()
    data = [line.split() for line in text[1:] if line.strip()]
    if not data:
        raise TableError(f"{path}: the sweep has no points")
    try:
        vdd = abs(float(data[-1][0]))
    except ValueError:
        raise TableError(f"{path}: the last sweep point is not a number") from None
    expected = int(round(vdd / VGS_STEP)) + 1
    if len(data) != expected:
        raise TableError(f"{path}: {len(data)} sweep points, {expected} expected")
    tables = []
    for index in range(len(LENGTHS_UM)):
        missing = [op_vector(kind, index, name) for name in OP_NAMES if op_vector(kind, index, name) not in header]
        if missing:
            raise TableError(f"{path}: no column {missing[0]}")
        columns = {name: header.index(op_vector(kind, index, name)) for name in OP_NAMES}
        rows = []
        for fields in data:
            value = {name: float(fields[column]) for name, column in columns.items()}
            vgs = abs(float(fields[0]))
            # skip the zero-bias point, where the current is only leakage
            if vgs < VGS_STEP / 2:
                continue
            cgg_total = value["cgg"] + value["cgsol"] + value["cgdol"]
            rows.append(table_row(vgs, value["ids"], value["gm"], value["gds"], cgg_total, value["vdss"]))
        tables.append(rows)
    return vdd, tables


def write_table(path, rows, kind, length, corner, vdd):
    head = [
        "# generated by design/gmid.py",
        f"# {DEVICES[kind]} l={length}u, unit device w={WIDTH_UM:g}u ng={FINGERS}",
        f"# W is the total drawn width over all fingers ({WIDTH_UM / FINGERS:g} um each); ID/W is over that total",
        f"# corner {corner} of signoff/lna.toml: Vdd {vdd:g} V, Vds {vdd / 2:g} V, Vsb 0",
        "# fT is gm / (2 pi Cgg), Cgg including the gate overlap capacitance",
        ",".join(COLUMNS),
    ]
    body = [f"{r[0]:.3f},{r[1]:.6g},{r[2]:.5g},{r[3]:.5g},{r[4]:.5g},{r[5]:.5g}" for r in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(head + body) + "\n")


def table_path(kind, length, corner):
    return TABLE_DIR / f"{kind}_l{length:g}_{corner}.csv"


def summary_lines(tables):
    """Markdown summary: ID/W and fT at the GMID_POINTS for every table."""
    lines = [
        "Generated by design/gmid.py from the kit models, do not edit.",
        "",
        "# gm/ID summary",
        "",
        f"Each figure is interpolated from a unit device (w={WIDTH_UM:g}u ng={FINGERS}, W being the total "
        f"width over all fingers) at Vds = Vdd/2 and Vsb = 0. ID/W is in uA/um and fT is gm/(2 pi Cgg) in GHz, "
        "with the overlap capacitance in Cgg. The full tables are written to build/gmid/.",
        "",
    ]
    heads = [f"ID/W at {point}" for point in GMID_POINTS] + [f"fT at {point}" for point in GMID_POINTS]
    for kind in DEVICES:
        lines += [f"## {DEVICES[kind]}", ""]
        lines.append("| Corner | L (um) | " + " | ".join(heads) + " |")
        lines.append("|---" * (len(heads) + 2) + "|")
        for corner in CORNER_NAMES:
            for length in LENGTHS_UM:
                rows = tables[(kind, length, corner)]
                id_w, ft = [], []
                for point in GMID_POINTS:
                    try:
                        values = at_gmid(rows, point)
                        id_w.append(f"{values['id_w_ua_um']:.3g}")
                        ft.append(f"{values['ft_ghz']:.3g}")
                    except TableError:
                        id_w.append("n/a")
                        ft.append("n/a")
                lines.append(f"| {corner} | {length:g} | " + " | ".join(id_w + ft) + " |")
        lines.append("")
    lines.append("The column heads give the gm/ID in 1/V. An n/a means that the device does not reach "
                 "that gm/ID between Vgs of 0 and Vdd.")
    return lines


def main():
    tables = {}
    for step, corner in enumerate(CORNER_NAMES, start=1):
        folder = RUN_DIR / corner
        print(f"[{step}/{len(CORNER_NAMES)}] reading the {corner} sweep in {folder.relative_to(ROOT)}", flush=True)
        for kind in DEVICES:
            vdd, sweeps = parse_sweep(folder / f"{kind}.txt", kind)
            for length, rows in zip(LENGTHS_UM, sweeps):
                path = table_path(kind, length, corner)
                write_table(path, rows, kind, length, corner, vdd)
                tables[(kind, length, corner)] = read_table(path)
        print(f"      wrote {2 * len(LENGTHS_UM)} tables", flush=True)

    SUMMARY.write_text("\n".join(summary_lines(tables)) + "\n")
    print(f"wrote {SUMMARY.relative_to(ROOT)} and {len(tables)} tables in {TABLE_DIR.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
