"""ngspice raw files"""

import re
from pathlib import Path

import numpy as np

from meldflash.errors import RawFileError

__all__ = ["Plot", "RawFileError", "read", "read_all"]

REQUIRED = ("Title", "Date", "Plotname", "Flags", "No. Variables",
            "No. Points")
NUMBER = re.compile(
    rb"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)",
    re.IGNORECASE,
)
TEXT = re.compile(rb"\S")
TITLE = re.compile(rb"^Title:", re.MULTILINE)


def _canonical(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", key)
    if match:
        return match.group(1) + "#branch"
    return key


class Plot:
    """One plot of a raw file, indexed by vector name."""

    def __init__(self, title, date, plotname, flags, names, units, vectors):
        self.title = title
        self.date = date
        self.plotname = plotname
        self.flags = flags
        self.names = list(names)
        self.units = list(units)
        self._vectors = list(vectors)
        for vector in self._vectors:
            vector.flags.writeable = False

        # index exact names first so that an alias never hides one
        self._exact = {}
        self._alias = {}
        for index, name in enumerate(self.names):
            self._exact.setdefault(name.strip().lower(), index)
        for index, name in enumerate(self.names):
            self._alias.setdefault(_canonical(name), index)

    @property
    def time(self):
        return self._vectors[0]

    @property
    def points(self):
        return len(self._vectors[0])

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    def _index(self, name):
        if not isinstance(name, str):
            raise KeyError(name)
        key = name.strip().lower()
        if key in self._exact:
            return self._exact[key]
        if _canonical(key) in self._alias:
            return self._alias[_canonical(key)]
        raise KeyError(f"{name!r} is not in plot {self.plotname!r} "
                       f"(vectors: {', '.join(self.names)})")

    def __getitem__(self, name):
        return self._vectors[self._index(name)]

    def __contains__(self, name):
        try:
            self._index(name)
        except KeyError:
            return False
        return True

    def __repr__(self):
        return (f"Plot({self.plotname!r}, {len(self.names)} vectors, "
                f"{self.points} points)")


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].rstrip(b"\r").decode("latin-1")
    return line, min(end + 1, len(data))


def _count(fields, key, path):
    text = fields[key].strip()
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path}: malformed header line '{key}: {text}'")
    return int(text)


def _read_header(data, position, path):
    fields = {}
    line, position = _next_line(data, position)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: plot does not begin with a Title line "
                           f"(found {line[:40]!r})")

    # collect header fields up to the variable list
    while True:
        if ":" not in line:
            raise RawFileError(f"{path}: malformed header line {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip()
        if key == "Variables":
            break
        if key in ("Binary", "Values"):
            raise RawFileError(f"{path}: header has no Variables line")
        if key in fields and key in REQUIRED:
            raise RawFileError(f"{path}: header line '{key}' appears twice")
        fields[key] = value.strip()
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before Variables")
        line, position = _next_line(data, position)
    for key in REQUIRED:
        if key not in fields:
            raise RawFileError(f"{path}: header line '{key}' is missing")
    variables = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    if variables < 1:
        raise RawFileError(f"{path}: No. Variables is {variables}")
    words = fields["Flags"].lower().split()
    if ("real" in words) == ("complex" in words):
        raise RawFileError(f"{path}: Flags must say real or complex, "
                           f"found {fields['Flags']!r}")

    # read the variable list, one line per vector
    names, units = [], []
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: file ends inside the variable list")
        line, position = _next_line(data, position)
        if line.startswith(("Binary:", "Values:")):
            break
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit():
            raise RawFileError(f"{path}: malformed variable line "
                               f"{line[:60]!r}")
        if int(parts[0]) != len(names):
            raise RawFileError(f"{path}: variable {parts[1]!r} has index "
                               f"{parts[0]}, expected {len(names)}")
        names.append(parts[1])
        units.append(parts[2])
    if len(names) != variables:
        raise RawFileError(f"{path}: No. Variables is {variables} but "
                           f"{len(names)} variables are listed")
    if line.strip() not in ("Binary:", "Values:"):
        raise RawFileError(f"{path}: malformed line {line[:60]!r}")

    header = {
        "title": fields["Title"],
        "date": fields["Date"],
        "plotname": fields["Plotname"],
        "flags": fields["Flags"],
        "names": names,
        "units": units,
        "points": points,
        "complex": "complex" in words,
        "binary": line.startswith("Binary:"),
    }
    return header, position


def _read_binary(data, position, header, path):
    width = 2 if header["complex"] else 1
    count = header["points"] * len(header["names"]) * width
    size = count * 8
    if len(data) - position < size:
        raise RawFileError(f"{path}: binary data truncated, "
                           f"{len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    values = values.reshape(header["points"], len(header["names"]), width)
    if header["complex"]:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    return values, position + size


def _number(token, path):
    if not NUMBER.fullmatch(token):
        raise RawFileError(f"{path}: non-numeric value {token[:40]!r}")
    return float(token)


def _read_ascii(data, position, header, path):
    # take values up to the next plot or the end of the file
    match = TITLE.search(data, position)
    end = match.start() if match else len(data)
    tokens = data[position:end].split()

    columns = len(header["names"]) + 1
    expected = header["points"] * columns
    if len(tokens) < expected:
        raise RawFileError(f"{path}: ASCII values truncated, {len(tokens)} of "
                           f"{expected} fields")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens) - expected} extra fields "
                           f"after the ASCII values")

    dtype = complex if header["complex"] else float
    values = np.empty((header["points"], columns - 1), dtype=dtype)
    for point in range(header["points"]):
        row = tokens[point * columns:(point + 1) * columns]
        if row[0] != str(point).encode():
            raise RawFileError(f"{path}: point {point} is labelled "
                               f"{row[0][:20]!r}")
        for column, token in enumerate(row[1:]):
            if header["complex"]:
                parts = token.split(b",")
                if len(parts) != 2:
                    raise RawFileError(f"{path}: malformed complex value "
                                       f"{token[:40]!r}")
                values[point, column] = complex(_number(parts[0], path),
                                                _number(parts[1], path))
            else:
                values[point, column] = _number(token, path)
    return values, end


def _parse(data, path):
    plots = []
    position = 0
    while position < len(data):
        header, position = _read_header(data, position, path)
        if header["binary"]:
            values, position = _read_binary(data, position, header, path)
        else:
            values, position = _read_ascii(data, position, header, path)

        # keep the scale real, ngspice leaves junk in its imaginary part
        vectors = [np.array(values[:, index]) for index in
                   range(len(header["names"]))]
        if header["complex"]:
            vectors[0] = np.ascontiguousarray(vectors[0].real)
        if "transient" in header["plotname"].lower():
            steps = np.diff(vectors[0])
            if not np.all(np.isfinite(vectors[0])) or np.any(~(steps >= 0)):
                raise RawFileError(f"{path}: time scale of "
                                   f"{header['plotname']!r} is not monotonic")
        plots.append(Plot(header["title"], header["date"],
                          header["plotname"], header["flags"],
                          header["names"], header["units"], vectors))

        # allow blank lines between plots, nothing else
        following = TEXT.search(data, position)
        if following is None:
            break
        position = following.start()
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected data after plot "
                               f"{header['plotname']!r}")
    return plots


def read_all(path):
    """Return every plot of a raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        message = f"{path}: cannot read ({error.strerror})"
        raise RawFileError(message) from error
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")
    return _parse(data, path)


def read(path):
    """Return the last plot of a raw file."""
    return read_all(path)[-1]
