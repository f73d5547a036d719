"""Reader for ngspice raw files, binary or ASCII, real or complex."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, names, data):
        self.title = title
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawFileError(f"no vector {name!r} in plot {self.title!r}")
        return self.data[:, self.names.index(key)]


def _header(blob, start):
    fields = {}
    variables = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError("raw file ends inside its header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.lower().startswith("variables:"):
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError("raw file ends inside its variable list")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawFileError("garbled variable line in raw file")
                variables.append(parts[1].lower())
            continue
        if line.lower().startswith(("binary:", "values:")):
            return fields, variables, line.lower().startswith("binary:"), position
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()


def read(path):
    """Return the plots of a raw file, in order. Truncated files raise."""
    path = Path(path)
    if not path.exists():
        raise RawFileError(f"no raw file {path}")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"empty raw file {path}")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        fields, names, binary, position = _header(blob, position)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawFileError(f"raw file {path} has no variable or point count") from error
        if count != len(names) or count == 0:
            raise RawFileError(f"raw file {path} lists {len(names)} of {count} variables")
        complex_data = "complex" in fields.get("flags", "").lower()
        width = 2 if complex_data else 1
        if binary:
            size = 8 * width * count * points
            chunk = blob[position:position + size]
            if len(chunk) != size:
                raise RawFileError(f"raw file {path} is truncated: {len(chunk)} of {size} bytes")
            values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
            position += size
        else:
            values, position = _ascii(blob, position, points, count, width, path)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots.append(Plot(fields.get("plotname", ""), names, np.array(values)))
    if not plots:
        raise RawFileError(f"raw file {path} holds no plot")
    return plots


def _ascii(blob, position, points, count, width, path):
    values = np.zeros((points, count * width))
    lines = blob[position:].decode("latin-1").splitlines()
    index = 0
    consumed = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawFileError(f"raw file {path} is truncated at point {point}")
            parts = lines[index].split()
            index += 1
            text = parts[-1] if variable else parts[1]
            numbers = text.split(",")
            values[point, variable * width:(variable + 1) * width] = [float(n) for n in numbers[:width]]
    consumed = len("\n".join(lines[:index]).encode("latin-1")) + 1
    return values, position + consumed


def last(path):
    return read(path)[-1]
