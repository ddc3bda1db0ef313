"""ngspice raw files, binary and ASCII, real and complex."""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.complex = "complex" in flags
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.data[:, index]
        raise KeyError(f"no vector {name} in plot '{self.name}'")

    def __contains__(self, name):
        return name.lower() in (known.lower() for known in self.names)

    @property
    def scale(self):
        return self.data[:, 0]


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def read(path):
    """Every plot in the file, in order. Raises RawFileError on anything short or unreadable."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawFileError(f"{path}: empty file")
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(path, blob, position)
        plots.append(plot)
    return plots


def read_plot(path, name=None):
    """The last plot, or the last whose plot name starts with name (such as 'AC' or 'Transient')."""
    plots = read(path)
    chosen = [plot for plot in plots if name is None or plot.name.lower().startswith(name.lower())]
    if not chosen:
        raise RawFileError(f"{path}: no plot named {name}")
    return chosen[-1]


def _read_plot(path, blob, position):
    header, variables, count, points = {}, [], None, None
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header cut off")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: variables before their count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut off")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {' '.join(words)!r}")
                variables.append(words[1])
            continue
        if key in ("binary", "values"):
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        header[key] = value.strip()
        if key == "no. variables":
            count = _integer(path, value)
        elif key == "no. points":
            points = _integer(path, value)
    if count is None or points is None or len(variables) != count:
        raise RawFileError(f"{path}: header lacks its counts or variables")
    flags = header.get("flags", "real").lower().split()
    is_complex = "complex" in flags
    if key == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        if len(blob) - position < size:
            raise RawFileError(f"{path}: binary data cut off ({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * (2 if is_complex else 1), offset=position)
        position += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        data = values.reshape(points, count)
    else:
        data, position = _ascii_values(path, blob, position, points, count, is_complex)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds nan or inf")
    return Plot(header.get("title", ""), header.get("plotname", ""), flags, variables, data), position


def _ascii_values(path, blob, position, points, count, is_complex):
    data = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[position:].decode("latin-1").split("\n")
    row, column, used = -1, 0, 0
    for line in lines:
        used += len(line) + 1
        words = line.split()
        if not words:
            if row == points - 1 and column == count:
                break
            continue
        if column in (0, count):
            if len(words) != 2 or not words[0].isdigit() or int(words[0]) != row + 1:
                raise RawFileError(f"{path}: garbled point line {line.strip()[:60]!r}")
            row, column = row + 1, 0
            words = words[1:]
        data[row, column] = _number(path, words[0], is_complex)
        column += 1
        if row == points - 1 and column == count:
            break
    if row != points - 1 or column != count:
        raise RawFileError(f"{path}: ASCII data cut off at point {row + 1} of {points}")
    return data, position + used


def _number(path, word, is_complex):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: garbled number {word!r}") from None


def _integer(path, word):
    if not re.fullmatch(r"\s*\d+\s*", word):
        raise RawFileError(f"{path}: garbled count {word.strip()!r}")
    return int(word)
