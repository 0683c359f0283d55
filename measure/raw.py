# ==============================================================================
# raw.py : ngspice raw file reader
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from .signals import MeasureError


class RawError(MeasureError):
    pass


HEADER_LINE = re.compile(rb"^[A-Za-z][A-Za-z. ]*:")


# ==============================================================================
# Plot
# ==============================================================================

class Plot:
    def __init__(self, title, plotname, flags, names, kinds, columns):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.is_complex = "complex" in flags
        self._columns = columns
        self._index = {}
        for position, name in enumerate(names):
            self._index.setdefault(name.lower(), position)

    @property
    def points(self):
        return len(self._columns[0])

    @property
    def time(self):
        return self._columns[0].copy()

    def vector(self, name):
        position = self._index.get(str(name).lower())
        if position is None:
            shown = ", ".join(self.names[:8])
            if len(self.names) > 8:
                shown += f", ... ({len(self.names)} in all)"
            raise RawError(f"no vector '{name}' in plot '{self.plotname}'; "
                           f"available: {shown}")
        return self._columns[position].copy()


class RawFile:
    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    @property
    def last(self):
        return self.plots[-1]

    @property
    def names(self):
        return self.last.names

    @property
    def plotname(self):
        return self.last.plotname

    @property
    def time(self):
        return self.last.time

    def vector(self, name):
        return self.last.vector(name)


# ==============================================================================
# Header
# ==============================================================================

def _header_int(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}: header '{key}' is not an integer: '{text}'") from None


def _parse_header(data, position, path):
    fields = {}
    names = []
    kinds = []
    variables = None

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before a 'Binary:' or 'Values:' line")
        line = data[position:end].rstrip(b"\r").decode("utf-8", errors="replace")
        position = end + 1

        if variables is not None and len(names) < variables:
            tokens = line.split()
            if len(tokens) < 3 or tokens[0] != str(len(names)):
                raise RawError(f"{path}: variable line {len(names)} cannot be parsed: '{line}'")
            names.append(tokens[1])
            kinds.append(tokens[2])
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line cannot be parsed: '{line}'")
        key = key.strip()
        value = value.strip()

        if key == "Variables":
            variables = _header_int(fields, "No. Variables", path)
            if variables < 1:
                raise RawError(f"{path}: header gives {variables} variables")
            continue
        if key in ("Binary", "Values"):
            if variables is None or len(names) < variables:
                raise RawError(f"{path}: '{key}:' comes before the variable list is complete")
            break
        fields[key] = value

    points = _header_int(fields, "No. Points", path)
    if points < 0:
        raise RawError(f"{path}: header gives {points} points")
    if "Plotname" not in fields:
        raise RawError(f"{path}: header has no 'Plotname' line")

    flags = fields.get("Flags", "").lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: header flags must say real or complex: '{fields.get('Flags', '')}'")

    header = {
        "title": fields.get("Title", ""),
        "plotname": fields["Plotname"],
        "flags": flags,
        "names": names,
        "kinds": kinds,
        "points": points,
        "binary": key == "Binary",
    }
    return header, position


# ==============================================================================
# Data sections
# ==============================================================================

def _read_binary(data, position, header, path):
    width = 2 if "complex" in header["flags"] else 1
    count = len(header["names"])
    points = header["points"]
    needed = points * count * width * 8
    available = len(data) - position

    if available < needed:
        whole, part = divmod(available, count * width * 8)
        detail = f"{whole} whole points" + (f" and a partial point of {part} bytes" if part else "")
        raise RawError(f"{path}: binary data of plot '{header['plotname']}' is truncated: "
                       f"header says {points} points of {count} variables, file holds {detail}")

    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + needed


def _ascii_value(token, path, point, is_complex):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: value '{token}' at point {point} cannot be parsed") from None


def _read_ascii(data, position, header, path):
    is_complex = "complex" in header["flags"]
    count = len(header["names"])
    points = header["points"]

    # Values run up to the next plot's header or the end of the file
    end = position
    while end < len(data):
        line_end = data.find(b"\n", end)
        line_end = len(data) if line_end < 0 else line_end + 1
        if HEADER_LINE.match(data[end:line_end]):
            break
        end = line_end
    section = data[position:end].decode("ascii", errors="replace")

    tokens = section.split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        whole, part = divmod(len(tokens), count + 1)
        detail = f"{whole} whole points" + (f" and a partial point of {part} fields" if part else "")
        raise RawError(f"{path}: ascii data of plot '{header['plotname']}' is truncated: "
                       f"header says {points} points of {count} variables, file holds {detail}")
    if len(tokens) > expected:
        raise RawError(f"{path}: ascii data of plot '{header['plotname']}' holds "
                       f"{len(tokens) - expected} fields more than its {points} points")

    # ngspice ends every value line with a newline, so a file cut inside the
    # last number still parses unless this is checked
    if points and not section.rstrip(" \t").endswith("\n"):
        raise RawError(f"{path}: ascii data of plot '{header['plotname']}' ends inside a value")

    numbers = [str(point) for point in range(points)]
    labels = tokens[0:expected:count + 1]
    if labels != numbers:
        point = next(point for point in range(points) if labels[point] != numbers[point])
        raise RawError(f"{path}: point {point} is numbered '{labels[point]}'")

    values = np.empty((points, count), dtype=complex if is_complex else float)
    for column in range(count):
        fields = tokens[column + 1:expected:count + 1]
        if is_complex:
            values[:, column] = [_ascii_value(token, path, point, True)
                                 for point, token in enumerate(fields)]
            continue
        try:
            values[:, column] = np.array(fields, dtype=float)
        except ValueError:
            for point, token in enumerate(fields):
                _ascii_value(token, path, point, False)
            raise
    return values, end


# ==============================================================================
# Reader
# ==============================================================================

def _make_plot(values, header, path):
    finite = np.isfinite(values)
    if not finite.all():
        point, column = np.argwhere(~finite)[0]
        raise RawError(f"{path}: non-finite value in '{header['names'][column]}' "
                       f"at point {point} of plot '{header['plotname']}'")

    columns = [np.ascontiguousarray(values[:, column]) for column in range(values.shape[1])]

    # The scale of an AC plot is stored complex with a zero imaginary part
    if np.iscomplexobj(columns[0]) and not np.any(columns[0].imag):
        columns[0] = np.ascontiguousarray(columns[0].real)

    return Plot(header["title"], header["plotname"], header["flags"],
                header["names"], header["kinds"], columns)


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawError(f"{path}: raw file cannot be read: {error.strerror}") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not HEADER_LINE.match(data[position:position + 64]):
            raise RawError(f"{path}: {len(data) - position} bytes after plot {len(plots)} "
                           f"do not start a plot header")
        header, position = _parse_header(data, position, path)
        if header["binary"]:
            values, position = _read_binary(data, position, header, path)
        else:
            values, position = _read_ascii(data, position, header, path)
        plots.append(_make_plot(values, header, path))

    return RawFile(path, plots)
