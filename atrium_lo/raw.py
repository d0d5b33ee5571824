# ============================================================================
# raw.py  strict reader for ngspice raw files
# ============================================================================
"""Reads the binary and ASCII raw files that ngspice writes.

Every plot in the file is returned. A header that does not parse, a count
that disagrees with the data, or a value that is not a finite number raises
RawError, so a truncated or garbled file can never pass as a short run.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"plot '{self.name}' has no vector '{name}'; it has {', '.join(self.vectors)}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def _header(data, start):
    fields = {}
    names = []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("header ends before its data section")
        line = data[position:end].decode("ascii", errors="strict").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"unreadable header line '{line}'")
        fields[key.strip().lower()] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"header has no '{key}' line")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError as error:
        raise RawError(f"header counts do not parse: {error}") from None
    if count < 1 or points < 1:
        raise RawError(f"header gives {count} variables and {points} points")

    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("variable list is cut short")
        words = data[position:end].decode("ascii").split()
        position = end + 1
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"variable line {index} is garbled: {' '.join(words)}")
        names.append(words[1].lower())

    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("no Binary: or Values: line")
    marker = data[position:end].decode("ascii").strip()
    if marker not in ("Binary:", "Values:"):
        raise RawError(f"expected Binary: or Values:, found '{marker}'")
    return fields, names, points, marker, end + 1


# ----------------------------------------------------------------------------
# Data sections
# ----------------------------------------------------------------------------
def _binary(data, position, names, points, complex_values):
    width = 16 if complex_values else 8
    size = len(names) * points * width
    if len(data) - position < size:
        raise RawError(f"binary data is truncated: {len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, len(names))
    return table, position + size


def _ascii(data, position, names, points, complex_values):
    lines = data[position:].decode("ascii").split("\n")
    table = np.empty((points, len(names)), dtype=complex if complex_values else float)
    row = 0
    for point in range(points):
        for index in range(len(names)):
            while row < len(lines) and not lines[row].strip():
                row += 1
            if row >= len(lines):
                raise RawError(f"ASCII data is truncated at point {point}")
            line = lines[row]
            row += 1
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"ASCII point {point} is garbled: '{line.strip()}'")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"ASCII value is garbled: '{line.strip()}'")
            try:
                parts = [float(part) for part in words[0].split(",")]
            except ValueError:
                raise RawError(f"ASCII value is not a number: '{words[0]}'") from None
            table[point, index] = complex(*parts) if complex_values else parts[0]
    consumed = len("\n".join(lines[:row]).encode("ascii")) + (1 if row < len(lines) else 0)
    return table, position + consumed


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def read_all(path):
    """Every plot of a raw file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} does not exist")
    data = path.read_bytes()
    if not data:
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data) and data[position:].strip():
        try:
            fields, names, points, marker, position = _header(data, position)
        except UnicodeDecodeError:
            raise RawError(f"{path}: header holds bytes that are not text") from None
        complex_values = "complex" in fields["flags"].lower()
        reader = _binary if marker == "Binary:" else _ascii
        table, position = reader(data, position, names, points, complex_values)
        if not np.all(np.isfinite(table)):
            raise RawError(f"{path}: plot '{fields['plotname']}' holds values that are not finite")
        plot = Plot(fields.get("title", ""), fields["plotname"], fields["flags"])
        for index, name in enumerate(names):
            plot.vectors[name] = table[:, index].copy()
        plots.append(plot)
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots


def read(path, plotname=None):
    """One plot: the last of the file, or the last whose name starts with plotname."""
    plots = read_all(path)
    if plotname:
        plots = [plot for plot in plots if plot.name.lower().startswith(plotname.lower())]
        if not plots:
            raise RawError(f"raw file {path} has no plot named '{plotname}'")
    plot = plots[-1]
    if "time" in plot:
        time = plot["time"].real
        if np.any(np.diff(time) < 0):
            raise RawError(f"raw file {path}: time does not rise monotonically")
    return plot
