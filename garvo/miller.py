import math
import re

import numpy as np

PEAKING_LIMIT_DB = 3.0
SPEC_PEAKING_DB = 1.5
REFERENCE_HZ = 100e6
STOP_HZ = 20e9

# A ring counts as sustained when its swing in the late window is at least half of that in
# the early window, two nanoseconds before, and at least a tenth of the settled output step.
# A ring at 3 GHz loses more than half in that time unless its Q is above about 27. The floor
# keeps a flat output and the droop of the AC coupling, some uV in a window, from counting.
EARLY_WINDOW = (0.3e-9, 1.3e-9)
LATE_WINDOW = (2.5e-9, 3.5e-9)
SUSTAIN_RATIO = 0.5
FLOOR_OF_STEP = 0.1
MIN_WINDOW_POINTS = 20

# STAGES
# Each side: input pair gate, its own drain, and the opposite output that its Miller
# capacitor goes to.
STAGES = {
    "s1": (("inp", "o1n", "o1p"), ("inn", "o1p", "o1n")),
    "s2": (("o1p", "o2n", "o2p"), ("o1n", "o2p", "o2n")),
    "s3": (("o2p", "outn", "outp"), ("o2n", "outp", "outn")),
}
PAIR_MODEL = "sg13_lv_nmos"
MILLER_MODEL = "cap_cmim"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$")


class MillerError(ValueError):
    pass


# NETLIST

