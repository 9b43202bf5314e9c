"""Reads ngspice raw files (binary or ASCII), the waveforms every bench measures.

A raw file holds one or more plots. Each starts with a text header (Title, Date,
Plotname, Flags, No. Variables, No. Points, Variables) and then its data,
either 'Binary:' with No. Points rows of No. Variables doubles (two for a
complex plot), or 'Values:' in text. A file that ends before its header says
it should is an error, never a short waveform.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is missing, cut short or not an ngspice raw file."""


@dataclasses.dataclass
class Plot:
    name: str
    names: list
    data: np.ndarray  # shape (points, variables); complex for complex plots

    def __getitem__(self, name):
        key = name.lower()
        for index, one in enumerate(self.names):
            if one.lower() == key:
                return self.data[:, index]
        raise KeyError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.names[:8])}")

    def __contains__(self, name):
        return name.lower() in (one.lower() for one in self.names)

    @property
    def time(self):
        return self.data[:, 0].real


def read(path):
    """Every plot in the raw file at path, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, at = [], 0
    while at < len(blob):
        if not blob[at:].strip():
            break
        plot, at = _plot(blob, at, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last(path):
    """The last plot of the file (the transient, where an operating point came first)."""
    return read(path)[-1]


def _plot(blob, at, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = blob[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        if line.strip() in ("Binary:", "Values:"):
            kind = line.strip()
            break
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", at)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = blob[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: unreadable variable line {' '.join(words)!r}")
                names.append(words[1])
        elif key:
            header[key] = value.strip()
    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, header says {count}")
    complex_ = "complex" in header.get("flags", "").lower()
    if kind == "Binary:":
        width = 16 if complex_ else 8
        size = points * count * width
        if len(blob) - at < size:
            raise RawError(f"{path}: data cut short: {len(blob) - at} of {size} bytes")
        data = np.frombuffer(blob, dtype="<f8", count=points * count * (2 if complex_ else 1), offset=at)
        data = data.reshape(points, count, 2) @ np.array([1, 1j]) if complex_ else data.reshape(points, count)
        at += size
    else:
        data, at = _values(blob, at, points, count, complex_, path)
    return Plot(header.get("plotname", ""), names, np.array(data)), at


def _values(blob, at, points, count, complex_, path):
    rows = []
    text = blob[at:].decode("latin-1")
    lines = text.split("\n")
    used = 0
    for _ in range(points):
        row = []
        for index in range(count):
            while used < len(lines) and not lines[used].strip():
                used += 1
            if used >= len(lines):
                raise RawError(f"{path}: values cut short at point {len(rows)}")
            words = lines[used].split()
            used += 1
            word = words[-1] if index else words[1] if len(words) > 1 else ""
            try:
                row.append(complex(*map(float, word.split(","))) if complex_ else float(word))
            except ValueError:
                raise RawError(f"{path}: unreadable value {lines[used - 1]!r}") from None
        rows.append(row)
    consumed = len("\n".join(lines[:used])) + 1
    return np.array(rows, dtype=complex if complex_ else float).reshape(points, count), at + consumed


def _count(header, key, path):
    value = header.get(key)
    if value is None or not re.fullmatch(r"\d+", value):
        raise RawError(f"{path}: header has no usable '{key}'")
    return int(value)
