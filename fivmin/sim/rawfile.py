# ngspice raw files
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
VARIABLE_LINE = re.compile(r"\s*(\d+)\s+(\S+)\s+(\S+)(?:\s.*)?")
MAX_HEADER_LINE = 4096


class RawError(Exception):
    """A raw file is missing, damaged or lacks a requested vector."""


@dataclass
class Plot:
    """One plot of a raw file: its header and a vector per variable."""
    title: str
    name: str
    flags: str
    variables: list  # [(name, type), ...] in file order
    data: dict = field(repr=False)  # name -> array, names as written

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    @property
    def points(self):
        return len(self.data[self.variables[0][0]]) if self.variables else 0

    def _index(self, name):
        """File position of the first variable called name (any case)."""
        wanted = str(name).lower()
        for index, (variable, _) in enumerate(self.variables):
            if variable.lower() == wanted:
                return index
        available = ", ".join(variable for variable, _ in self.variables)
        raise RawError(f"plot {self.name!r} has no vector {name!r}; available: {available}")

    def vector(self, name):
        """The vector called name (case-insensitive, exact otherwise)."""
        index = self._index(name)
        return self.data[self.variables[index][0]]


def _read_line(blob, position, where):
    end = blob.find(b"\n", position, position + MAX_HEADER_LINE)
    if end < 0:
        raise RawError(f"{where}: header line at byte {position} is unterminated or too long")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, where):
    text = header[key]
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{where}: header line '{key}' = {text!r} is not a whole number") from None
    if value < 0:
        raise RawError(f"{where}: header line '{key}' = {value} is negative")
    return value


def _read_plot(blob, position, where):
    """Parse one plot starting at position; return it and the end position."""
    header = {}
    while True:
        line, position = _read_line(blob, position, where)
        if line.strip() == "Variables:":
            break
        if line.strip() in ("Binary:", "Values:"):
            raise RawError(f"{where}: '{line.strip()}' before the 'Variables:' list")
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawError(f"{where}: unparsable header line {line!r}")
        header[key.strip().lower()] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RawError(f"{where}: header line(s) missing: {', '.join(missing)}")
    variable_count = _count(header, "no. variables", where)
    point_count = _count(header, "no. points", where)
    flags = header["flags"]
    words = flags.lower().split()
    if "complex" in words:
        width = 2
    elif "real" in words:
        width = 1
    else:
        raise RawError(f"{where}: flags {flags!r} say neither real nor complex")

    variables = []
    while True:
        line, position = _read_line(blob, position, where)
        if line.strip() == "Binary:":
            break
        if line.strip() == "Values:":
            raise RawError(f"{where}: ASCII raw file; write it with 'set filetype=binary'")
        match = VARIABLE_LINE.fullmatch(line)
        if not match:
            raise RawError(f"{where}: unparsable variable line {line!r}")
        index, name, kind = int(match.group(1)), match.group(2), match.group(3)
        if index != len(variables):
            raise RawError(f"{where}: variable {name!r} has index {index}, expected {len(variables)}")
        variables.append((name, kind))

    if not variables:
        raise RawError(f"{where}: no variables listed")
    if len(variables) != variable_count:
        raise RawError(f"{where}: header says {variable_count} variables but {len(variables)} are listed")

    size = variable_count * point_count * width * 8
    if position + size > len(blob):
        raise RawError(
            f"{where}: cut short: {variable_count} variables x {point_count} points need "
            f"{size} bytes of data, only {len(blob) - position} remain")
    dtype = "<c16" if width == 2 else "<f8"
    table = np.frombuffer(blob, dtype=dtype, count=variable_count * point_count, offset=position)
    table = table.reshape(point_count, variable_count)
    native = np.complex128 if width == 2 else np.float64
    data = {}
    for column, (name, _) in enumerate(variables):
        # ngspice may write one vector twice under one name; the first is kept
        if name not in data:
            data[name] = table[:, column].astype(native, copy=True)
    plot = Plot(title=header["title"], name=header["plotname"], flags=flags, variables=variables, data=data)
    return plot, position + size


def read_raw(path):
    """Every plot of a binary ngspice raw file, in file order.

    The whole file is checked first: a damaged file raises RawError and
    never yields some of its plots.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"raw file missing: {path}") from None
    except OSError as error:
        raise RawError(f"raw file unreadable: {path}: {error}") from None
    if not blob:
        raise RawError(f"raw file empty: {path}")

    plots = []
    position = 0
    while position < len(blob):
        where = f"{path} plot {len(plots) + 1}"
        plot, position = _read_plot(blob, position, where)
        plots.append(plot)
    return plots


def read_vectors(path, names, plot=-1):
    """Named vectors from one plot of a raw file (by default the last)."""
    if isinstance(names, str):
        names = [names]
    plots = read_raw(path)
    try:
        chosen = plots[plot]
    except (IndexError, TypeError):
        raise RawError(f"{path}: no plot {plot!r}; the file holds {len(plots)}") from None
    return {name: chosen.vector(name) for name in names}