def spice_number(token):
    match = NUMBER.match(token.strip().lower())
    if not match:
        raise MillerError(f"not a SPICE number: '{token}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MillerError(f"continuation with nothing before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_body(text, name):
    """Lines between '.subckt NAME' and its '.ends'; exactly one such subcircuit."""
    bodies = []
    body = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif words[0] == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise MillerError(f"subcircuit {name} has no .ends")
    if len(bodies) != 1:
        raise MillerError(f"{len(bodies)} subcircuits named {name}, expected one")
    return bodies[0]


def parse_element(line):
    """(kind, name, nodes, model, params) of an X or C line, None for any other."""
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    kind = words[0][0]
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise MillerError(f"instance without nodes or model: '{line}'")
        return "x", words[0], positional[:-1], positional[-1], params
    if kind == "c":
        if len(words) < 4 or "=" in words[3]:
            raise MillerError(f"capacitor without a value: '{line}'")
        return "c", words[0], words[1:3], None, {"c": spice_number(words[3])}
    return None


def find_sides(text, cell="la"):
    """Input devices, Miller capacitor and wiring capacitance of each side of each stage."""
    elements = [element for element in map(parse_element, subcircuit_body(text, cell)) if element]
    sides = {}
    for stage, pairs in STAGES.items():
        for index, (gate, drain, opposite) in enumerate(pairs):
            side = f"{stage}{'ab'[index]}"
            devices = [(name, params) for kind, name, nodes, model, params in elements
                       if kind == "x" and model == PAIR_MODEL and len(nodes) == 4
                       and nodes[1] == gate and drain in (nodes[0], nodes[2])
                       and nodes[0] != nodes[2]]
            if not devices:
                raise MillerError(f"{side}: no {PAIR_MODEL} with gate {gate} and drain {drain}")
            same_side = [name for kind, name, nodes, model, _ in elements
                         if kind == "x" and model == MILLER_MODEL and set(nodes) == {gate, drain}]
            if same_side:
                raise MillerError(f"{side}: {MILLER_MODEL} {same_side[0]} from {gate} to its own "
                                  f"side's output {drain}")
            miller = [(name, params) for kind, name, nodes, model, params in elements
                      if kind == "x" and model == MILLER_MODEL and set(nodes) == {gate, opposite}]
            if len(miller) != 1:
                raise MillerError(f"{side}: {len(miller)} {MILLER_MODEL} between {gate} and "
                                  f"{opposite}, expected one")

            # the operating-point values read per instance do not carry a multiplier
            for name, params in devices + miller:
                if spice_number(params.get("m", "1")) != 1:
                    raise MillerError(f"{side}: {name} has m={params['m']}")
            wire_gd = sum(params["c"] for kind, _, nodes, _, params in elements
                          if kind == "c" and set(nodes) == {gate, drain})
            wire_miller = sum(params["c"] for kind, _, nodes, _, params in elements
                              if kind == "c" and set(nodes) == {gate, opposite})
            sides[side] = {"stage": stage, "gate": gate, "drain": drain, "opposite": opposite,
                           "devices": [name for name, _ in devices], "miller": miller[0][0],
                           "wire_gd": wire_gd,
                           "wire_miller": wire_miller}
    return sides


def scaled_netlist(text, scaled, cell="la", parameter="kmiller"):
    """Netlist text with an ideal (k - 1) C beside each Miller capacitor, inside the cell.

    scaled maps a capacitor's name to (node, node, farads).
    """
    lines = text.splitlines()
    inside = False
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            added = [f"cscale_{name} {first} {second} {{({parameter} - 1) * {farads:.6e}}}"
                     for name, (first, second, farads) in scaled.items()]
            return "\n".join(lines[:number] + added + lines[number:]) + "\n"
    raise MillerError(f"no .ends for subcircuit {cell}")


# MEASURES

def largest(values):
    """(name, value) of the largest of a {name: value} mapping."""
    if not values:
        raise MillerError("nothing to pick from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MillerError(f"{name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]


def gain_at(frequency, gain_db, reference=REFERENCE_HZ):
    return float(np.interp(np.log(reference), np.log(frequency), gain_db))


def peaking_db(frequency, gain_db, reference=REFERENCE_HZ, stop=STOP_HZ):
    """Largest gain from reference to stop, less the gain at reference."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 2:
        raise MillerError("frequency and gain must be 1-D and of equal length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise MillerError("non-finite frequency or gain")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MillerError("frequency must rise from above zero")
    if not frequency[0] <= reference < stop <= frequency[-1]:
        raise MillerError(f"table {frequency[0]:.3g}..{frequency[-1]:.3g} Hz does not hold "
                          f"{reference:.3g}..{stop:.3g} Hz")
    at_reference = gain_at(frequency, gain_db, reference)
    band = gain_db[(frequency >= reference) & (frequency <= stop)]
    return max(float(band.max()), at_reference) - at_reference


def swing(time, value, start, stop):
    """Peak-to-peak of value over start..stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise MillerError(f"{np.count_nonzero(inside)} points in {start:.3g}..{stop:.3g} s, "
                          f"expected at least {MIN_WINDOW_POINTS}")
    return float(value[inside].max() - value[inside].min())


def sustained(time, value, step_time, output_step):
    """True when the ringing after an input step at step_time does not decay."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MillerError("time and value must be 1-D, of equal length, time not falling")
    if not (np.all(np.isfinite(value)) and output_step > 0):
        raise MillerError("non-finite value or no output step")
    if time[-1] < step_time + LATE_WINDOW[1]:
        raise MillerError(f"transient ends at {time[-1]:.3g} s, before the late window")
    early = swing(time, value, step_time + EARLY_WINDOW[0], step_time + EARLY_WINDOW[1])
    late = swing(time, value, step_time + LATE_WINDOW[0], step_time + LATE_WINDOW[1])
    return late >= SUSTAIN_RATIO * early and late >= FLOOR_OF_STEP * output_step


def net_input(cgs, cgd, cmim, gain):
    """Input capacitance of one side: Cgs + Cgd (1 + A) - Cm (A - 1) at stage gain A."""
    for name, value in (("cgs", cgs), ("cgd", cgd), ("cmim", cmim), ("gain", gain)):
        if not math.isfinite(value) or value < 0:
            raise MillerError(f"{name} is {value}")
    if gain == 0:
        raise MillerError("stage gain is zero")
    return cgs + cgd * (1 + gain) - cmim * (gain - 1)


def stage_inputs(sides, caps, gains):
    """Larger net input capacitance of the two sides of each stage.

    caps maps a side to its {"cgs", "cgd", "cmim"} with wiring included, and gains a stage
    to its differential gain at the operating point.
    """
    result = {}
    for stage in STAGES:
        names = [name for name, side in sides.items() if side["stage"] == stage]
        if len(names) != 2:
            raise MillerError(f"{stage}: {len(names)} sides, expected two")
        if stage not in gains:
            raise MillerError(f"{stage}: no gain")
        result[stage] = largest({name: net_input(caps[name]["cgs"], caps[name]["cgd"],
                                                 caps[name]["cmim"], gains[stage])
                                 for name in names})[1]
    return result


# SEARCH

def first_index(count, flagged, stride):
    """First index below count at which flagged(index) holds, or None.

    flagged is tried at every stride-th index and the last, and then at each index inside
    the first interval that ends flagged, so a flag that comes and goes within one stride
    is not seen.
    """
    if count < 2 or stride < 1:
        raise MillerError("need two indices or more and a positive stride")
    coarse = list(range(0, count, stride))
    if coarse[-1] != count - 1:
        coarse.append(count - 1)
    previous = None
    for index in coarse:
        if flagged(index):
            if previous is not None:
                for fine in range(previous + 1, index):
                    if flagged(fine):
                        return fine
            return index
        previous = index
    return None


def first_limit(count, peaks, rings, stride):
    """Index of the first k that peaks or rings, or None when none does below count.

    peaks(index) is an AC verdict and rings(index) a transient one. rings is called at the
    drawn k, at the last k below the first peak and, only when that one rings, in a
    bisection of ceil(log2(count)) steps, which assumes ringing persists as k grows.
    """
    first_peak = first_index(count, peaks, stride)
    if first_peak == 0 or rings(0):
        return 0
    clean = count - 1 if first_peak is None else first_peak - 1
    if clean == 0 or not rings(clean):
        return first_peak
    low, high = 0, clean
    for _ in range(math.ceil(math.log2(count))):
        if high - low == 1:
            break
        middle = (low + high) // 2
        if rings(middle):
            high = middle
        else:
            low = middle
    if high - low != 1:
        raise MillerError("bisection did not close")
    return high


def spec_limit(count, peaks, limit, stride):
    """Index of the first k that peaks past the specification, or rings or peaks by 3 dB
    before it (limit, from first_limit); None when neither happens below count."""
    first = first_index(count, peaks, stride)
    if limit is not None and (first is None or limit < first):
        return limit
    return first
