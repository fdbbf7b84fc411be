"""Devices of one subcircuit in a SPICE netlist"""

import pathlib
import re
from dataclasses import dataclass

# kit subcircuits by kind
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim", "cparasitic"}
NESTING = 8
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """The netlist is missing, garbled or lacks the subcircuit."""


@dataclass(frozen=True)
class Device:
    """A leaf device: its kind (mos, resistor, capacitor, inductor or unknown), model and nets, all lower case.

    A MOS's nets are drain, gate, source and body; a resistor's or capacitor's are its two ends.
    """

    kind: str
    model: str
    nets: tuple
    params: tuple = ()

    def param(self, name):
        """Return a numeric parameter (w, l, ...) as a float, or None when it is not given as a number."""
        return number(dict(self.params).get(name, ""))

    def describe(self):
        if self.kind == "mos":
            terminals = ", ".join(f"{label} {net}" for label, net in zip(("drain", "gate", "source", "body"), self.nets))
        else:
            terminals = " ".join(self.nets)
        return f"{self.model} {terminals}"


def number(text):
    """Return a SPICE number such as 0.13u or 130.00n as a float, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2], 1.0)


def logical_lines(path):
    """Return (line number, text) of each statement, lower case, with continuations joined and comments dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    statements = []
    for line, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise NetlistError(f"{path} line {line} continues nothing")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
            continue
        statements.append((line, text))
    return statements


def sections(path):
    """Return ({name: (ports, [(line number, statement)])} of every subcircuit, [statements outside them])."""
    found, top, current = {}, [], None
    for line, text in logical_lines(path):
        words = text.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {line} opens {words[1] if len(words) > 1 else 'a subcircuit'} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {line} is a .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {line} ends no subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((line, text))
        else:
            top.append((line, text))
    if current is not None:
        raise NetlistError(f"{path} ends inside the subcircuit {current}")
    return found, top


def subcircuits(path):
    """Return {name: (ports, [(line number, statement)])} of every subcircuit in the file."""
    return sections(path)[0]


def split(path, line, text):
    """Return (name, nets, model, params) of an element line."""
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    params = tuple(tuple(word.split("=", 1)) for word in words[1 + len(positional):] if "=" in word)
    letter = words[0][0]
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"{path} line {line} is not an instance: '{text[:80]}'")
        return words[0], positional[:-1], positional[-1], params
    if letter in "rcl":
        if len(positional) < 2:
            raise NetlistError(f"{path} line {line} has fewer than two nets: '{text[:80]}'")
        return words[0], positional[:2], letter, params
    return words[0], positional, letter, params


def _flatten(path, table, name, nets, prefix, devices, depth):
    if depth > NESTING:
        raise NetlistError(f"{path} nests subcircuits deeper than {NESTING} levels under {prefix}")
    ports, body = table[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{path}: {prefix or name} gives {len(nets)} nets to {name}, which has {len(ports)} ports")
    outer = dict(zip(ports, nets))

    def net(local):
        if local == "0" or local in outer:
            return outer.get(local, local)
        return f"{prefix}{local}" if prefix else local

    for line, text in body:
        if text.startswith("."):
            continue
        element, element_nets, model, params = split(path, line, text)
        element_nets = [net(local) for local in element_nets]
        full_name = f"{prefix}{element}"
        if element[0] == "x" and model in table:
            _flatten(path, table, model, element_nets, f"{full_name}.", devices, depth + 1)
            continue
        if model in MOS_MODELS:
            if len(element_nets) != 4:
                raise NetlistError(f"{path} line {line}: the MOS {element} has {len(element_nets)} nets, not 4")
            kind = "mos"
        elif model in RESISTOR_MODELS or model == "r":
            kind, element_nets = "resistor", element_nets[:2]
        elif model in CAPACITOR_MODELS or model == "c":
            kind, element_nets = "capacitor", element_nets[:2]
        elif model == "l":
            kind = "inductor"
        else:
            kind = "unknown"
        if full_name in devices:
            raise NetlistError(f"{path} line {line}: {full_name} appears twice")
        devices[full_name] = Device(kind, model, tuple(element_nets), params)


def read_devices(path, cell):
    """Return {instance path inside cell: Device}, with the cell's own subcircuits flattened.

    Paths are as ngspice names them below the cell's instance (xmn2_01, xunit.xm), and the
    nets are the cell's own, with a subcircuit's inner nets prefixed by its instance path.
    """
    table = subcircuits(path)
    cell = cell.lower()
    if cell not in table:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    ports = table[cell][0]
    devices = {}
    _flatten(path, table, cell, ports, "", devices, 0)
    if not devices:
        raise NetlistError(f"{path}: the subcircuit {cell} holds no devices")
    return devices
