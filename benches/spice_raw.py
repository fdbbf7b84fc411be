"""ngspice ASCII raw files"""

import pathlib

import numpy as np


class RawError(Exception):
    """The raw file is missing, garbled or incomplete."""


class Plot:
    """One plot of a raw file: its name, vector names in file order, and a points-by-vectors array."""

    def __init__(self, name, names, values):
        self.name = name
        self.names = names
        self.values = values

    def _index(self, name):
        # ngspice writes a vector made by let as v(name) or i(name)
        wanted = name.lower()
        for index, entry in enumerate(self.names):
            entry = entry.lower()
            if entry == wanted or entry[:2] in ("v(", "i(") and entry.endswith(")") and entry[2:-1] == wanted:
                return index
        return None

    def __contains__(self, name):
        return self._index(name) is not None

    def __getitem__(self, name):
        index = self._index(name)
        if index is None:
            raise RawError(f"the plot '{self.name}' has no vector {name}")
        return self.values[:, index]

    @property
    def scale(self):
        return self.values[:, 0].real


def read(path):
    """Return every plot of an ASCII raw file written by ngspice's write command."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    plots, position = [], 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = _read_plot(path, lines, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} is empty")
    return plots


def _read_plot(path, lines, position):
    # read the header
    header = {}
    while position < len(lines) and lines[position].strip() != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip().lower()] = value.strip()
        position += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        plotname = header["plotname"]
        flags = header["flags"].lower()
    except (KeyError, ValueError):
        raise RawError(f"{path} has no complete plot header before line {position + 1}") from None
    if position >= len(lines) or count < 1:
        raise RawError(f"{path} plot '{plotname}' lists no variables")
    complex_values = "complex" in flags

    # read the vector names; a name may hold spaces, so split on tabs
    names = []
    for offset in range(1, count + 1):
        if position + offset >= len(lines):
            raise RawError(f"{path} ends inside the variable list of '{plotname}'")
        fields = [field for field in lines[position + offset].split("\t") if field.strip()]
        if len(fields) < 3 or not fields[0].strip().isdigit() or int(fields[0]) != offset - 1:
            raise RawError(f"{path} line {position + offset + 1} is not variable {offset - 1} of '{plotname}'")
        names.append(fields[1].strip())
    position += count + 1
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise RawError(f"{path} has no values for '{plotname}'")
    position += 1

    # read the values, point by point
    values = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for index in range(count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise RawError(f"{path} ends at point {point} of {points} in '{plotname}'")
            words = lines[position].split()
            if index == 0:
                if len(words) != 2 or not words[0].isdigit() or int(words[0]) != point:
                    raise RawError(f"{path} line {position + 1} does not start point {point} of '{plotname}'")
                word = words[1]
            elif len(words) == 1:
                word = words[0]
            else:
                raise RawError(f"{path} line {position + 1} is not one value")
            try:
                if complex_values:
                    real, imaginary = word.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(word)
            except ValueError:
                raise RawError(f"{path} line {position + 1} is not numeric: {lines[position][:80]}") from None
            position += 1
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path} plot '{plotname}' holds NaN or infinite values")
    return Plot(plotname, names, values), position


def find(plots, name):
    """Return the one plot whose name starts with the given words."""
    found = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(found) != 1:
        raise RawError(f"{len(found)} plots named '{name}' in the raw file, not one")
    return found[0]


def at(plot, frequency, vector, tolerance=1e-6):
    """Return a vector's value at a point of the scale, which must be one of the swept points."""
    scale = plot.scale
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > tolerance * frequency:
        raise RawError(f"the plot '{plot.name}' has no point at {frequency:g}")
    return plot[vector][index]
