"""Reader of ngspice wrdata tables, a check of one waveform and a resampler onto a uniform grid.

The tables are written with `set wr_singlescale` and `set wr_vecnames`, so the first
line names the columns (the scale, time or frequency, then one name per vector) and
each further line holds one value per column. Names are returned in lower case, as
ngspice prints them. Equal consecutive scale values are accepted, because ngspice can
print two points at a breakpoint with the same eight digits. A falling scale is not.
"""

import os

import numpy as np

SCALES = ("time", "frequency")


class WaveformError(ValueError):
    """A wrdata table that is missing, empty, garbled or lacks a vector."""


def read_wrdata(path, names=None):
    """Read a wrdata table into {column name: numpy array}, the scale column first.

    names, if given, lists vectors that must be present (case-insensitive).
    """
    if not os.path.isfile(path):
        raise WaveformError(f"wrdata file not found: {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"wrdata file is empty: {path}")

    header = lines[0].split()
    scale = header[0].lower()
    if scale not in SCALES:
        raise WaveformError(f"{path}: first column is '{header[0]}', expected one of {SCALES}")
    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise WaveformError(f"{path}: repeated column names {header}")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header without data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")

    if np.any(np.diff(table[:, 0]) < 0):
        bad = int(np.argmax(np.diff(table[:, 0]) < 0)) + 3
        raise WaveformError(f"{path}:{bad}: {scale} column is not monotonic")

    data = {name: table[:, index].copy() for index, name in enumerate(columns)}
    for name in names or ():
        if name.lower() not in data:
            raise WaveformError(f"{path}: vector '{name}' missing, columns are {header}")
    return data


def trace(time, values, name, error=WaveformError, shortest=1):
    """time and one waveform as float arrays, or error for a bad shape, a non-finite value
    or a falling time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < shortest:
        raise error(f"{name} must be a 1-D waveform as long as time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error(f"time or {name} holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise error("time is not monotonic")
    return time, values


def resample(time, values, step, start=None, stop=None):
    """Linear interpolation of values(time) onto a uniform grid; returns (grid, values).

    The grid runs from start (default: first time) in steps of step up to stop
    (default: last time), and must lie inside the data.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of equal length, at least 2")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not step > 0:
        raise ValueError("step must be positive")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    tolerance = 1e-9 * step
    if start < time[0] - tolerance or stop > time[-1] + tolerance or stop <= start:
        raise ValueError(f"grid {start:.6g}..{stop:.6g} s is outside the data "
                         f"{time[0]:.6g}..{time[-1]:.6g} s")

    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)

    # interpolate from the last point at or before each grid time, so a repeated time
    # point stays a step and takes its later value
    left = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    right = left + 1
    span = time[right] - time[left]
    weight = np.divide(grid - time[left], span, out=np.ones_like(grid), where=span > 0)
    weight = np.clip(weight, 0.0, 1.0)
    return grid, values[left] + weight * (values[right] - values[left])
