#!/usr/bin/env python3
"""Least current-source headroom"""

import math
import pathlib
import re
import sys

import netlist
import post

LOG_FILE = "run.log"
DECK_FILE = "run.sp"
CELLS_FILE = "cells.spice"
LINE = re.compile(r"^current source (\S+) vds (\S+) vdsat (\S+)\s*$")

# replicas of the core's current sources
TOP_CELL = "lna_top"
CORE_CELL = "lna_core"
TOP_INSTANCE = "xdut"
CORE_INSTANCE = "xcore"
REPLICA_CELLS = ("headroom_nmos", "headroom_pmos", "headroom_nmos_plain", "headroom_pmos_plain")
SIZE_TOLERANCE = 1e-3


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


def core_nets(deck, core_ports):
    """Return {bench net: core net} for every net of the deck that reaches the core's ports."""
    table, top = netlist.sections(deck)
    if TOP_CELL not in table:
        raise MeasureError(f"{deck} holds no subcircuit {TOP_CELL}")
    top_ports, body = table[TOP_CELL]
    instances = {}
    for scope, statements in (("bench", top), (TOP_CELL, body)):
        for line, text in statements:
            if text.startswith("x"):
                name, nets, model, _ = netlist.split(deck, line, text)
                instances[scope, model] = nets
    if ("bench", TOP_CELL) not in instances or (TOP_CELL, CORE_CELL) not in instances:
        raise MeasureError(f"{deck} does not place {CORE_CELL} inside {TOP_CELL} inside the bench")
    bench_to_top = dict(zip(instances["bench", TOP_CELL], top_ports))
    top_to_core = dict(zip(instances[TOP_CELL, CORE_CELL], core_ports))
    nets = {f"{TOP_INSTANCE}.{net}": port for net, port in top_to_core.items() if net not in top_ports}
    nets.update({net: top_to_core[port] for net, port in bench_to_top.items() if port in top_to_core})
    return nets


def replicas(deck):
    """Return {instance: (kit model, w, l, rfmode, bench nets)} of the deck's replica lines."""
    table, top = netlist.sections(deck)
    found = {}
    for line, text in top:
        if not text.startswith("x"):
            continue
        name, nets, model, params = netlist.split(deck, line, text)
        if model not in REPLICA_CELLS:
            continue
        if model not in table:
            raise MeasureError(f"{deck} uses {model} but does not define it")
        inner = [device for device in netlist.read_devices(deck, model).values() if device.kind == "mos"]
        if len(inner) != 1:
            raise MeasureError(f"{model} in {deck} holds {len(inner)} MOS devices, not one")
        size = dict(params)
        width, length = netlist.number(size.get("w", "")), netlist.number(size.get("l", ""))
        if width is None or length is None or len(nets) != 4:
            raise MeasureError(f"the replica {name} in {deck} needs four nets and a numeric w and l")
        found[name] = (inner[0].model, width, length, inner[0].param("rfmode") or 0, tuple(nets))
    if not found:
        raise MeasureError(f"{deck} holds no replica of the core's current sources")
    return found


def same(value, wanted):
    return value is not None and abs(value / wanted - 1) < SIZE_TOLERANCE


def check_replicas(deck, cells, read):
    """Check that each replica copies real fingers of the simulated core and is read; return one line for each."""
    try:
        table = netlist.subcircuits(cells)
        if CORE_CELL not in table:
            raise MeasureError(f"{cells} holds no subcircuit {CORE_CELL}")
        core = netlist.read_devices(cells, CORE_CELL)
        nets = core_nets(deck, table[CORE_CELL][0])
        copies = replicas(deck)
    except netlist.NetlistError as error:
        raise MeasureError(str(error)) from None
    inner = f"{TOP_INSTANCE}.{CORE_INSTANCE}."
    lines = []
    # compare one finger's width, since the extraction splits a multi-finger device
    for name, (model, width, length, rfmode, bench_nets) in copies.items():
        local = [net[len(inner):] if net.startswith(inner) else nets.get(net) for net in bench_nets]
        if None in local:
            raise MeasureError(f"the replica {name} names {bench_nets[local.index(None)]}, which is no net of the core")
        drain, gate, source, body = local
        fingers = [device for device in core.values()
                   if device.kind == "mos" and device.model == model and device.nets[1] == gate and device.nets[3] == body
                   and {device.nets[0], device.nets[2]} == {drain, source} and same(device.param("w") / (device.param("ng") or 1), width)
                   and same(device.param("l"), length) and (device.param("rfmode") or 0) == rfmode]
        label = (f"{model} w {width * 1e6:g} um l {length * 1e6:g} um rfmode {rfmode:g}, "
                 f"drain {drain}, gate {gate}, source {source}, body {body}")
        if not fingers:
            raise MeasureError(f"the replica {name} ({label}) matches no device of the simulated core")
        if not any(device.startswith(f"{name}.") for device in read):
            raise MeasureError(f"the replica {name} is placed but its operating point is not read")
        lines.append(f"replica {name} copies {len(fingers)} fingers of {label}")
    return lines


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
    folder = post.run_folder("headroom")
    path = pathlib.Path(folder) / LOG_FILE
    print(f"headroom: reading {path}", file=sys.stderr)
    if not path.is_file():
        sys.exit(f"headroom: no log {path}")
    try:
        devices = read_devices(path.read_text(errors="replace"))
        print(f"headroom: checking the replicas in {DECK_FILE} against the core in {CELLS_FILE}", file=sys.stderr)
        lines = report(devices) + check_replicas(pathlib.Path(folder) / DECK_FILE, pathlib.Path(folder) / CELLS_FILE, devices)
    except MeasureError as error:
        sys.exit(f"headroom: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
