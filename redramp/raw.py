"""Reader for ngspice raw files with real data, binary or ASCII."""

import numpy as np

_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "command", "option", "variables", "binary", "values")

_PLOT_STARTS = (b"title:", b"date:", b"plotname:", b"command:")

# Attributes that ngspice may append to a variable line and that leave the data layout alone
_VARIABLE_ATTRIBUTES = ("min=", "max=", "color=", "grid=", "plot=")


class RawError(ValueError):
    pass


class RawPlot:
    """One plot of a raw file, with its vectors looked up by name in any case."""

    def __init__(self, title, plotname, names, columns, dimensions=None):
        self.title = title
        self.plotname = plotname
        self.names = list(names)
        self.dimensions = dimensions
        self._columns = {name.lower(): column for name, column in zip(names, columns)}

    @property
    def points(self):
        return len(self._columns[self.names[0].lower()])

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise RawError(f"no vector {name!r} in plot {self.plotname!r} "
                           f"(it has {', '.join(self.names)})") from None

    def __contains__(self, name):
        return name.lower() in self._columns

    def __repr__(self):
        return f"RawPlot({self.plotname!r}, {self.points} points, {self.names})"


def read(path):
    """Read a raw file that holds exactly one plot."""
    plots = read_all(path)
    if len(plots) != 1:
        raise RawError(f"{path}: holds {len(plots)} plots, read it with read_all")
    return plots[0]


def read_all(path):
    """Read every plot of a raw file, in file order."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error})") from error

    if not content.strip():
        raise RawError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(content):
        rest = content[position:].lstrip()
        if not rest:
            break
        if plots and not rest[:16].lower().startswith(_PLOT_STARTS):
            raise RawError(f"{path}: {len(rest)} bytes after plot {len(plots)} are not a header "
                           f"(more data than its No. Points line says?)")
        plot, position = _read_plot(content, position, f"{path}: plot {len(plots) + 1}")
        plots.append(plot)
    return plots


def _next_line(content, position, where):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"{where}: header ends without a data section (file truncated?)")
    try:
        line = content[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{where}: header line at byte {position} is not text") from None
    return line.rstrip("\r"), end + 1


def _integer(text, key, where):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{where}: {key} is not an integer: {text!r}") from None
    if value < 0:
        raise RawError(f"{where}: {key} is negative: {value}")
    return value


def _read_plot(content, position, where):
    header = {}
    names = []
    dimensions = None
    line_number = 0

    # header up to Binary: or Values:
    while True:
        line, position = _next_line(content, position, where)
        line_number += 1
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or key not in _HEADER_KEYS:
            raise RawError(f"{where}: garbled header line {line_number}: {line[:80]!r}")
        if key in ("command", "option", "date"):
            continue
        if key == "dimensions":
            try:
                dimensions = tuple(int(part) for part in value.split(","))
            except ValueError:
                raise RawError(f"{where}: garbled Dimensions line: {value!r}") from None
            continue
        if key in header:
            raise RawError(f"{where}: header key {key!r} appears twice")
        header[key] = value
        if key == "variables":
            names, position = _read_variables(content, position, value, header, where)
            continue
        if key in ("binary", "values"):
            break

    for required in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if required not in header:
            raise RawError(f"{where}: header has no {required.title()!r} line")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{where}: complex data is not supported")
    unknown = [flag for flag in flags if flag not in ("real", "padded")]
    if "real" not in flags or unknown:
        raise RawError(f"{where}: unsupported flags {header['flags']!r}")

    count = _integer(header["no. points"], "No. Points", where)
    if count == 0:
        raise RawError(f"{where}: holds no points")
    if dimensions is not None and int(np.prod(dimensions)) != count:
        raise RawError(f"{where}: Dimensions {dimensions} do not match {count} points")

    if "binary" in header:
        table, position = _read_binary(content, position, len(names), count, where)
    else:
        table, position = _read_ascii(content, position, len(names), count, where)

    columns = [table[:, index].copy() for index in range(len(names))]

    # Some ngspice versions flag points by the sign of the time value
    if names[0].lower() == "time":
        columns[0] = np.abs(columns[0])

    return RawPlot(header.get("title", ""), header["plotname"], names, columns, dimensions), position


def _read_variables(content, position, first, header, where):
    if "no. variables" not in header:
        raise RawError(f"{where}: Variables section before the No. Variables line")
    count = _integer(header["no. variables"], "No. Variables", where)
    if count == 0:
        raise RawError(f"{where}: holds no variables")

    lines = []
    if first:
        lines.append(first)
    while len(lines) < count:
        line, position = _next_line(content, position, where)
        lines.append(line)

    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{where}: garbled variable line {index}: {line[:80]!r}")
        for attribute in fields[3:]:
            if not attribute.lower().startswith(_VARIABLE_ATTRIBUTES):
                raise RawError(f"{where}: unsupported attribute {attribute!r} of {fields[1]}")
        names.append(fields[1])

    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawError(f"{where}: vector names repeat (names are compared in any case)")
    return names, position


def _read_binary(content, position, width, count, where):
    size = 8 * width * count
    available = len(content) - position
    if available < size:
        rows = available / (8 * width)
        raise RawError(f"{where}: truncated, {rows:.2f} of {count} points present")
    table = np.frombuffer(content, dtype="<f8", count=width * count, offset=position)
    return table.reshape(count, width), position + size


def _read_ascii(content, position, width, count, where):
    table = np.empty((count, width))
    for row in range(count):
        column = 0
        while column < width:
            end = content.find(b"\n", position)
            if end < 0:
                raise RawError(f"{where}: truncated in point {row} of {count} "
                               f"(file ends inside its data)")
            line = content[position:end].decode("utf-8", errors="replace").strip()
            position = end + 1
            if not line:
                continue
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(row):
                    raise RawError(f"{where}: truncated or garbled at point {row} of {count}: "
                                   f"{line[:80]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{where}: truncated or garbled at point {row} of {count}: "
                                   f"{line[:80]!r}")
                text = fields[0]
            try:
                table[row, column] = float(text)
            except ValueError:
                raise RawError(f"{where}: value {text!r} at point {row} is not a number") from None
            column += 1
    return table, position
