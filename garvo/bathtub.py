import math
import re
from dataclasses import dataclass, field

import numpy as np

CODE_UI = 1.0 / 32          # one interpolator code, nominal


class BathtubError(ValueError):
    """A firmware log or a sweep from which no width can be read."""


# FIRMWARE LINES

@dataclass
class Point:
    code: int
    offset: int
    errors: int
    bits: int
    locked: int = None          # code that the offset counts from
    moved: int = 0              # codes the loop moved over the point's frozen interval
    phase: float = None         # codes from the loop's smoothed code, the offset when None


@dataclass
class FirmwareLog:
    calibration: dict = None    # status, polls, trims
    lock: dict = None           # polls, code
    probe: dict = None          # codes, bits, ppm
    points: list = field(default_factory=list)
    drift: dict = None          # codes, points, bits, largest, per_point, ppm
    done: dict = None           # locked, points, bits_per_point
    error: tuple = None         # (status, message)
    value: dict = None          # address, data of a read command
    wrote: dict = None


_NUMBER = r"(0x[0-9a-fA-F]+|-?[0-9]+)"
_DECIMAL = r"(-?[0-9]+\.[0-9]+)"
_LINES = {
    "calibration": re.compile(rf"calibration status={_NUMBER} polls={_NUMBER} "
                              rf"trims={_NUMBER},{_NUMBER},{_NUMBER},{_NUMBER}"),
    "lock": re.compile(rf"lock polls={_NUMBER} code={_NUMBER}"),
    "probe": re.compile(rf"probe codes={_NUMBER} bits={_NUMBER} ppm={_DECIMAL}"),
    "point": re.compile(rf"point code={_NUMBER} offset={_NUMBER} phase={_DECIMAL} locked={_NUMBER} "
                        rf"moved={_NUMBER} errors={_NUMBER} bits={_NUMBER}"),
    "drift": re.compile(rf"drift codes={_NUMBER} points={_NUMBER} bits={_NUMBER} largest={_NUMBER} "
                        rf"per_point={_DECIMAL} ppm={_DECIMAL}"),
    "done": re.compile(rf"done locked={_NUMBER} points={_NUMBER} bits_per_point={_NUMBER}"),
    "error": re.compile(r"error status=([0-9]+) (\S.*)"),
    "value": re.compile(rf"value address={_NUMBER} data={_NUMBER}"),
    "wrote": re.compile(rf"wrote address={_NUMBER} data={_NUMBER}"),
}


def _number(text):
    if "." in text:
        return float(text)
    return int(text, 16) if text.startswith("0x") else int(text)


def parse_firmware_log(text):
    """Every line of the firmware's stderr; an unknown or repeated line raises BathtubError."""
    log = FirmwareLog()
    for number, line in enumerate(text.splitlines(), 1):
        kind = line.split(" ", 1)[0]
        pattern = _LINES.get(kind)
        match = pattern.fullmatch(line) if pattern else None
        if match is None:
            raise BathtubError(f"firmware line {number} not understood: {line!r}")
        if kind == "error":
            values = (int(match.group(1)), match.group(2))
        else:
            values = [_number(group) for group in match.groups()]
        if kind == "point":
            code, offset, phase, locked, moved, errors, bits = values
            if (not (0 <= code < 64 and 0 <= locked < 64) or abs(phase - offset) >= 1
                    or errors < 0 or bits <= 0 or errors > bits):
                raise BathtubError(f"firmware line {number}: impossible point {line!r}")
            log.points.append(Point(code, offset, errors, bits, locked, moved, phase))
            continue
        if getattr(log, kind) is not None:
            raise BathtubError(f"firmware line {number}: a second {kind} line")
        if kind == "calibration":
            values = {"status": values[0], "polls": values[1], "trims": values[2:]}
        elif kind == "lock":
            values = {"polls": values[0], "code": values[1]}
        elif kind == "probe":
            values = dict(zip(("codes", "bits", "ppm"), values))
        elif kind == "drift":
            values = dict(zip(("codes", "points", "bits", "largest", "per_point", "ppm"), values))
            if values["points"] <= 0 or values["bits"] <= 0:
                raise BathtubError(f"firmware line {number}: impossible drift {line!r}")
        elif kind == "done":
            values = {"locked": values[0], "points": values[1], "bits_per_point": values[2]}
        elif kind in ("value", "wrote"):
            values = {"address": values[0], "data": values[1]}
        setattr(log, kind, values)
    return log


def check_sweep(log):
    """The points of a finished run: one an offset, consecutive about the loop's code."""
    if log.done is None or log.error is not None:
        raise BathtubError("the firmware did not finish its sweep")
    if log.probe is None or log.drift is None:
        raise BathtubError("the firmware printed no drift for its sweep")
    points = log.points
    if len(points) != log.done["points"] or log.drift["points"] != len(points):
        raise BathtubError(f"{len(points)} points printed, the firmware counted {log.done['points']}")
    offsets = [point.offset for point in points]
    if offsets != list(range(offsets[0], offsets[0] + len(offsets))) or 0 not in offsets:
        raise BathtubError(f"offsets {offsets[:3]}... are not consecutive about the locked code")
    for point in points:
        if point.code != (point.locked + point.offset) % 64:
            raise BathtubError(f"point at offset {point.offset} has code {point.code}")
        if point.bits < log.done["bits_per_point"]:
            raise BathtubError(f"point at offset {point.offset} counted {point.bits} bits")
    return points


