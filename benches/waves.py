"""ngspice raw files and the few waveform measures the benches need."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Reads a real (transient) ngspice raw file, binary or ASCII, into {name: array}."""
    with open(path, "rb") as handle:
        blob = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks sizes") from error
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables")

    if kind == "binary":
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        if data.size != count * points:
            raise RawError(f"{path}: {data.size} values, expected {count * points}")
        table = data.reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        numbers = []
        for index, token in enumerate(tokens):
            # each point starts with its index
            if index % (count + 1) != 0:
                numbers.append(float(token))
        if len(numbers) != count * points:
            raise RawError(f"{path}: {len(numbers)} values, expected {count * points}")
        table = np.array(numbers).reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def signal(waves, name):
    """A saved vector by its ngspice name, for example v(clk) or i(vmacro)."""
    key = name.lower()
    if key in waves:
        return waves[key]
    if key.startswith("v(") and key[2:-1] in waves:
        return waves[key[2:-1]]
    if key.startswith("i(") and key[2:-1] + "#branch" in waves:
        return waves[key[2:-1] + "#branch"]
    raise RawError(f"{name} was not saved")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    left, right = values[index], values[index + 1]
    fraction = (level - left) / (right - left)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
