"""ngspice raw files"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    """A raw file that is cut short, garbled or not a raw file at all."""


class MissingVector(KeyError):
    """A vector that the plot does not hold."""

    def __str__(self):
        return str(self.args[0])


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    kinds: list
    vectors: dict = field(repr=False)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            shown = ", ".join(self.names[:12]) + (" ..." if len(self.names) > 12 else "")
            raise MissingVector(f"no vector {name!r} in plot {self.name!r} (it holds {shown})")
        return self.vectors[key]

    def _key(self, name):
        wanted = name.lower()
        spellings = [wanted, f"v({wanted})"]
        if match := re.fullmatch(r"i\((\w+)\)", wanted):
            spellings.append(f"{match[1]}#branch")
        for spelling in spellings:
            for key in self.names:
                if key.lower() == spelling:
                    return key
        return None


def read(path):
    """Every plot in the file, in order."""
    data = Path(path).read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    return plots


def read_plot(path, kind=None):
    """The last plot of the file, or the last whose name starts with kind (such as "transient" or "ac")."""
    plots = read(path)
    chosen = [plot for plot in plots if kind is None or plot.name.lower().startswith(kind.lower())]
    if not chosen:
        raise RawFileError(f"{path}: no {kind} plot among {[plot.name for plot in plots]}")
    return chosen[-1]


def _read_plot(data, offset, path):
    header = {}
    names, kinds = [], []

    # Read the text header up to the data marker
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header cut short")
        line = _text(data[offset:end], path).rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                words = _text(data[offset:end], path).split()
                offset = end + 1
                if len(words) < 3 or words[0] != str(index):
                    raise RawFileError(f"{path}: variable {index} is garbled: {' '.join(words)[:60]!r}")
                names.append(words[1])
                kinds.append(words[2])
        else:
            header[key] = value.strip()

    # Check the header before trusting its counts
    missing = [key for key in HEADER_KEYS[2:] if key not in header]
    if missing or not names:
        raise RawFileError(f"{path}: header lacks {', '.join(missing) or 'variables'}")
    variables, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if points == 0:
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds no points")
    flags = header["flags"].lower()
    width = 2 if "complex" in flags else 1

    if line == "Binary:":
        size = points * variables * width * 8
        if len(data) - offset < size:
            raise RawFileError(f"{path}: cut short, {len(data) - offset} of {size} data bytes")
        table = np.frombuffer(data, "<f8", points * variables * width, offset).reshape(points, variables * width)
        offset += size
        if offset < len(data) and not data.startswith(b"Title:", offset):
            raise RawFileError(f"{path}: {len(data) - offset} bytes of garbage after the data")
    else:
        table, offset = _ascii_values(data, offset, points, variables, width, path)

    if width == 2:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    plot = Plot(header.get("title", ""), header["plotname"], flags, names, kinds, vectors)
    _check_values(plot, path)
    return plot, offset


def _ascii_values(data, offset, points, variables, width, path):
    end = data.find(b"Title:", offset)
    end = len(data) if end < 0 else end
    words = _text(data[offset:end], path).split()
    table = np.empty((points, variables * width))
    position = 0
    try:
        for point in range(points):
            if words[position] != str(point):
                raise RawFileError(f"{path}: point {point} is garbled at {words[position][:30]!r}")
            position += 1
            for variable in range(variables):
                parts = words[position].split(",")
                position += 1
                if len(parts) != width:
                    raise RawFileError(f"{path}: point {point} variable {variable} is garbled: {words[position - 1][:40]!r}")
                table[point, variable * width:(variable + 1) * width] = [float(part) for part in parts]
    except IndexError:
        raise RawFileError(f"{path}: cut short in point {point} of {points}") from None
    except ValueError as error:
        raise RawFileError(f"{path}: garbled number in point {point}: {error}") from None
    if position != len(words):
        raise RawFileError(f"{path}: {len(words) - position} stray words after the last point")
    return table, end


def _check_values(plot, path):
    """Catch data that decoded but cannot be a simulator's output."""
    for name, vector in plot.vectors.items():
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{path}: vector {name} holds values that are not finite")
    scale = plot.scale.real
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        raise RawFileError(f"{path}: the scale {plot.names[0]} of plot {plot.name!r} runs backwards, so the data is garbled")


def _count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: {key} is missing or not a number") from None
    if count < 0:
        raise RawFileError(f"{path}: {key} is negative")
    return count


def _text(raw, path):
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: binary bytes where the header should be text") from None
