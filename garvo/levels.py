"""Level of each sampler output at the rising clock edges that retime it.

An output must sit at a rail when the next stage takes it. Each output is read at every
rising crossing of half the supply by its retiming clock from start on, linearly
interpolated between time points, and its distance from the nearer rail is given in
percent of the supply. The worst level is the largest such distance over every edge of
every output.
"""

from dataclasses import dataclass

import numpy as np

from garvo.pi_phase import crossings


class LevelError(ValueError):
    """A missing or garbled waveform, or a clock with no edge to read at."""


@dataclass
class Worst:
    level_pct: float            # distance from the nearer rail, percent of vdd
    output: str
    time_s: float
    edges: int                  # edges read, over every output


def wave(table, name, length):
    if name not in table:
        raise LevelError(f"vector '{name}' is missing")
    values = np.asarray(table[name], dtype=float)
    if values.ndim != 1 or values.size != length:
        raise LevelError(f"'{name}' must be a 1-D waveform as long as time")
    if not np.all(np.isfinite(values)):
        raise LevelError(f"'{name}' holds a non-finite value")
    return values


def levels_at_edges(time, clock, output, vdd, start=0.0):
    """(rising crossings of vdd/2 by clock from start, distance of output from the nearer
    rail there in percent of vdd)."""
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise LevelError(f"the clock has no rising crossing after {start * 1e9:g} ns")
    level = np.interp(edges, time, output)
    return edges, np.minimum(np.abs(level), np.abs(vdd - level)) / vdd * 100


def worst_level(table, retiming, vdd, start=0.0):
    """Worst output level at its retiming edges.

    table maps 'time' and vector names to waveforms, and retiming maps each output's
    vector name to the vector name of its retiming clock.
    """
    if not vdd > 0:
        raise LevelError("vdd must be positive")
    if not retiming:
        raise LevelError("no outputs to read")
    if "time" not in table:
        raise LevelError("vector 'time' is missing")
    time = np.asarray(table["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise LevelError("time must be a finite 1-D array of at least two points")
    if np.any(np.diff(time) < 0):
        raise LevelError("time is not monotonic")

    found = None
    edges = 0
    for output, clock in retiming.items():
        times, levels = levels_at_edges(time, wave(table, clock, time.size),
                                        wave(table, output, time.size), vdd, start)
        edges += times.size
        index = int(np.argmax(levels))
        if found is None or levels[index] > found.level_pct:
            found = Worst(float(levels[index]), output, float(times[index]), 0)
    found.edges = edges
    return found
