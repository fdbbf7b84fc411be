# kotare-lna core layout

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

ACTIV, GATPOLY, CONT, PSD, NWELL, SUBSTRATE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (40, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM = (36, 0)
PIN = 2

# device models that the script draws
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd": "rppd", "rsil": "rsil"}
CAPACITORS = {"cap_cmim": "cmim"}

# estimated wire loads, which the drawn wires replace
WIRE_LOADS = {"cparasitic"}

# RF groups matched in one common-centroid block of their row
CENTROID = {"nmos": ["Mn2", "Mn3"], "pmos": ["Mp2"]}

# feedback resistor, drawn next to the channel end of the resistor row
FEEDBACK = "RF"

# nets whose capacitance costs the most, first; their capacitors sit nearest the rows and the channel
RF_NETS = ["Y", "Z", "W", "X", "G3", "GN2", "GP2"]

# The same nets in the order of their tracks from each row and of their spines
# from the bands. W comes first because it has the most fingers, so its stubs
# stay short; this order gave the most gain from X to Z of those tried.
TRACK_ORDER = ["W", "Y", "Z", "X", "G3", "GN2", "GP2"]

SUPPLY = re.compile(r"^(VDD|VSS)\w*$", re.I)
TRACK_SPACE = 0.6
SPINE_SPACE = 1.0
BAND_GAP = 2.0
MOS_GAP = 0.25
RESISTOR_GAP = 0.6
CAP_GAP = 3.0
CAP_MARGIN = 6.0
MAX_FINGERS = 40
MAX_FINGER_WIDTH = 10.0
WIDTH_STEP = 5.0


def track_rank(net):
    return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    """A SPICE length or size (3u, 0.13u, 1.2e-6) in um."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return float(match[1]) * scale * 1e6


# Netlist

@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def group(self):
        return re.sub(r"_\d+$", "", self.name[1:])

    @property
    def kind(self):
        for table in (MOS, RESISTORS, CAPACITORS):
            if self.model in table:
                return table[self.model]
        return None

    def size(self, key):
        if key not in self.params:
            raise ValueError(f"{self.name} has no {key}")
        return microns(self.params[key])

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))

    @property
    def rf(self):
        return self.params.get("rfmode", "0") == "1"


def read_subcircuit(path, name):
    """(ports, devices) of one subcircuit in a SPICE file."""
    lines, text = [], Path(path).read_text()
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0].lower() == ".ends" and inside:
            return ports, devices
        elif inside:
            if not words[0][0].lower() == "x":
                raise ValueError(f"{path}: {words[0]} is not a kit subcircuit instance")
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if len(plain) < 3:
                raise ValueError(f"{path}: {words[0]} has no model")
            devices.append(Device(plain[0], plain[1:-1], plain[-1], params))
    raise ValueError(f"{path}: no complete subcircuit {name}")


def check_devices(devices):
    for device in devices:
        if device.kind is None:
            raise ValueError(f"{device.name}: the layout has no way to draw {device.model}")
        if device.kind in ("nmos", "pmos") and device.rf and device.fingers != 1:
            raise ValueError(f"{device.name}: RF devices must be single fingers, not ng={device.fingers}")
        if "m" in device.params:
            raise ValueError(f"{device.name}: m= is not drawn; repeat the instance")


# Placement order

def spread(counts):
    """Interleave groups evenly: counts is [(group, n)], the result a list of groups."""
    total = sum(n for _, n in counts)
    placed, order = {group: 0 for group, _ in counts}, []
    for slot in range(total):
        group = max(counts, key=lambda entry: ((slot + 1) * entry[1] / total - placed[entry[0]], entry[1]))[0]
        placed[group] += 1
        order.append(group)
    return order


def centroid_order(counts):
    """A mirrored sequence of the groups in [(group, n)], with any odd fingers in the middle."""
    half = spread([(group, n // 2) for group, n in counts if n // 2])
    middle = [group for group, n in counts if n % 2]
    return half + middle + half[::-1]


def centroid(order, group):
    slots = [slot for slot, name in enumerate(order) if name == group]
    return sum(slots) / len(slots) - (len(order) - 1) / 2


# Kit cells

class Kit:
    def __init__(self, folder, library):
        self.folder, self.library, self.cells = Path(folder), library, {}

    def cell(self, kind, **params):
        """The kit's PCell for these parameters, made once and kept in the build folder."""
        text = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()}
        key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(text.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key in self.cells:
            return self.cells[key]
        path = self.folder / f"{key}.gds"
        if not path.exists():
            self.folder.mkdir(parents=True, exist_ok=True)
            python = os.environ.get("PYTHON_EXE", "python3")
            print(f"lna_core: drawing {kind} {text}", flush=True)
            subprocess.run([python, str(ROOT / "layout" / "pcell.py"), kind, json.dumps(text), str(path)], check=True)
        drawn = gdstk.read_gds(str(path))
        cell = drawn.top_level()[0]
        cell.name = key
        cell.remove(*cell.labels)
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def boxes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer; the kit draws some shapes twice."""
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# Parts of a row

@dataclasses.dataclass
class Terminal:
    x: float
    y: float  # where the strip leaves the part
    net: str
    up: bool


@dataclasses.dataclass
class Part:
    cell: object  # gdstk cell, or None for a drawn tap
    box: tuple  # the extent that sets the spacing to the next part
    terminals: list
    top: float  # highest first metal of the part
    bottom: float
    gap: float
    name: str = ""
    extra: list = dataclasses.field(default_factory=list)  # (layer, box) drawn with the part


def mos_part(kit, kind, width, length, fingers, nets, name, dummy=False, flip=False):
    """A MOS PCell with a contacted gate on each finger. nets is (drain, gate, source)."""
    cell = kit.cell(kind, w=width * fingers, l=length, ng=fingers)
    activ = boxes(cell, ACTIV)
    active = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ), max(b[3] for b in activ))
    strips = sorted((b for b in boxes(cell, METAL[1]) if overlaps(b, active)), key=lambda b: b[0])
    gates = sorted((b for b in boxes(cell, GATPOLY) if overlaps(b, active)), key=lambda b: b[0])
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{kind} PCell with ng={fingers} gave {len(strips)} contact strips and {len(gates)} gates")
    drain, gate, source = nets
    top = active[3]
    terminals, extra = [], []

    # contact each gate above the active
    pad_low, pad_high = top + 0.18, top + 0.48
    for x0, _, x1, _ in gates:
        middle = (x0 + x1) / 2
        extra += [(GATPOLY, (x0, top, x1, pad_low)), (GATPOLY, (middle - 0.15, pad_low, middle + 0.15, pad_high)),
                  (CONT, (middle - 0.08, top + 0.25, middle + 0.08, top + 0.41))]
        if not dummy:
            terminals.append(Terminal(middle, top + 0.20, gate, True))

    # take sources and drains down, alternating along the fingers
    for index, (x0, _, x1, _) in enumerate(strips):
        net = source if (index + flip) % 2 == 0 else drain
        terminals.append(Terminal((x0 + x1) / 2, active[1] + 0.3, net, False))

    # tie a dummy's gate to its source and drain
    if dummy:
        extra.append((METAL[1], (strips[0][0], top - 0.3, strips[-1][2], top + 0.46)))
    return Part(cell, active, terminals, top + 0.46, active[1], MOS_GAP, name, extra)


def resistor_part(kit, kind, device):
    cell = kit.cell(kind, w=device.size("w"), l=device.size("l"), b=int(device.params.get("b", "0")))
    heads = sorted(boxes(cell, METAL[1]), key=lambda b: b[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    low, high = heads[0], heads[-1]
    middle = (low[0] + low[2]) / 2
    terminals = [Terminal(middle, (low[1] + low[3]) / 2, device.nets[0], False),
                 Terminal(middle, (high[1] + high[3]) / 2, device.nets[1], True)]
    return Part(cell, box, terminals, high[3], low[1], RESISTOR_GAP, device.name)


# Layout

class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def vias(self, level, x0, y0, x1, y1, margin=0.06):
        """Fill a box with cuts between metal level and the one above."""
        size, pitch = (0.42, 0.84) if level == 5 else (0.19, 0.48)
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
        start_x = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(start_x + column * pitch), snap(start_y + row * pitch)
                self.rect(VIA[level], x, y, x + size, y + size)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, origin=(snap(x), snap(y))))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=PIN))


@dataclasses.dataclass
class Track:
    net: str
    y: float
    width: float
    start: float  # leftmost via


class Channel:
    """Horizontal second-metal tracks in each band, joined by one third-metal spine a net in a channel."""

    def __init__(self, drawing):
        self.drawing, self.tracks = drawing, []

    def width(self, net, cap=False):
        if SUPPLY.match(net):
            return 1.0 if cap else 0.8
        return 0.4 if cap else 0.3

    def spine_width(self, net):
        return 2.0 if SUPPLY.match(net) else 0.4

    def finish(self, channel, ports):
        """Draw every track to its spine, the spines and the port labels; the right edge of the channel."""
        nets = sorted({track.net for track in self.tracks}, key=lambda net: (bool(SUPPLY.match(net)), track_rank(net), net not in ports, net))
        x, spines = channel, {}
        for net in nets:
            spines[net] = (x, x + self.spine_width(net))
            x += self.spine_width(net) + SPINE_SPACE
        for net in nets:
            x0, x1 = spines[net]
            mine = [track for track in self.tracks if track.net == net]
            low = min(track.y - track.width / 2 for track in mine)
            high = max(track.y + track.width / 2 for track in mine)
            if net in ports:
                high = max(high, low + 2.0)
            self.drawing.rect(METAL[3], x0, low, x1, high)
            for track in mine:
                self.drawing.rect(METAL[2], track.start, track.y - track.width / 2, x1, track.y + track.width / 2)
                self.drawing.vias(2, x0, track.y - track.width / 2, x1, track.y + track.width / 2)
            if net in ports:
                self.drawing.rect((METAL[3][0], PIN), x0, high - 1.0, x1, high)
                self.drawing.label(METAL[3][0], net, (x0 + x1) / 2, high - 0.5)
        missing = [port for port in ports if port not in spines]
        if missing:
            raise RuntimeError(f"ports with nothing drawn on them: {', '.join(missing)}")
        return x


def draw_row(drawing, channel, parts, right, bottom, body=None, well=False):
    """Place parts in a row that ends at x = right, above y = bottom; return the row's top."""
    width = sum(part.box[2] - part.box[0] for part in parts) + sum(part.gap for part in parts[:-1])
    down_nets = list(dict.fromkeys(t.net for part in parts for t in part.terminals if not t.up and t.net != body))
    up_nets = list(dict.fromkeys(t.net for part in parts for t in part.terminals if t.up))
    down_nets.sort(key=track_rank)
    up_nets.sort(key=track_rank)
    if body:
        down_nets.append(body)

    # stack the tracks under the parts, the body's lowest
    floor = min(part.bottom for part in parts)
    depth, below = 0.45, {}
    for net in down_nets:
        size = channel.width(net)
        below[net] = (depth + size / 2, size)
        depth += size + TRACK_SPACE
    depth -= TRACK_SPACE
    if body:
        depth = max(depth, below[body][0] + 0.55)
    origin_y = bottom + depth - floor

    # place the parts from the left
    x = right - width
    placed = []
    for part in parts:
        shift = x - part.box[0]
        if part.cell is not None:
            drawing.place(part.cell, shift, origin_y)
        for layer, (x0, y0, x1, y1) in part.extra:
            drawing.rect(layer, x0 + shift, y0 + origin_y, x1 + shift, y1 + origin_y)
        placed.append((part, shift))
        x += part.box[2] - part.box[0] + part.gap

    # stack the tracks over the parts
    ceiling = max(part.top for part in parts) + origin_y
    height, above = 0.45, {}
    for net in up_nets:
        size = channel.width(net)
        above[net] = (ceiling + height + size / 2, size)
        height += size + TRACK_SPACE
    top = ceiling + height - TRACK_SPACE if up_nets else ceiling

    # run each terminal to its track
    starts = {}
    for part, shift in placed:
        for terminal in part.terminals:
            tx, ty = terminal.x + shift, terminal.y + origin_y
            if terminal.up:
                y, _ = above[terminal.net]
                drawing.rect(METAL[1], tx - 0.105, ty, tx + 0.105, y + 0.145)
            else:
                y = origin_y + floor - below[terminal.net][0]
                drawing.rect(METAL[1], tx - 0.105, y - 0.145, tx + 0.105, ty)
            # The tap's own cuts join the body track.
            if terminal.up or terminal.net != body:
                drawing.vias(1, tx - 0.105, y - 0.145, tx + 0.105, y + 0.145, margin=0.01)
            key = (terminal.net, terminal.up)
            starts[key] = min(starts.get(key, tx), tx - 0.3)

    # tap the substrate or the well under the body track
    left, end = right - width, right
    if body:
        y = origin_y + floor - below[body][0]
        starts[(body, False)] = min(starts.get((body, False), left), left - 0.3)
        drawing.rect(ACTIV, left, y - 0.2, end, y + 0.2)
        drawing.rect(METAL[1], left, y - 0.15, end, y + 0.15)
        contacts = int((end - left - 0.3) / 0.4)
        for index in range(contacts):
            cx = left + 0.15 + index * 0.4
            drawing.rect(CONT, cx, y - 0.08, cx + 0.16, y + 0.08)
        drawing.vias(1, left, y - 0.15, end, y + 0.15, margin=0.01)
        if well:
            activ_top = max(part.box[3] for part in parts) + origin_y
            drawing.rect(NWELL, left - 0.6, y - 0.6, end + 0.6, activ_top + 0.4)
        else:
            drawing.rect(PSD, left - 0.03, y - 0.23, end + 0.03, y + 0.23)
            drawing.rect(SUBSTRATE, left, y - 0.2, end, y + 0.2)

    for (net, up), start in starts.items():
        if up:
            y, size = above[net]
        else:
            y, size = origin_y + floor - below[net][0], below[net][1]
        channel.tracks.append(Track(net, y, size, start))
    return top, width


def cap_band(drawing, channel, kit, devices, right, bottom):
    """Capacitors side by side over a strip of their tracks; return the band's top."""
    cells = []
    for device in reversed(devices):
        cell = kit.cell("cmim", w=device.size("w"), l=device.size("l"))
        (mim,) = boxes(cell, MIM)
        if mim[2] - mim[0] < 8.0:
            raise ValueError(f"{device.name}: capacitors narrower than 8 um are not drawn")
        plate = [box for box in boxes(cell, METAL[6]) if overlaps(box, mim)]
        if len(plate) != 1:
            raise RuntimeError(f"{device.name}: the kit's MIM cell has {len(plate)} top-metal plates")
        cells.append((device, cell, mim, plate[0]))
    nets = list(dict.fromkeys(net for device in devices for net in device.nets[::-1]))

    # give each net a track in the strip, the first under the plates
    tracks, y = {}, bottom + 0.5
    for net in reversed(nets):
        tracks[net] = y + 0.5
        y += 1.6
    plates = y + 1.7
    width = sum(mim[2] - mim[0] for _, _, mim, _ in cells) + CAP_GAP * (len(cells) - 1)
    x = right - width - 0.6
    starts = {}
    for device, cell, mim, plate in cells:
        shift = x - mim[0]
        drawing.place(cell, shift, plates - mim[1])
        x0, x1 = mim[0] + shift, mim[2] + shift
        plate_bottom = plates

        # The top plate is the first pin and leaves on the top metal; the
        # bottom plate is the second and leaves on the fifth metal.
        top_net, bottom_net = device.nets[0], device.nets[1]

        # take the bottom plate down on the fifth metal
        bx = x0 + 0.9
        by = tracks[bottom_net]
        drawing.rect(METAL[5], bx - 1.0, by - 0.5, bx + 1.0, plate_bottom - 0.3)
        stack(drawing, bx, by, 5)

        # take the top plate down on the top metal, then through a fifth-metal pad
        tx = plate[2] + shift - 1.0
        ty = tracks[top_net]
        drawing.rect(METAL[6], tx - 1.0, ty - 1.0, tx + 1.0, plate[1] + plates - mim[1] + 1.0)
        drawing.rect(METAL[5], tx - 0.5, ty - 0.5, tx + 0.5, ty + 0.5)
        drawing.vias(5, tx - 0.5, ty - 0.5, tx + 0.5, ty + 0.5, margin=0.04)
        stack(drawing, tx, ty, 5)
        for net, px in ((bottom_net, bx), (top_net, tx)):
            starts[net] = min(starts.get(net, px), px - 0.5)
        x += mim[2] - mim[0] + CAP_GAP
    for net, y in tracks.items():
        channel.tracks.append(Track(net, y, channel.width(net, cap=True), starts[net]))
    return plates + max(mim[3] - mim[1] for _, _, mim, _ in cells) + 0.6, width + 1.2


def stack(drawing, x, y, level):
    """Pads and cuts from metal level down to the second metal at (x, y)."""
    for metal in range(level - 1, 1, -1):
        drawing.rect(METAL[metal], x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        drawing.vias(metal, x - 0.35, y - 0.35, x + 0.35, y + 0.35, margin=0.0)


def wrap(parts, width):
    """Split parts into rows no wider than width."""
    rows, row, used = [], [], 0.0
    for part in parts:
        size = part.box[2] - part.box[0] + part.gap
        if row and used + size > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(part)
        used += size
    return rows + [row] if row else rows


def plan_rows(kit, devices, log):
    """The rows of MOS parts: [(parts, body net, in a well)]."""
    rows = []
    rf = [device for device in devices if device.kind in ("nmos", "pmos") and device.rf]
    for kind, body in dict.fromkeys((device.kind, device.nets[3]) for device in rf):
        groups = {}
        for device in rf:
            if device.kind == kind and device.nets[3] == body:
                groups.setdefault(device.group, []).append(device)
        matched = [group for group in CENTROID[kind] if group in groups]
        apart = [group for group in CENTROID[kind] if group not in groups and any(device.group == group for device in rf)]
        if matched and apart:
            raise ValueError(f"matched groups {' '.join(matched + apart)} sit on more than one body net")
        beside = [group for group in groups if group not in matched]

        # Every other finger has its drain on the left, so that neighbours face
        # each other drain to drain and source to source; a single finger is
        # symmetric, and the drain strips lose half their coupling to the sources.
        def unit(device, name, dummy=False):
            nets = (body, body, body) if dummy else tuple(device.nets[:3])
            return mos_part(kit, kind, device.size("w"), device.size("l"), 1, nets, name, dummy, flip=len(parts) % 2 == 1)

        parts, last = [], None
        if matched:
            order = centroid_order([(group, len(groups[group])) for group in matched])
            pool = {group: list(groups[group]) for group in matched}
            first = groups[order[0]][0]
            parts.append(unit(first, "dummy", True))
            for group in order:
                device = pool[group].pop(0)
                parts.append(unit(device, device.name))
            for group in matched:
                log(f"lna_core: {group} centroid offset {centroid(order, group):+.2f} fingers in {len(order)}")
            log(f"lna_core: {kind} centroid row {' '.join(order)}")
            last = groups[order[-1]][0]
        for group in beside:
            parts.append(unit(groups[group][0], "dummy", True))
            parts += [unit(device, device.name) for device in groups[group]]
            last = groups[group][0]
        parts.append(unit(last, "dummy", True))
        rows.append((parts, body, kind == "pmos"))

    return rows


def is_power(device):
    """A header or footer: both channel ends on supply nets."""
    return bool(SUPPLY.match(device.nets[0]) and SUPPLY.match(device.nets[2]))


def plan_other_rows(kit, devices, band_width):
    """Rows of the MOS that are not RF, by kind and body, split where a PCell grows long."""
    others = {}
    for device in devices:
        others.setdefault((device.kind, device.nets[3]), []).append(device)
    rows = []
    for (kind, body), members in others.items():
        parts = []
        for device in members:
            # Split a finger wider than MAX_FINGER_WIDTH into equal ones; LVS
            # merges the parallel fingers back into the schematic's width.
            total = device.size("w")
            fingers = max(device.fingers, math.ceil(total / MAX_FINGER_WIDTH - 1e-9))
            width = snap(total / fingers)
            if abs(width * fingers - total) > 0.005 * total:
                raise ValueError(f"{device.name}: w={total:g}u does not split into {fingers} fingers on the grid")
            while fingers:
                chunk = min(fingers, MAX_FINGERS)
                parts.append(mos_part(kit, kind, width, device.size("l"), chunk, tuple(device.nets[:3]), device.name))
                fingers -= chunk
        rows += [(row, body, kind == "pmos") for row in wrap(parts, band_width)]
    return rows


def priority(device):
    """Rank a device by the most sensitive RF net that it touches; lower is nearer the channel."""
    ranks = [RF_NETS.index(net) for net in device.nets if net in RF_NETS]
    if all(SUPPLY.match(net) for net in device.nets):
        return len(RF_NETS) + 1
    return min(ranks) if ranks else len(RF_NETS)


def band_width(caps, least):
    """Width of the capacitor bands and the other rows, for a layout near square."""
    area = sum((device.size("w") + CAP_GAP) * (device.size("l") + CAP_MARGIN) for device in caps)
    widest = max((device.size("w") + CAP_GAP for device in caps), default=0.0)
    return max(least, widest, 1.1 * math.sqrt(area))


def plan_caps(devices, width):
    """Capacitors in bands no wider than width, the most sensitive nearest the channel."""
    bands = []
    for device in sorted(devices, key=priority):
        size = device.size("w") + CAP_GAP
        for band in bands:
            if band[1] + size <= width:
                band[0].append(device)
                band[1] += size
                break
        else:
            bands.append([[device], size])
    return [band for band, _ in bands]


def read_core(netlist):
    """The core's ports and the devices to draw, checked."""
    ports, devices = read_subcircuit(netlist, "lna_core")
    for device in devices:
        if device.model in WIRE_LOADS:
            print(f"lna_core: {device.name} is an estimated wire load and is not drawn", flush=True)
    devices = [device for device in devices if device.model not in WIRE_LOADS]
    check_devices(devices)
    ground = [port for port in ports if re.fullmatch(r"VSS", port, re.I)]
    if len(ground) != 1:
        raise ValueError("the core needs exactly one ground port, VSS, to tap the substrate")
    for device in devices:
        if device.kind == "nmos" and device.nets[3] != ground[0]:
            raise ValueError(f"{device.name}: NMOS bodies must be the substrate, {ground[0]}")
    return ports, devices


def draw(ports, devices, pcells, width=None, log=lambda text: None):
    """The core drawn with bands of the given width (None: from the capacitor area)."""
    drawing = Drawing("lna_core")
    kit = Kit(pcells, drawing.library)
    channel = Channel(drawing)
    mos = [device for device in devices if device.kind in ("nmos", "pmos") and not device.rf]
    resistors = sorted((device for device in devices if device.kind in ("rppd", "rsil")), key=lambda device: device.group == FEEDBACK)
    caps = [device for device in devices if device.kind == "cmim"]

    # order the bands from the bottom up: RF rows, resistors, switches,
    # capacitors (coupling first, decoupling last), then the header and footer
    bands = [("row", row) for row in plan_rows(kit, devices, log)]
    ladder = [resistor_part(kit, device.kind, device) for device in reversed(resistors)]
    widths = [sum(part.box[2] - part.box[0] + part.gap for part in band[1][0]) for band in bands]
    drawing.least = max(widths + [part.box[2] - part.box[0] + part.gap for part in ladder])
    drawing.width = max(drawing.least, width) if width else band_width(caps, drawing.least)
    log(f"lna_core: bands {drawing.width:.1f} um wide")

    # RF goes at the channel end of the first resistor row
    bands += [("row", (row[::-1], None, False)) for row in wrap(ladder, drawing.width)]
    bands += [("row", row) for row in plan_other_rows(kit, [device for device in mos if not is_power(device)], drawing.width)]
    bands += [("caps", band) for band in plan_caps(caps, drawing.width)]
    bands += [("row", row) for row in plan_other_rows(kit, [device for device in mos if is_power(device)], drawing.width)]

    # draw them right-aligned to the channel
    right, y = 0.0, 0.0
    for kind, band in bands:
        if kind == "row":
            parts, body, well = band
            top, used = draw_row(drawing, channel, parts, right, y, body, well)
            log(f"lna_core: row of {len(parts)} parts, {used:.1f} um wide")
        else:
            top, used = cap_band(drawing, channel, kit, band, right, y)
            log(f"lna_core: capacitors {' '.join(device.name for device in band)}, {used:.1f} um wide")
        y = top + BAND_GAP
    channel.finish(right + 1.5, ports)
    return drawing


def extent(drawing):
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    return x1 - x0, y1 - y0


def build(netlist, out, pcells):
    ports, devices = read_core(netlist)
    print(f"lna_core: {len(devices)} devices, ports {' '.join(ports)}", flush=True)

    # try band widths from the widest RF row up, and keep the squarest outline
    first = draw(ports, devices, pcells)
    candidates = [first.least + step * WIDTH_STEP for step in range(int(3 * first.width / WIDTH_STEP))]
    scores = []
    for width in candidates:
        sizes = extent(draw(ports, devices, pcells, width))
        scores.append((max(sizes), sizes[0] * sizes[1], width))
    best = min(scores)[2]

    # draw the chosen one and report it
    drawing = draw(ports, devices, pcells, best, log=lambda text: print(text, flush=True))
    width, height = extent(drawing)
    print(f"lna_core: {width:.1f} x {height:.1f} um, {width * height:.0f} um2", flush=True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    print(f"lna_core: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw lna_core from its schematic.")
    parser.add_argument("--netlist", default=str(ROOT / "ip" / "lna_core.sp"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "lna_core.gds"))
    parser.add_argument("--pcells", default=str(ROOT / "build" / "layout" / "pcells"))
    args = parser.parse_args(argv)
    build(args.netlist, args.out, args.pcells)


if __name__ == "__main__":
    main()
