# ============================================================================
# rawfile.py
# Reader for ngspice binary and ASCII raw files
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caspian.errors import MeasurementError


class RawFileError(MeasurementError):
    """A raw file, or a vector in it, that cannot be read whole."""


@dataclass(frozen=True)
class Plot:
    title: str
    name: str
    is_complex: bool
    vectors: dict

    @property
    def names(self):
        return list(self.vectors)

    @property
    def scale(self):
        return next(iter(self.vectors))

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector {name.lower()} "
                               f"(it has {', '.join(self.vectors)})") from None


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None

    plots = []
    position = 0
    while data[position:].strip():
        try:
            plot, position = _plot(data, position)
        except RawFileError as error:
            where = f"after plot {len(plots)} (wrong point count?)" if plots else "plot 1"
            raise RawFileError(f"{path}, {where}: {error}") from None
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path} is empty")
    return plots


def find_plot(plots, scale, is_complex=None):
    """The one plot whose scale vector is `scale` (time, frequency)."""
    found = [plot for plot in plots
             if plot.scale == scale and (is_complex is None or plot.is_complex == is_complex)]
    if len(found) != 1:
        kind = {None: "", True: "complex ", False: "real "}[is_complex]
        raise RawFileError(f"expected one {kind}plot over {scale}, found {len(found)}")
    return found[0]


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _line(data, position, where="header"):
    if position >= len(data):
        raise RawFileError(f"truncated: file ends inside the {where}")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"non-text bytes in the {where}") from None
    return text, end + 1


def _count(fields, key):
    try:
        value = int(fields[key])
    except KeyError:
        raise RawFileError(f"header has no '{key.title()}' line") from None
    except ValueError:
        raise RawFileError(f"'{key.title()}' is not a count: {fields[key]!r}") from None
    if value < 1:
        raise RawFileError(f"'{key.title()}' is {value}")
    return value


def _plot(data, position):
    fields = {}
    while True:
        text, position = _line(data, position)
        key, colon, value = text.partition(":")
        if not colon or not key or not key[0].isalpha():
            raise RawFileError(f"garbled header line {text[:60]!r}")
        key = key.strip().lower()
        if key in ("variables", "binary", "values"):
            break
        fields[key] = value.strip()

    if "plotname" not in fields:
        raise RawFileError("header has no 'Plotname' line")
    if key != "variables":
        raise RawFileError(f"'{key.capitalize()}:' comes before 'Variables:'")
    flags = fields.get("flags", "").lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"flags {fields.get('flags')!r} must say either real or complex")
    is_complex = "complex" in flags
    variables = _count(fields, "no. variables")
    points = _count(fields, "no. points")

    # Variable table
    names = []
    for index in range(variables):
        text, position = _line(data, position)
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"garbled variable line {text[:60]!r}")
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError("a variable name appears twice")

    text, position = _line(data, position)
    marker = text.strip().lower()
    if marker == "binary:":
        values, position = _binary(data, position, variables, points, is_complex)
    elif marker == "values:":
        values, position = _ascii(data, position, variables, points, is_complex)
    else:
        raise RawFileError(f"expected 'Binary:' or 'Values:' after {variables} variables, got {text[:60]!r}")

    vectors = {}
    for name, column in zip(names, values.T):
        if not np.all(np.isfinite(column)):
            raise RawFileError(f"vector {name} holds a non-finite value")
        vectors[name] = np.array(column)
    return Plot(fields.get("title", ""), fields["plotname"], is_complex, vectors), position


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def _binary(data, position, variables, points, is_complex):
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    if len(data) - position < size:
        raise RawFileError(f"truncated: {points} points need {size} bytes, "
                           f"{len(data) - position} remain")
    values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
    values = values.reshape(points, variables, width)
    values = values[..., 0] + 1j * values[..., 1] if is_complex else values[..., 0]
    return values, position + size


def _number(token, is_complex):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"garbled value {token[:40]!r}") from None


def _ascii(data, position, variables, points, is_complex):
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(variables):
            text = ""
            while not text.strip():
                text, position = _line(data, position, f"values of point {point} of {points}")
            parts = text.split()
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawFileError(f"expected point {point} of {points}, got {text[:60]!r}")
            elif len(parts) != 1 or text[:1] not in " \t":
                raise RawFileError(f"expected value {variable} of point {point}, got {text[:60]!r}")
            values[point, variable] = _number(parts[-1], is_complex)

    # A further point line means the header's count is short.
    rest = data[position:].lstrip()
    if rest[:1].isdigit():
        raise RawFileError(f"more points than the header's {points}")
    return values, len(data) - len(rest)
