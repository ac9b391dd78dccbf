"""Reader for the raw files that ngspice's write command makes."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError

KNOWN_KEYS = {"title", "date", "command", "plotname", "flags", "option",
              "no. variables", "no. points"}
ALLOWED_FLAGS = {"real", "padded"}


@dataclass
class Record:
    path: Path
    plotname: str
    names: list
    data: np.ndarray

    def vector(self, name):
        wanted = name.lower()
        for index, present in enumerate(self.names):
            if present.lower() == wanted:
                return self.data[:, index]
        raise MeasureError(f"{self.path.name}: no vector {name} in the file")

    @property
    def time(self):
        if self.names[0].lower() != "time":
            raise MeasureError(f"{self.path.name}: first vector is {self.names[0]}, not time")
        time = self.data[:, 0]
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{self.path.name}: time runs backwards")
        return time


def _next_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        return blob[position:], len(blob)
    return blob[position:end], end + 1


def _header_error(path, message):
    return MeasureError(f"{path.name}: header does not parse: {message}")


def read_raw(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    if not blob.strip():
        raise MeasureError(f"{path}: empty file")

    # header lines
    fields = {}
    names = []
    position = 0
    layout = None
    while position < len(blob):
        raw_line, position = _next_line(blob, position)
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise _header_error(path, "non-text bytes before the data block") from None
        if not line.strip():
            continue
        if line.strip() in ("Binary:", "Values:"):
            layout = line.strip()[:-1].lower()
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise _header_error(path, f"unexpected line {line.strip()!r}")
        if key == "variables":
            count = _count(path, fields, "no. variables")
            for index in range(count):
                raw_line, position = _next_line(blob, position)
                parts = raw_line.decode("ascii", "replace").split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise _header_error(path, f"variable line {index} reads {raw_line[:60]!r}")
                names.append(parts[1])
            continue
        if key not in KNOWN_KEYS:
            raise _header_error(path, f"unknown header line {line.strip()!r}")
        if key in fields:
            raise MeasureError(f"{path.name}: more than one plot in the file")
        fields[key] = value.strip()

    if layout is None:
        raise _header_error(path, "no Binary: or Values: line")
    if "flags" not in fields:
        raise _header_error(path, "no Flags line")
    flags = set(fields["flags"].lower().split())
    if "complex" in flags:
        raise MeasureError(f"{path.name}: complex data; a transient record is real")
    if "real" not in flags or not flags <= ALLOWED_FLAGS:
        raise _header_error(path, f"flags {fields['flags']!r}")
    count = _count(path, fields, "no. variables")
    points = _count(path, fields, "no. points")
    if len(names) != count:
        raise _header_error(path, f"{len(names)} variables listed against No. Variables: {count}")
    if points < 1:
        raise MeasureError(f"{path.name}: no data points")

    if layout == "binary":
        data = _binary(path, blob, position, points, count)
    else:
        data = _ascii(path, blob[position:], points, count)
    if not np.all(np.isfinite(data)):
        column = int(np.nonzero(~np.all(np.isfinite(data), axis=0))[0][0])
        raise MeasureError(f"{path.name}: non-finite values in {names[column]}")
    return Record(path, fields.get("plotname", ""), names, data)


def _count(path, fields, key):
    if key not in fields:
        raise _header_error(path, f"no {key.title()} line before Variables")
    try:
        return int(fields[key])
    except ValueError:
        raise _header_error(path, f"{key.title()} reads {fields[key]!r}") from None


def _trailing(path, rest):
    if rest.strip():
        if b"Title:" in rest[:200] or b"Plotname:" in rest[:200]:
            raise MeasureError(f"{path.name}: more than one plot in the file")
        raise MeasureError(f"{path.name}: unexpected bytes after the data block")


def _binary(path, blob, position, points, count):
    size = points * count * 8
    available = len(blob) - position
    if available < size:
        raise MeasureError(
            f"{path.name}: data block truncated ({available} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=position)
    _trailing(path, blob[position + size:])
    return data.reshape(points, count)


def _ascii(path, text, points, count):
    # a number cut short still parses, so a complete block must end its line
    if not text.rstrip(b" \t").endswith(b"\n"):
        raise MeasureError(f"{path.name}: data block truncated inside its last line")
    tokens = text.split()
    data = np.empty((points, count))
    cursor = 0
    for point in range(points):
        row = tokens[cursor:cursor + count + 1]
        if len(row) < count + 1:
            raise MeasureError(f"{path.name}: data block truncated at point {point} of {points}")
        if row[0] != str(point).encode():
            raise MeasureError(f"{path.name}: point {point} is labelled {row[0][:20]!r}")
        try:
            data[point] = [float(value) for value in row[1:]]
        except ValueError:
            if any(b"," in value for value in row[1:]):
                raise MeasureError(f"{path.name}: complex data; a transient record is real") from None
            raise MeasureError(f"{path.name}: value at point {point} does not parse") from None
        cursor += count + 1
    _trailing(path, b" ".join(tokens[cursor:]))
    return data