# ERROR RATES

def bit_error_rate(errors, bits):
    """(rate, upper_bound) of one point from the PRBS7 checker's counts.

    The checker compares each bit with the XOR of the bits 6 and 7 before it, so a bit error
    counts up to three times. For independent errors of rate p it counts a share
    (1 - (1 - 2p)^3) / 2, which is inverted here. A rate is never put below one error in
    the bits counted, and a point without errors is that bound.
    """
    if bits <= 0 or errors < 0 or errors > bits:
        raise BathtubError(f"impossible counts: {errors} errors in {bits} bits")
    floor = 1.0 / bits
    if errors == 0:
        return floor, True
    share = min(errors / bits, 0.5)
    rate = 0.5 * (1.0 - (1.0 - 2.0 * share) ** (1.0 / 3.0))
    return max(rate, floor), False


def _crossing(inside, outside, log_target):
    """Offset of the target rate between two points, linear in log10 of the rate."""
    (x_in, log_in), (x_out, log_out) = inside, outside
    if not (math.isfinite(log_in) and math.isfinite(log_out)) or log_out <= log_in:
        return 0.5 * (x_in + x_out)
    share = (log_target - log_in) / (log_out - log_in)
    return x_in + min(max(share, 0.0), 1.0) * (x_out - x_in)


def bathtub_width(points, target, step_ui=CODE_UI):
    """(width in UI, left edge, right edge in codes) of the bathtub about offset 0.

    A point is open when its rate, or its upper bound, is at most target. Each edge lies
    between the last open point and the first closed one, interpolated in log10 of the
    rate at the points' phases (their offsets where no phase is given). A point without
    errors stands at its upper bound, which places the edge no further out than the true
    one. A closed locked code gives a width of zero.
    """
    if not 0 < target < 0.5:
        raise BathtubError(f"target rate {target} outside (0, 0.5)")
    ordered = sorted(points, key=lambda point: point.offset)
    offsets = [point.offset for point in ordered]
    if not offsets or offsets != list(range(offsets[0], offsets[0] + len(offsets))) or 0 not in offsets:
        raise BathtubError("the points need consecutive offsets that include 0")
    positions = [point.offset if point.phase is None else point.phase for point in ordered]
    if any(later <= earlier for earlier, later in zip(positions, positions[1:])):
        raise BathtubError("the points' phases do not rise with their offsets")
    logs = [math.log10(bit_error_rate(point.errors, point.bits)[0]) for point in ordered]
    log_target = math.log10(target)
    centre = offsets.index(0)
    if logs[centre] > log_target:
        return 0.0, 0.0, 0.0

    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(ordered) and logs[index + direction] <= log_target:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(ordered):
            raise BathtubError("the bathtub is open to the end of the sweep, so its edge is unknown")
        edges.append(_crossing((positions[index], logs[index]), (positions[outer], logs[outer]),
                               log_target))
    return (edges[1] - edges[0]) * step_ui, edges[0], edges[1]


def eye_width(log10_rates, centre_index, target):
    """Width in UI of the run of phases about centre_index at which log10_rates <= log10(target).

    log10_rates covers one UI on an even grid and wraps round.
    """
    rates = np.asarray(log10_rates, dtype=float)
    if rates.ndim != 1 or rates.size < 2 or not np.all(np.isfinite(rates) | (rates < 0)):
        raise BathtubError("the eye's rates must be one finite row")
    count = rates.size
    centre = int(centre_index) % count
    open_phases = rates <= math.log10(target)
    if not open_phases[centre]:
        return 0.0
    if open_phases.all():
        raise BathtubError("the eye is open at every phase, so its width is unknown")
    edges = []
    for direction in (-1, 1):
        step = 0
        while open_phases[(centre + direction * (step + 1)) % count]:
            step += 1
        inner = rates[(centre + direction * step) % count]
        outer = rates[(centre + direction * (step + 1)) % count]
        edges.append(direction * _crossing((step, inner), (step + 1, outer), math.log10(target)))
    return (edges[1] - edges[0]) / count


# DRIFT

def drift_figures(log):
    """Drift of a finished sweep, checked against its points: codes a point, far-end ppm and
    the movement of largest size in one frozen interval."""
    drift = log.drift
    if drift is None:
        raise BathtubError("the firmware printed no drift line")
    moved = [point.moved for point in log.points]
    if len(moved) != drift["points"]:
        raise BathtubError(f"drift over {drift['points']} points, {len(moved)} printed")
    largest = max(moved, key=abs)
    if largest != drift["largest"]:
        raise BathtubError(f"largest movement {drift['largest']}, the points give {largest}")
    per_point = drift["codes"] / drift["points"]
    ppm = -1e6 * drift["codes"] * CODE_UI / drift["bits"]
    if abs(per_point - drift["per_point"]) > 6e-4 or abs(ppm - drift["ppm"]) > 6e-3:
        raise BathtubError(f"drift line {drift} does not follow from its own counts")
    return {"codes_per_point": per_point, "ppm": ppm, "largest_codes": largest}
