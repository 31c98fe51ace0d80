"""ngspice raw file reader."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import RawFileError

REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")
OTHER_FIELDS = ("title", "date", "dimensions", "command", "option")
DATA_MARKERS = ("binary", "values")


@dataclass
class Plot:
    """One plot of a raw file, with its vectors keyed by lower-case name."""

    title: str
    plotname: str
    flags: str
    names: list
    points: int
    vectors: dict = field(repr=False)
    dimensions: str = ""

    @property
    def is_complex(self):
        return self.flags == "complex"


def read_raw(path):
    """Return every plot in an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_plot(path, plotname):
    """Return the one plot named plotname (for example "AC Analysis") in a raw file."""
    plots = read_raw(path)
    matches = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
    if len(matches) != 1:
        present = ", ".join(repr(plot.plotname) for plot in plots)
        count = "no" if not matches else f"{len(matches)}"
        raise RawFileError(f"{path}: {count} plots named {plotname!r} (plots present: {present})")
    return matches[0]


def vector(plot, name):
    """Return the vector called name from a plot, with an error listing what is there."""
    key = name.lower()
    if key not in plot.vectors:
        present = ", ".join(plot.names)
        raise RawFileError(f"plot {plot.plotname!r} has no vector {name!r} (vectors present: {present})")
    return plot.vectors[key]


def _read_plot(data, position, path):
    header, names, types, position, marker = _read_header(data, position, path)
    points = header["no. points"]
    flags = header["flags"]

    # Read the data section
    if marker == "binary":
        values, position = _binary_values(data, position, header, path)
    else:
        values, position = _ascii_values(data, position, header, path)

    # Split into vectors
    vectors = {}
    for index, name in enumerate(names):
        column = values[:, index]
        if flags == "complex" and types[index] == "frequency":
            if np.any(column.imag != 0):
                raise RawFileError(f"{path}: frequency vector {name!r} has an imaginary part")
            column = column.real.copy()
        if not np.all(np.isfinite(column)):
            raise RawFileError(f"{path}: vector {name!r} of plot {header['plotname']!r} holds non-finite values")

        # Keep one copy of a repeated vector
        # ngspice writes an operating point's scale again when it is also
        # asked for by name, so a repeat is dropped when its data agree.
        if name in vectors:
            if not np.array_equal(vectors[name], column):
                raise RawFileError(f"{path}: vector {name!r} appears twice with different data")
            continue
        vectors[name] = column

    plot = Plot(
        title=header.get("title", ""),
        plotname=header["plotname"],
        flags=flags,
        names=list(vectors),
        points=points,
        vectors=vectors,
        dimensions=header.get("dimensions", ""),
    )
    return plot, position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header holds non-ASCII bytes at offset {position}") from None
    return line.rstrip("\r"), min(end + 1, len(data))


def _read_header(data, position, path):
    header = {}
    names = []
    types = []
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before its data section")
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()

        # Check the field name
        if not separator:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key in DATA_MARKERS:
            break
        if key == "variables":
            _check_counts(header, path)
            names, types, position = _read_variables(data, position, header["no. variables"], path)
            continue
        if key not in REQUIRED_FIELDS + OTHER_FIELDS:
            raise RawFileError(f"{path}: unknown header field {key!r}")
        if key in ("command", "option"):
            continue
        if key in header:
            raise RawFileError(f"{path}: header field {key!r} appears twice in one plot")

        # Parse counts and flags
        if key in ("no. variables", "no. points"):
            try:
                value = int(value)
            except ValueError:
                raise RawFileError(f"{path}: {key!r} is not a number ({value!r})") from None
        if key == "flags":
            value = _parse_flags(value, path)
        header[key] = value

    # Check the header is complete
    _check_counts(header, path)
    if not names:
        raise RawFileError(f"{path}: header has no variable list")
    return header, names, types, position, key


def _check_counts(header, path):
    missing = [key for key in REQUIRED_FIELDS if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    if header["no. variables"] < 1:
        raise RawFileError(f"{path}: header gives {header['no. variables']} variables")
    if header["no. points"] < 1:
        raise RawFileError(f"{path}: plot {header['plotname']!r} has no points")


def _parse_flags(value, path):
    words = value.lower().split()
    kinds = [word for word in words if word in ("real", "complex")]
    others = [word for word in words if word not in ("real", "complex", "padded")]
    if len(kinds) != 1 or others:
        raise RawFileError(f"{path}: unsupported flags {value!r}")
    return kinds[0]


def _read_variables(data, position, count, path):
    names = []
    types = []
    for index in range(count):
        if position >= len(data):
            raise RawFileError(f"{path}: header ends inside the variable list")
        line, position = _next_line(data, position, path)
        words = line.split()
        if not words or not words[0].isdigit():
            if ":" in line:
                raise RawFileError(f"{path}: variable list has {index} entries, No. Variables says {count}")
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        if len(words) < 3 or int(words[0]) != index:
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
        types.append(words[2].lower())
    return names, types, position


def _binary_values(data, position, header, path):
    variables = header["no. variables"]
    points = header["no. points"]
    width = 2 if header["flags"] == "complex" else 1
    count = points * variables * width
    size = count * 8
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: binary data is truncated ({len(data) - position} bytes, "
            f"{points} points of {variables} variables need {size})"
        )
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    if width == 2:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + size


def _ascii_values(data, position, header, path):
    variables = header["no. variables"]
    points = header["no. points"]
    is_complex = header["flags"] == "complex"
    wanted = points * (variables + 1)
    tokens = []

    # Collect tokens up to the next header
    while len(tokens) < wanted and position < len(data):
        line_start = position
        line, position = _next_line(data, position, path)
        if ":" in line:
            position = line_start
            break
        if line.strip() and data[position - 1:position] != b"\n":
            raise RawFileError(f"{path}: ASCII data is truncated inside its last line")
        tokens.extend(line.split())
    if len(tokens) < wanted:
        raise RawFileError(
            f"{path}: ASCII data is truncated ({len(tokens)} of {wanted} fields for "
            f"{points} points of {variables} variables)"
        )

    # Convert point by point
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: ASCII data point {point} is labelled {row[0]!r}")
        for index, token in enumerate(row[1:]):
            values[point, index] = _ascii_number(token, is_complex, path)
    return values, position


def _ascii_number(token, is_complex, path):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise RawFileError(f"{path}: ASCII value {token!r} does not match the plot's flags")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise RawFileError(f"{path}: ASCII value {token!r} is not a number") from None
    return complex(*numbers) if is_complex else numbers[0]
