"""Reading ngspice tables and finding edges"""

import math
from pathlib import Path

import numpy as np


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no header line that starts with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a row that is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise ValueError(f"{path} holds no table of {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} holds a value that is not finite, or time runs backwards")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def read_raw(path):
    """Plots of an ASCII ngspice raw file, as [(names, rows)] with one list of values a row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    plots, i = [], 0
    while i < len(lines):
        if not lines[i].startswith("Title:"):
            i += 1
            continue

        # read the header up to the variable list
        header = {}
        while i < len(lines) and not lines[i].startswith("Variables:"):
            key, _, value = lines[i].partition(":")
            header[key.strip()] = value.strip()
            i += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: a plot has no variable or point count") from None
        complex_values = "complex" in header.get("Flags", "")
        names = []
        for line in lines[i + 1:i + 1 + count]:
            fields = line.split("\t")
            if len(fields) < 3:
                raise ValueError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[2])
        i += 1 + count
        if len(names) != count or i >= len(lines) or not lines[i].startswith("Values:"):
            raise ValueError(f"{path}: no values after the variables")

        # read the values, one a line, the point index before the first of each point
        numbers, i = [], i + 1
        while len(numbers) < points * count and i < len(lines):
            line, i = lines[i], i + 1
            if not line.strip():
                continue
            text = line.split("\t")[-1].strip()
            try:
                if complex_values:
                    real, imag = text.split(",")
                    numbers.append(complex(float(real), float(imag)))
                else:
                    numbers.append(float(text.split(",")[0]))
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line!r}") from None
        if len(numbers) != points * count:
            raise ValueError(f"{path}: {len(numbers)} values where {points * count} were due")
        plots.append((names, [numbers[p * count:(p + 1) * count] for p in range(points)]))
    if not plots:
        raise ValueError(f"{path} holds no plot")
    return plots


def read_ac(path, names):
    """The frequency and the named vectors of the single AC plot of a raw file, as {name: complex array}."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise ValueError(f"{path} holds {len(plots)} plots, not one")
    header, rows = plots[0]
    missing = [name for name in ("frequency", *names) if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    data = np.array(rows, dtype=complex)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name)] for name in names}
    table["frequency"] = data[:, header.index("frequency")].real
    if np.any(np.diff(table["frequency"]) <= 0) or table["frequency"][0] <= 0:
        raise ValueError(f"{path}: the frequencies do not rise from above zero")
    return table


def read_point(path, names):
    """The named values of the single operating-point plot of a raw file, as {name: float}."""
    plots = read_raw(path)
    if len(plots) != 1 or len(plots[0][1]) != 1:
        raise ValueError(f"{path} holds no single operating point")
    header, rows = plots[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    values = {name: rows[0][header.index(name)] for name in names}
    if any(isinstance(value, complex) or not math.isfinite(value) for value in values.values()):
        raise ValueError(f"{path} holds a value that is not a finite real number")
    return values


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    """value at the times given, by linear interpolation."""
    if len(at) and (min(at) < time[0] or max(at) > time[-1]):
        raise ValueError("a sample time lies outside the run")
    return np.interp(at, time, value)


def average(time, value, start, stop):
    """Mean of value over [start, stop], integrated by the trapezoid rule on the simulator's own steps."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def smoothed(time, value, window, step=5e-9):
    """value on a uniform grid of step, averaged over a sliding window centred on each point, as (grid, averaged)."""
    if not (0 < step < window < time[-1] - time[0]):
        raise ValueError(f"window {window:g} s does not fit the run")
    grid = np.arange(time[0], time[-1], step)
    width = int(round(window / step))
    kernel = np.ones(width) / width
    averaged = np.convolve(np.interp(grid, time, value), kernel, mode="valid")
    first = (width - 1) // 2
    return grid[first:first + len(averaged)], averaged


def finite(value, what):
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value
