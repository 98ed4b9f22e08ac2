"""ngspice raw files"""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not ngspice's."""


class Plot:
    """One analysis of a raw file: its vectors by lower-case name."""

    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            known = ", ".join(sorted(self.vectors)) or "none"
            raise RawError(f"no vector {name} in plot '{self.name}' (it has: {known})") from None

    def names(self):
        return list(self.vectors)


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last(path):
    """The last plot of a raw file, which is the one a bench wrote last."""
    return read(path)[-1]


def _read_plot(path, data, offset):
    if not data.startswith(b"Title:", offset):
        raise RawError(f"{path}: not an ngspice raw file (no 'Title:' at byte {offset})")
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: bad variable line {' '.join(words)!r}")
                variables.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    if "plotname" not in header or not variables:
        raise RawError(f"{path}: header has no plot name or no variables")
    complex_data = "complex" in header.get("flags", "").lower()
    points = _count(path, header, "no. points")
    width = 2 if complex_data else 1
    if key == "binary":
        size = points * len(variables) * width * 8
        if offset + size > len(data):
            raise RawError(f"{path}: binary data cut short ({len(data) - offset} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=points * len(variables) * width, offset=offset)
        offset += size
        table = table.reshape(points, len(variables), width)
    else:
        table, offset = _ascii_values(path, data, offset, points, len(variables), width)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds values that are not finite")
    columns = table[:, :, 0] + 1j * table[:, :, 1] if complex_data else table[:, :, 0]
    vectors = {name: np.array(columns[:, index]) for index, name in enumerate(variables)}
    return Plot(header["plotname"], header.get("flags", ""), vectors), offset


def _count(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None


def _ascii_values(path, data, offset, points, count, width):
    table = np.zeros((points, count, width))
    lines = data[offset:].decode("latin-1").split("\n")
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawError(f"{path}: ASCII data cut short at point {point}")
            words = lines[index].split()
            index += 1
            if variable == 0:
                words = words[1:]
            try:
                numbers = [float(word) for word in ",".join(words).split(",") if word]
            except ValueError:
                raise RawError(f"{path}: bad number in {lines[index - 1]!r}") from None
            if len(numbers) != width:
                raise RawError(f"{path}: expected {width} numbers in {lines[index - 1]!r}")
            table[point, variable] = numbers
    consumed = sum(len(line) + 1 for line in lines[:index])
    return table, offset + consumed
