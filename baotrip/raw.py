from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class Raw:
    def __init__(self, title, plotname, variables, data, path=None):
        self.title = title
        self.plotname = plotname
        self.variables = list(variables)
        self.data = data
        self.path = path

    @property
    def scale(self):
        return self.variables[0]

    def __len__(self):
        return len(self.data[self.scale])

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(f"{name} is not in {self.path or 'the raw data'} "
                           f"(it holds {', '.join(self.variables)})") from None


# HEADER

KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
        "no. points", "dimensions", "option", "variables", "binary", "values")


def _count(path, header, key):
    label = key.title()
    if key not in header:
        raise RawError(f"{path}: header has no '{label}:' line")
    try:
        count = int(header[key])
    except ValueError:
        count = -1
    if count < 0:
        raise RawError(f"{path}: '{label}:' is not a count ({header[key]!r})")
    return count


def _header(path, blob, position):
    header, variables = {}, None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        text = blob[position:end].decode("latin-1").rstrip("\r")
        number = blob.count(b"\n", 0, position) + 1
        position = end + 1
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in KEYS:
            raise RawError(f"{path}: unknown header line {number}: {text[:60]!r}")
        value = value.strip()

        if key == "variables":
            if "plotname" not in header:
                raise RawError(f"{path}: 'Variables:' comes before any 'Plotname:'")
            count = _count(path, header, "no. variables")
            lines = [value] if value else []
            while len(lines) < count and position < len(blob):
                end = blob.find(b"\n", position)
                end = len(blob) if end < 0 else end
                lines.append(blob[position:end].decode("latin-1"))
                position = end + 1
            variables = _variables(path, lines, count)
        elif key in ("binary", "values"):
            if variables is None:
                raise RawError(f"{path}: no 'Variables:' section before '{text}'")
            return header, variables, key, position
        elif key not in ("command", "option"):
            header[key] = value
    raise RawError(f"{path}: no 'Binary:' or 'Values:' section")


def _variables(path, lines, count):
    names = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: bad variable line {index}: {line.strip()[:60]!r}")
        names.append(fields[1].lower())
    if len(names) < count:
        raise RawError(f"{path}: 'Variables:' lists {len(names)} of {count} variables")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: variable names repeat")
    return names


# BODY

def _binary(path, blob, position, points, width):
    size = points * width * 8
    if len(blob) - position < size:
        held = (len(blob) - position) // (width * 8)
        raise RawError(f"{path}: truncated, header promises {points} points "
                       f"but the body holds {held}")
    rows = np.frombuffer(blob, "<f8", points * width, position).reshape(points, width)
    return rows.copy(), position + size


def _ascii(path, blob, position, points, nvars, complex_data):
    # The body runs until the next plot's 'Title:' line or the end of file.
    end = blob.find(b"\nTitle:", position - 1)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[position:end].split()
    expected = points * (nvars + 1)
    if len(tokens) < expected:
        held = len(tokens) // (nvars + 1)
        raise RawError(f"{path}: truncated, header promises {points} points "
                       f"but the body holds {held}")
    if len(tokens) > expected:
        raise RawError(f"{path}: body holds more values than the header promises")

    table = np.array(tokens, dtype=object).reshape(points, nvars + 1)
    if any(index != b"%d" % row for row, index in enumerate(table[:, 0])):
        raise RawError(f"{path}: point numbers in 'Values:' are out of sequence")
    try:
        if complex_data:
            pairs = [[complex(*map(float, cell.split(b","))) for cell in row]
                     for row in table[:, 1:]]
            return np.array(pairs, dtype=complex), end
        return table[:, 1:].astype(float), end
    except (ValueError, TypeError):
        raise RawError(f"{path}: 'Values:' holds a token that is not a number") from None


# READER

def read_raw(path, plot=0):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not blob.strip():
        raise RawError(f"{path}: file is empty")

    position = 0
    for index in range(plot + 1):
        if position >= len(blob):
            raise RawError(f"{path}: holds {index} plots, plot {plot} was asked for")
        header, variables, kind, position = _header(path, blob, position)
        nvars = _count(path, header, "no. variables")
        points = _count(path, header, "no. points")

        flags = set(header.get("flags", "real").lower().split())
        if flags - {"real", "complex", "padded"} or len(flags & {"real", "complex"}) != 1:
            raise RawError(f"{path}: unsupported flags {header.get('flags')!r}")
        complex_data = "complex" in flags

        if kind == "binary":
            width = nvars * (2 if complex_data else 1)
            rows, position = _binary(path, blob, position, points, width)
            if complex_data:
                rows = rows[:, 0::2] + 1j * rows[:, 1::2]
            # Anything after the body must be the next plot, so a short header count is caught.
            if position < len(blob) and not blob.startswith(b"Title:", position):
                raise RawError(f"{path}: body length does not match the header "
                               f"({points} points of {nvars} variables)")
        else:
            rows, position = _ascii(path, blob, position, points, nvars, complex_data)

    data = {name: rows[:, column] for column, name in enumerate(variables)}
    return Raw(header.get("title", ""), header["plotname"], variables, data, str(path))
