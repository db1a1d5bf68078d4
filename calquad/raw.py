import math
import os

import numpy as np


class RawError(Exception):
    pass


_HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Option")


class Plot:
    def __init__(self, name, flags, names, data):
        self.name, self.flags, self.names = name, flags, names
        self.vectors = dict(zip((n.lower() for n in names), data))

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"the raw file has no vector {name!r} (it has {', '.join(self.names[:12])})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def time(self):
        return self["time"]


def read(path):
    if not os.path.isfile(path):
        raise RawError(f"no raw file at {path}")
    with open(path, "rb") as stream:
        blob = stream.read()
    if not blob:
        raise RawError(f"{path} is empty")
    plots, at = [], 0
    while at < len(blob):
        plot, at = _read_plot(blob, at, path)
        plots.append(plot)
        while at < len(blob) and blob[at:at + 1] in (b"\n", b"\r", b" "):
            at += 1
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path} holds {len(plots)} plots, one was expected")
    return plots[0]


def _line(blob, at, path):
    end = blob.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: the header ends without a data section")
    try:
        return blob[at:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: a header line is not text") from None


def _read_plot(blob, at, path):
    # header
    fields = {}
    while True:
        line, at = _line(blob, at, path)
        key, sep, value = line.partition(":")
        if key in ("Binary", "Values"):
            if value.strip():
                raise RawError(f"{path}: unexpected text after {key}:")
            mode = key
            break
        if key == "Variables":
            fields["Variables"] = []
            count = _count(fields, "No. Variables", path)
            for index in range(count):
                line, at = _line(blob, at, path)
                words = line.split()
                if len(words) < 3 or words[0] != str(index):
                    raise RawError(f"{path}: variable line {index} is garbled: {line!r}")
                fields["Variables"].append(words[1])
            continue
        if not sep or key not in _HEADER_KEYS:
            raise RawError(f"{path}: unknown header line {line!r}")
        fields[key] = value.strip()
    for needed in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
        if needed not in fields:
            raise RawError(f"{path}: the header has no {needed}")
    names = fields["Variables"]
    points = _count(fields, "No. Points", path)
    flags = fields["Flags"].split()
    complex_ = "complex" in flags
    if not ({"real", "complex"} & set(flags)):
        raise RawError(f"{path}: flags {fields['Flags']!r} name neither real nor complex")
    if points < 1:
        raise RawError(f"{path}: the plot has no points")

    # data
    if mode == "Binary":
        data, at = _binary(blob, at, len(names), points, complex_, path)
    else:
        data, at = _ascii(blob, at, len(names), points, complex_, path)
    if not all(np.all(np.isfinite(column)) for column in data):
        raise RawError(f"{path}: a value is not finite")
    return Plot(fields["Plotname"], flags, names, data), at


def _count(fields, key, path):
    try:
        value = int(fields.get(key, ""))
    except ValueError:
        raise RawError(f"{path}: {key} is not a whole number") from None
    if value < 0:
        raise RawError(f"{path}: {key} is negative")
    return value


def _binary(blob, at, nvars, points, complex_, path):
    width = 16 if complex_ else 8
    size = nvars * points * width
    if len(blob) - at < size:
        raise RawError(f"{path}: truncated: {len(blob) - at} data bytes of {size}")
    raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=at)
    if complex_:
        raw = raw[0::2] + 1j * raw[1::2]
    table = raw.reshape(points, nvars)
    return [table[:, index].copy() for index in range(nvars)], at + size


def _ascii(blob, at, nvars, points, complex_, path):
    words = []
    need = points * (nvars + 1)
    while len(words) < need:
        line, at = _line(blob, at, path) if blob.find(b"\n", at) >= 0 else (blob[at:].decode("ascii", "replace"), len(blob))
        if line.strip():
            words.extend(line.split())
        if at >= len(blob) and len(words) < need:
            raise RawError(f"{path}: truncated: {len(words)} values of {need}")
    if len(words) != need:
        raise RawError(f"{path}: {len(words)} values where {need} were expected")
    table = np.empty((points, nvars), dtype=complex if complex_ else float)
    for point in range(points):
        row = words[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {row[0]!r}")
        for index, word in enumerate(row[1:]):
            table[point, index] = _number(word, complex_, path)
    return [table[:, index].copy() for index in range(nvars)], at


def _number(word, complex_, path):
    try:
        if complex_:
            real, imag = word.split(",")
            return complex(float(real), float(imag))
        value = float(word)
    except ValueError:
        raise RawError(f"{path}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise RawError(f"{path}: {word!r} is not finite")
    return value
