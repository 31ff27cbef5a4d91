"""Waveform files written by ngspice's wrdata."""

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array. The scale column keeps its own
    name (time or frequency). A vector that fills two columns is complex.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise ValueError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} does not fit {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds nan or inf")

    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def need(vectors, *names):
    """Return the named vectors, failing on any that is missing."""
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"missing vectors: {', '.join(missing)}")
    return [vectors[name] for name in names]


def crossing(time, value, level, edge="rise", after=None):
    """Time of the first crossing of level on the given edge, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"unknown edge {edge}")
    if hits.size == 0:
        raise ValueError(f"no {edge} through {level} after {after}")
    index = start + hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, value, level, edge="rise"):
    """Times of every crossing of level on the given edge."""
    times = []
    after = None
    while True:
        try:
            found = crossing(time, value, level, edge, after)
        except ValueError:
            return np.array(times)
        times.append(found)
        index = int(np.searchsorted(time, found, side="right"))
        if index >= len(time) - 1:
            return np.array(times)
        after = time[index]


def value_at(time, value, when):
    """Value at a time inside the record, interpolated."""
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when} lies outside the record")
    return float(np.interp(when, time, value))


def read_raw(path):
    """Read a real-valued binary rawfile written by ngspice's write command.

    Returns a dict from vector name to array, as read_wrdata does.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in header[index + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} has no variable or point count") from error
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise ValueError(f"{path}: expected {count} real vectors, found {len(names)}")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size < count * points:
        raise ValueError(f"{path} is cut short: {values.size} of {count * points} values")
    table = values[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds nan or inf")
    return {name: table[:, column] for column, name in enumerate(names)}
