import math
import re

import numpy as np

from garvo.miller import MillerError, parse_element, spice_number, subcircuit_body

LOAD_MODEL = "rsil"
MIN_WINDOW_POINTS = 20


class CommonModeError(ValueError):
    pass


# NETLIST

def load_resistor(text, node, cell="la", supply="vdd"):
    """Name of the one load resistor from supply to node inside cell."""
    try:
        elements = [element for element in map(parse_element, subcircuit_body(text, cell))
                    if element]
    except MillerError as error:
        raise CommonModeError(str(error)) from error
    loads = [name for kind, name, nodes, model, _ in elements
             if kind == "x" and model == LOAD_MODEL and len(nodes) >= 2
             and set(nodes[:2]) == {supply, node}]
    if len(loads) != 1:
        raise CommonModeError(f"{len(loads)} {LOAD_MODEL} from {supply} to {node} in {cell}, "
                              "expected one")
    return loads[0]


def raised_netlist(text, name, factor, cell="la"):
    """Netlist text with the length of resistor name inside cell multiplied by factor."""
    if not (math.isfinite(factor) and factor > 0):
        raise CommonModeError(f"factor is {factor}")
    lines = text.splitlines()
    inside = False
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words[:1] == [name.lower()]:
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise CommonModeError(f"{name} continues on the next line")
            found = re.findall(r"(?<=\s)l\s*=\s*(\S+)", line, re.IGNORECASE)
            if len(found) != 1:
                raise CommonModeError(f"{name} has {len(found)} l= parameters, expected one")
            try:
                length = spice_number(found[0])
            except MillerError as error:
                raise CommonModeError(str(error)) from error
            raised = re.sub(r"(?<=\s)l\s*=\s*\S+", f"l={length * factor * 1e6:.6g}u", line,
                            flags=re.IGNORECASE)
            return "\n".join(lines[:number] + [raised] + lines[number + 1:]) + "\n"
    raise CommonModeError(f"no {name} inside subcircuit {cell}")


# MEASURES

def window_mean(time, value, start, stop):
    """Mean of value from start up to, not including, stop."""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise CommonModeError(f"{np.count_nonzero(inside)} points in {start:.3g}..{stop:.3g} s, "
                              f"expected at least {MIN_WINDOW_POINTS}")
    return float(value[inside].mean())


def step_response(time, value, at, settle, window):
    """(settled change, peak change) of value after a step at time at.

    The settled change is the mean over settle..settle + window after the step less the mean
    over the window that ends at it. The peak change is the largest departure from that earlier
    mean between the step and the end of the settled window, with its sign.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise CommonModeError("time and value must be 1-D, of equal length, time not falling")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CommonModeError("non-finite time or value")
    if not (settle >= 0 and window > 0):
        raise CommonModeError("settling time must not be negative and the window positive")
    end = at + settle + window
    if time[0] > at - window or time[-1] < end:
        raise CommonModeError(f"waveform {time[0]:.3g}..{time[-1]:.3g} s does not hold "
                              f"{at - window:.3g}..{end:.3g} s")
    before = window_mean(time, value, at - window, at)
    settled = window_mean(time, value, at + settle, end) - before
    inside = (time >= at) & (time <= end)
    departure = value[inside] - before
    peak = float(departure[np.argmax(np.abs(departure))])
    return settled, peak
