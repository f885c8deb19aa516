"""Reader of ngspice raw files (binary or ASCII, real transient data) and of `name = value` lines."""

import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RawError(ValueError):
    pass


def read_raw(path):
    """{vector name (lower case): numpy array} of the last plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        header, position = _header(data, position)
        names, count, binary = header
        width = len(names)
        if binary:
            size = width * count * 8
            if position + size > len(data):
                raise RawError(f"{path}: the binary data stops short of {count} points")
            values = np.frombuffer(data[position:position + size], dtype="<f8").reshape(count, width)
            position += size
        else:
            values, position = _ascii_values(data, position, count, width, path)
        plots.append(dict(zip(names, values.T.copy())))
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots[-1]


def _header(data, position):
    names, count, flags, variables = [], None, "", None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("the raw file ends inside its header")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            count = int(value)
        elif key == "variables":
            if variables is None:
                raise RawError("the raw file lists variables before their number")
            for _ in range(variables):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise RawError("a variable line of the raw file is garbled")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            if count is None or not names:
                raise RawError("the raw file has data before its header is complete")
            if "complex" in flags:
                raise RawError("complex raw data is not read here")
            return (names, count, key == "binary"), position


def _ascii_values(data, position, count, width, path):
    values = np.empty((count, width))
    tokens = []
    while len(tokens) < count * (width + 1):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").split()
        position = end + 1
        if not line:
            if end >= len(data):
                raise RawError(f"{path}: the ASCII data stops short of {count} points")
            continue
        tokens.extend(line)
    try:
        table = np.array(tokens, dtype=object).reshape(count, width + 1)
        values[:] = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawError(f"{path}: garbled ASCII data ({error})") from None
    return values, position


def figures(text):
    """{name: value} of every `name = number` line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
