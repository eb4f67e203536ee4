"""Reading and writing ngspice raw files (real transient plots, ascii or binary)."""

import re
from pathlib import Path

import numpy as np

from tubhold import MeasurementError

_WRAPPER = re.compile(r"^v\((.*)\)$")


def vector_key(name):
    """Lower-case name with any v(...) wrapper removed, so v(vout) and vout match."""
    key = name.strip().lower()
    match = _WRAPPER.match(key)
    if match:
        key = match.group(1).strip()
    return key


class Record:
    """One transient plot of a raw file."""

    def __init__(self, path, plotname, names, data):
        self.path = str(path)
        self.plotname = plotname
        self.names = list(names)
        self._columns = {}
        for index, name in enumerate(self.names):
            key = vector_key(name)
            if key in self._columns:
                raise MeasurementError(
                    f"{self.path}: vector {name!r} appears twice (as {self.names[self._columns[key]]!r} too)"
                )
            self._columns[key] = index
        self._data = data
        self.time = data[:, 0]

    @property
    def end(self):
        return float(self.time[-1])

    def has(self, name):
        return vector_key(name) in self._columns

    def vector(self, name):
        key = vector_key(name)
        if key not in self._columns:
            raise MeasurementError(f"{self.path}: vector {name!r} is not in the file")
        values = self._data[:, self._columns[key]]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            index = int(bad[0])
            raise MeasurementError(
                f"{self.path}: vector {name!r} has {bad.size} non-finite values, "
                f"the first at t {self.time[index]:.6g} s"
            )
        return values


def read_raw(path):
    """Return the single transient plot of an ngspice raw file as a Record."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if not content.strip():
        raise MeasurementError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(content):
        if plots and not content.startswith(b"Title:", position):
            raise MeasurementError(f"{path}: unexpected bytes after the data of plot {len(plots)}")
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
        while position < len(content) and content[position:position + 1] in b" \t\r\n":
            position += 1

    transient = [plot for plot in plots if plot[1][0].lower() == "time"]
    if not transient:
        raise MeasurementError(f"{path}: no transient plot (no plot starts with a time vector)")
    if len(transient) > 1:
        raise MeasurementError(f"{path}: {len(transient)} transient plots, expected one")
    plotname, names, data = transient[0]

    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: only {data.shape[0]} time points")
    time = data[:, 0]
    if not np.all(np.isfinite(time)):
        raise MeasurementError(f"{path}: time vector has non-finite values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"{path}: time is not increasing at point {index + 1} "
            f"({time[index]:.9g} s followed by {time[index + 1]:.9g} s)"
        )
    return Record(path, plotname, names, data)


def _read_plot(path, content, position):
    header = {}
    names = []
    expected_variables = None

    if not content.startswith(b"Title:", position):
        raise MeasurementError(f"{path}: does not start with 'Title:' (not an ngspice raw file)")

    # header lines
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before the data (truncated or not a raw file)")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise MeasurementError(f"{path}: header has non-text bytes (garbled or not a raw file)") from None
        position = end + 1

        if not line.strip():
            continue

        if expected_variables is not None and len(names) < expected_variables:
            fields = line.split()
            if line.startswith("Variables:"):
                fields = fields[1:]
                if not fields:
                    continue
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise MeasurementError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}: bad header line {line!r}")
        key = key.strip()
        value = value.strip()
        if key == "Variables":
            expected_variables = _header_count(path, header, "No. Variables")
            _header_count(path, header, "No. Points")
            if value:
                fields = value.split()
                if len(fields) < 3 or fields[0] != "0":
                    raise MeasurementError(f"{path}: bad variable line {line!r}")
                names.append(fields[1])
            continue
        if key in ("Values", "Binary"):
            if expected_variables is None or len(names) != expected_variables:
                raise MeasurementError(f"{path}: '{key}:' comes before the variable list is complete")
            break
        header[key] = value

    flags = header.get("Flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasurementError(f"{path}: flags {header.get('Flags', '')!r}, only real plots can be read")
    count = len(names)
    points = _header_count(path, header, "No. Points")
    if count < 1:
        raise MeasurementError(f"{path}: plot has no variables")

    if key == "Binary":
        size = count * points * 8
        available = len(content) - position
        if available < size:
            raise MeasurementError(
                f"{path}: truncated, {available} bytes of data where {points} points of "
                f"{count} variables need {size}"
            )
        data = np.frombuffer(content, dtype="<f8", count=count * points, offset=position)
        data = data.reshape(points, count).copy()
        position += size
    else:
        next_title = content.find(b"\nTitle:", position)
        stop = len(content) if next_title < 0 else next_title + 1
        try:
            tokens = content[position:stop].decode("ascii").split()
        except UnicodeDecodeError:
            raise MeasurementError(f"{path}: value section has non-text bytes (garbled)") from None
        if len(tokens) < points * (count + 1):
            raise MeasurementError(
                f"{path}: truncated, {len(tokens)} numbers where {points} points of "
                f"{count} variables need {points * (count + 1)}"
            )
        if len(tokens) > points * (count + 1):
            raise MeasurementError(f"{path}: more values than 'No. Points: {points}' allows (garbled)")
        table = np.array(tokens, dtype=object).reshape(points, count + 1)
        try:
            indices = table[:, 0].astype(np.int64)
            data = table[:, 1:].astype(np.float64)
        except ValueError as error:
            raise MeasurementError(f"{path}: garbled value section ({error})") from None
        if not np.array_equal(indices, np.arange(points)):
            bad = int(np.flatnonzero(indices != np.arange(points))[0])
            raise MeasurementError(f"{path}: point {bad} is numbered {indices[bad]} (garbled)")
        position = stop

    return (header.get("Plotname", ""), names, data), position


def _header_count(path, header, key):
    if key not in header:
        raise MeasurementError(f"{path}: header has no '{key}:' line")
    try:
        value = int(header[key])
    except ValueError:
        raise MeasurementError(f"{path}: '{key}: {header[key]}' is not a count") from None
    if value < 0:
        raise MeasurementError(f"{path}: '{key}: {value}' is negative")
    return value


def write_raw(path, names, columns, binary=True, title="tubhold record"):
    """Write a real transient plot the way ngspice does. The first name must be time."""
    if not names or names[0].lower() != "time":
        raise ValueError("the first vector must be time")
    data = np.column_stack([np.asarray(column, dtype=np.float64) for column in columns])
    if data.shape[1] != len(names):
        raise ValueError(f"{len(names)} names for {data.shape[1]} columns")

    lines = [
        f"Title: {title}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.lower().startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")

    with open(path, "wb") as stream:
        if binary:
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))
            stream.write(data.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))
            for index, row in enumerate(data):
                text = f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:])
                stream.write((text + "\n").encode("ascii"))
