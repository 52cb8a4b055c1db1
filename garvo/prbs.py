"""PRBS7 source and the differential PWL stimulus that carries it into ngspice.

The sequence comes from the Fibonacci register of x^7 + x^6 + 1. Each step shifts the
register left and feeds back bit 6 XOR bit 5, and that feedback bit is the output. From
the seed 0x7F (all ones) the output obeys s[n] = s[n-6] XOR s[n-7] and begins
0000001000001100001010001111, with a period of 127 bits.

The stimulus is an include file with two PWL voltage sources, one per side, both
referred to a given node:

    vdatap <positive> <reference> pwl(...)
    vdatan <negative> <reference> pwl(...)

Bit k occupies start + k*ui to start + (k+1)*ui. A change of level ramps linearly from
0 to 100% over the edge time, starting at the bit boundary, so the crossing lies half
an edge after it. Before the first bit both sides hold the first bit's levels. The
amplitude is the peak-to-peak differential voltage of the sources themselves, so a
source behind 50 ohm per side into a matched 100 ohm load delivers half of it. A one
drives the positive side high.
"""

import numpy as np

UI = 500e-12
EDGE = 100e-12
SEED = 0x7F
PERIOD = 127


def prbs7(count, seed=SEED):
    """First count bits of PRBS7 (x^7 + x^6 + 1) from the 7-bit seed, as uint8 0/1."""
    if not 0 < seed < 128:
        raise ValueError("seed must be a nonzero 7-bit value")
    if count < 0:
        raise ValueError("count must not be negative")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits


def pwl_points(bits, low, high, start, ui=UI, edge=EDGE, idle=None):
    """Corner times and levels of one side's PWL for the bit stream, run-length merged.

    With idle given, the side holds that level until start and ramps into bit 0 over one
    edge, so an AC-coupled bench starts from its operating point with no offset.
    """
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty array of 0 and 1")
    if not 0 < edge < ui:
        raise ValueError("edge must be positive and shorter than one UI")
    if start < 0:
        raise ValueError("start must not be negative")

    levels = np.where(bits == 1, high, low)
    if idle is None:
        times = [0.0]
        values = [levels[0]]
    else:
        times = [0.0, start, start + edge] if start > 0 else [0.0, edge]
        values = [idle, idle, levels[0]] if start > 0 else [idle, levels[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * ui
            times += [boundary, boundary + edge]
            values += [levels[index - 1], levels[index]]
    stop = start + len(bits) * ui
    if stop > times[-1]:
        times.append(stop)
        values.append(levels[-1])
    return np.array(times), np.array(values, dtype=float)


def pwl_source(name, positive, negative, times, values):
    """One ngspice PWL voltage source, continued over as many lines as needed."""
    pairs = [f"{time:.6e} {value:.6e}" for time, value in zip(times, values)]
    lines = [f"{name} {positive} {negative} pwl("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[index:index + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def write_stimulus(path, bits, amplitude, common_mode, start, positive="datap",
                   negative="datan", reference="0", ui=UI, edge=EDGE, idle=False):
    """Write the include file with vdatap and vdatan; returns the PWL corner times.

    amplitude is the differential peak-to-peak source voltage (V), common_mode the
    level of both sides around which they swing (V), start the time of bit 0 (s). With
    idle set, both sides rest at the common mode until bit 0.
    """
    if amplitude <= 0:
        raise ValueError("amplitude must be positive")
    quarter = amplitude / 4
    rest = common_mode if idle else None
    times, plus = pwl_points(bits, common_mode - quarter, common_mode + quarter, start, ui, edge,
                             rest)
    _, minus = pwl_points(1 - np.asarray(bits), common_mode - quarter, common_mode + quarter,
                          start, ui, edge, rest)
    text = [
        f"* PRBS stimulus, {len(bits)} bits at {1 / ui / 1e9:g} Gb/s from {start * 1e9:g} ns,"
        f" {amplitude * 1e3:g} mVppd open circuit, common mode {common_mode:g} V,"
        f" {edge * 1e12:g} ps edges",
        pwl_source("vdatap", positive, reference, times, plus),
        pwl_source("vdatan", negative, reference, times, minus),
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return times
