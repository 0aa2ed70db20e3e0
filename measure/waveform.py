# Waveform reading and edge search

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def plain(name):
    """A vector name as ngspice may write it, for a schematic or an extracted cell: v(xdut.x1.n) is x1_n."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.replace(".", "_")


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = [plain(word) for word in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    columns = {name: rows[:, index] for index, name in enumerate(header)}
    found = {}
    for name in ["time", *names]:
        key = plain(name)
        if key not in columns:
            raise MeasureError(f"{path} has no column {name} (it has {', '.join(header)})")
        found[name] = columns[key]
    if np.any(np.diff(found["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return found


def crossings(time, values, level, rising=True):
    """Times at which values pass level in the given direction, by linear interpolation."""
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return list(time[index] + share * (time[index + 1] - time[index]))


def at(time, values, moment):
    """The value at one moment, interpolated."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def slope(time, values, moment, span):
    """Mean slope over span around a moment."""
    return (at(time, values, moment + span / 2) - at(time, values, moment - span / 2)) / span


def finite(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value
