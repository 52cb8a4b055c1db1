"""Energy per bit, and the peak and point-to-point rms of the supply current.

ngspice gives the current of a voltage source as flowing into its positive terminal,
so a supply that delivers power shows a negative current. The power drawn from the
supply is therefore -v * i, and a window in which the source absorbs energy overall is
rejected, because it means the wrong source or sign was passed.
"""

import numpy as np

from garvo import waveform


class EnergyError(ValueError):
    """Missing, garbled or too short data, or a window the supply does not feed."""


def _window(time, values, start, stop):
    """Samples inside [start, stop] with the window edges interpolated in."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([[edges[0]], values[inside], [edges[1]]]))


def energy_per_bit(time, current, voltage, start, stop, bit_rate=2e9):
    """Energy (J) per bit drawn from a supply source between start and stop (s).

    current is the ngspice branch current of the source (A, negative when it supplies),
    voltage its voltage (V, a number or a waveform on the same time points).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape) \
        if np.ndim(voltage) == 0 else np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise EnergyError("time must be a 1-D array of at least two points")
    if current.shape != time.shape or voltage.shape != time.shape:
        raise EnergyError("current and voltage must match time")
    for name, array in (("time", time), ("current", current), ("voltage", voltage)):
        if not np.all(np.isfinite(array)):
            raise EnergyError(f"{name} holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise EnergyError("time is not monotonic")
    if not bit_rate > 0:
        raise EnergyError("bit_rate must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyError(f"window {start:.6g}..{stop:.6g} s is outside the data "
                          f"{time[0]:.6g}..{time[-1]:.6g} s")

    power = -voltage * current
    times, values = _window(time, power, start, stop)
    energy = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    if energy <= 0:
        raise EnergyError(f"the source absorbs {-energy:.4g} J over the window; "
                          "pass the supply source's own ngspice current")
    return energy / ((stop - start) * bit_rate)


def supply_current(time, current, start, stop):
    """Peak and point-to-point rms (A) of the current drawn from a supply between start and stop.

    current is the ngspice branch current of the source, so the drawn current is -current.
    The points are the simulator's own. The point-to-point rms is the rms of the change
    from each point to the next inside the window, which trapezoidal ringing in a branch
    on the ideal supply would inflate to tens of milliamperes.
    """
    time, current = waveform.trace(time, current, "current", EnergyError)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise EnergyError(f"fewer than two points between {start:.6g} and {stop:.6g} s")
    drawn = -current[inside]
    return float(np.max(drawn)), float(np.sqrt(np.mean(np.diff(drawn) ** 2)))


def supply_droop(time, voltage, nominal, start, stop):
    """Largest fall (V) of a supply node below its nominal level between start and stop."""
    time, voltage = waveform.trace(time, voltage, "voltage", EnergyError)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise EnergyError(f"no point between {start:.6g} and {stop:.6g} s")
    return float(nominal - np.min(voltage[inside]))
