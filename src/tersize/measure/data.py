"""The wrdata tables that the testbenches write, and waveform crossings."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# wrdata tables

def read_table(path, columns) -> dict[str, np.ndarray]:
    """The scale (first column, as "scale") and the named columns.

    The file is one that ngspice writes by wrdata with wr_singlescale and wr_vecnames set.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    names = lines[0].split()
    if not names or any(is_number(name) for name in names):
        raise MeasureError(f"{path}, line 1: no header of vector names (ngspice needs set wr_vecnames)")
    missing = [column for column in columns if column not in names]
    if missing:
        raise MeasureError(f"{path}, line 1: no column {', '.join(missing)} in the header {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields where the header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: {name} is {field!r}, not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {name} is {field}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows below the header")

    data = np.array(rows)
    table = {"scale": data[:, 0]}
    for column in columns:
        places = [index for index, name in enumerate(names) if name == column]
        # wrdata repeats the scale when it is named as a vector too, which is harmless
        if any(not np.array_equal(data[:, places[0]], data[:, place]) for place in places[1:]):
            raise MeasureError(f"{path}, line 1: the header holds {column} twice with different values")
        table[column] = data[:, places[0]]
    return table


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Waveforms

def rising_crossings(time, values, level) -> np.ndarray:
    """Times at which values rises through level, interpolated between points."""
    places = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    fraction = (level - values[places]) / (values[places + 1] - values[places])
    return time[places] + fraction * (time[places + 1] - time[places])
