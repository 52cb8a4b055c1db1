"""Phase of the interpolator clock against the bench clock, code by code.

Run as the post step of the pi decks: reads the wrdata table that the deck leaves in
$SIGNOFF_DIR (the bench I clock, the code registers' clock, the sampler clocks and the code
pins) and prints the figures as "name = number". After a walk it writes pi_phase.csv
(code, phase_deg, and edge_offset_ps when clk_e is in the table) beside it. With --word it
reads a code-step run instead and writes no file.
"""

import argparse
import os
import re
import sys

import numpy as np

from garvo.waveform import read_wrdata

CODES_PER_TURN = 64
IDEAL_STEP_DEG = 360.0 / CODES_PER_TURN
CLOCKS = ("clk_d", "clk_db", "clk_e", "clk_eb")
CODE_PINS = tuple(f"v(code{bit})" for bit in range(5, -1, -1))
DUTY_LIMIT_PCT = 2.0


class PhaseError(ValueError):
    """Edges that cannot give a phase for every code."""


def crossings(time, values, level, rising=True):
    """Times at which values crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of equal length")
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def transition_times(time, values, start_level, stop_level):
    """Time from each crossing of start_level to the next crossing of stop_level.

    A rising edge has start_level below stop_level, a falling edge above it.
    """
    rising = stop_level > start_level
    starts = crossings(time, values, start_level, rising)
    stops = crossings(time, values, stop_level, rising)
    if starts.size == 0 or stops.size == 0:
        raise PhaseError("no complete edge")
    index = np.searchsorted(stops, starts)
    keep = index < stops.size
    durations = stops[index[keep]] - starts[keep]
    following = np.searchsorted(starts, stops[index[keep]]) - 1
    # drop a start level crossing that the stop level does not follow before the next one
    return durations[following == np.nonzero(keep)[0]]


def edge_phases(edges, reference, period):
    """Phase in degrees, 0 to 360, of each edge after the latest reference edge before it."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size == 0:
        raise PhaseError("no reference edges")
    before = np.searchsorted(reference, edges, side="right") - 1
    if np.any(before < 0):
        raise PhaseError("an edge comes before the first reference edge")
    return np.mod((edges - reference[before]) / period * 360.0, 360.0)


def circular_mean_deg(phases):
    angles = np.radians(np.asarray(phases, dtype=float))
    return float(np.degrees(np.arctan2(np.sin(angles).mean(), np.cos(angles).mean())) % 360.0)


def unwrap_deg(phases):
    """Phases with each step taken into (-180, 180], starting from the first phase."""
    phases = np.asarray(phases, dtype=float)
    steps = np.mod(np.diff(phases) + 180.0, 360.0) - 180.0
    steps[steps == -180.0] = 180.0
    return np.concatenate(([phases[0]], phases[0] + np.cumsum(steps)))


def min_step_deg(unwrapped):
    return float(np.min(np.diff(unwrapped)))


def max_step_deg(unwrapped):
    return float(np.max(np.diff(unwrapped)))


def inl_deg(unwrapped, step=IDEAL_STEP_DEG):
    """Largest deviation from a line of the ideal slope whose offset minimises that deviation."""
    unwrapped = np.asarray(unwrapped, dtype=float)
    residual = unwrapped - step * np.arange(unwrapped.size)
    return float((residual.max() - residual.min()) / 2.0)


def duty_cycles(rises, falls):
    """High time over period for each rising edge that has a fall and a next rise after it."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    result = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise PhaseError(f"{fall.size} falling edges between rises at {first * 1e9:.3f} and "
                             f"{second * 1e9:.3f} ns")
        result.append((fall[0] - first) / (second - first))
    return np.array(result)


def gray_to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def levels_at(time, wave, instants, threshold):
    return np.interp(instants, time, wave) > threshold


def loaded_codes(data, loads, threshold):
    """Binary code on the code pins at each load edge, the pins read as Gray code5 to code0."""
    time = data["time"]
    codes = np.zeros(loads.size, dtype=int)
    for name in CODE_PINS:
        codes = 2 * codes + levels_at(time, data[name], loads, threshold)
    return np.array([gray_to_binary(int(code)) for code in codes])


def start_up(rises, duty_pct, limit=DUTY_LIMIT_PCT):
    """Rise time of the first cycle after which every cycle is within limit of 50%.

    Cycles past the last one out of limit are the settled run; with none, the time after the
    last rise is returned so that the figure fails its row.
    """
    bad = np.nonzero(np.abs(duty_pct - 50.0) > limit)[0]
    if bad.size == 0:
        return float(rises[0])
    if bad[-1] + 1 >= duty_pct.size:
        return float(rises[-1])
    return float(rises[bad[-1] + 1])


def clock_cycles(rises, falls, after):
    """Rise times and duty cycles in percent of the cycles that start at or after a time."""
    rises = rises[rises >= after]
    if rises.size < 2:
        raise PhaseError("fewer than two rising edges after start-up")
    return rises[:-1], 100.0 * duty_cycles(rises, falls)


def spacing(edges, later):
    """Time from each edge to the first edge of later that follows it."""
    later = np.asarray(later, dtype=float)
    index = np.searchsorted(later, edges, side="right")
    keep = index < later.size
    return later[index[keep]] - np.asarray(edges)[keep]


def checked_loads(data, loads, expected, half, after=""):
    """The first len(expected) load edges, each of which must have loaded its expected code."""
    if loads.size < expected.size:
        raise PhaseError(f"{loads.size} code loads{after}, expected {expected.size}")
    loads = loads[:expected.size]
    found = loaded_codes(data, loads, half)
    if not np.array_equal(found, expected):
        wrong = int(np.argmax(found != expected))
        raise PhaseError(f"load {wrong} at {loads[wrong] * 1e9:.3f} ns took code {found[wrong]}, "
                         f"expected {expected[wrong]}")
    return loads


def reference_clock(data, reference_name, clocks):
    """(time, rising reference crossings, reference period, supply) of a pi deck's waveforms."""
    if "clk_d" not in clocks:
        raise PhaseError("clk_d is not among the clocks")
    time = data["time"]
    reference_wave = data[reference_name]
    supply = float(reference_wave.max())
    low = float(reference_wave.min())
    if not supply - low > 0.1:
        raise PhaseError(f"{reference_name} does not swing")
    reference = crossings(time, reference_wave, (supply + low) / 2.0)
    if reference.size < 3:
        raise PhaseError("fewer than three reference edges")
    return time, reference, float(np.median(np.diff(reference))), supply


def measure(data, codes=CODES_PER_TURN + 1, reference_name="v(clk_i)", load_name="v(clk125)",
            clocks=CLOCKS, sequence=None):
    """Every figure of a pi deck from its waveforms.

    A walk loads codes 0, 1, ... in turn (codes loads in all) and gives the phase of every
    code. A stepping run loads the binary codes of sequence in turn and gives only the clock
    figures.
    """
    time, reference, period, supply = reference_clock(data, reference_name, clocks)
    half = supply / 2.0

    rise = {name: crossings(time, data[f"v({name})"], half) for name in clocks}
    fall = {name: crossings(time, data[f"v({name})"], half, rising=False) for name in clocks}
    for name in clocks:
        if rise[name].size < 3 or fall[name].size < 3:
            raise PhaseError(f"{name} does not run")

    # CODE LOADS
    expected = (np.arange(codes) % CODES_PER_TURN if sequence is None
                else np.asarray(sequence, dtype=int))
    loads = checked_loads(data, crossings(time, data[load_name], half), expected, half)

    # START-UP ON CLK_D
    # Start-up ends after the last cycle out of limit, but never later than the first code
    # load: a bad cycle during the codes must count, not move the start past it.
    first_rises, first_duty = clock_cycles(rise["clk_d"], fall["clk_d"], time[0])
    settled = start_up(first_rises, first_duty)
    clk_start_ns = (settled - reference[0]) * 1e9
    settled = min(settled, float(loads[0]))

    # DUTY AND SPACING ON EVERY CYCLE AFTER START-UP
    duty = {}
    for name in clocks:
        duty[name] = clock_cycles(rise[name], fall[name], settled)[1]
    worst_duty = max(float(np.max(np.abs(values - 50.0))) for values in duty.values())
    d_rises = rise["clk_d"][rise["clk_d"] >= settled]
    result = {
        "clk_start_ns": clk_start_ns,
        "duty_error_pct": worst_duty,
        "duty_pct": float(np.mean(duty["clk_d"])),
        "period_ps": period * 1e12,
    }
    for name, later in (("clk_d_to_db_ps", "clk_db"), ("clk_d_to_e_ps", "clk_e")):
        if later in clocks:
            gaps = spacing(d_rises, rise[later]) * 1e12
            if gaps.size == 0:
                raise PhaseError(f"no {later} edge after a clk_d edge")
            result[name] = (float(gaps.min()), float(gaps.max()))

    window = float(np.median(np.diff(loads))) if loads.size > 1 else 0.0
    if sequence is not None:
        # a stepping run must show clk_d settle after its last step
        after = rise["clk_d"][rise["clk_d"] > loads[-1]]
        if after.size < 3:
            raise PhaseError(f"the run stops {after.size} clk_d edges after the last load")
        walk = rise["clk_d"][rise["clk_d"] >= settled]
        result["max_cycle_step_deg"] = float(np.abs(cycle_steps_deg(walk, period)).max())
        result.update(edge_times(time, data, clocks, settled, supply))
        return result

    ends = np.append(loads[1:], loads[-1] + window)
    if ends[-1] > time[-1] + 1e-15:
        raise PhaseError(f"the run stops at {time[-1] * 1e9:.3f} ns, before the last code ends")

    counts = []
    phases = []
    offsets = []
    for start, stop in zip(loads, ends):
        inside = rise["clk_d"][(rise["clk_d"] >= start) & (rise["clk_d"] < stop)]
        counts.append(inside.size)
        if inside.size < 2:
            raise PhaseError(f"{inside.size} clk_d edges between {start * 1e9:.3f} and "
                             f"{stop * 1e9:.3f} ns")
        # the settled phase of a code is that of the later half of its edges
        last = inside[inside.size // 2:]
        phases.append(circular_mean_deg(edge_phases(last, reference, period)))
        if "clk_e" in clocks:
            offsets.append(float(np.mean(spacing(last, rise["clk_e"]))))
    phases = np.array(phases)
    unwrapped = unwrap_deg(phases)
    counts = np.array(counts)

    walk = rise["clk_d"][(rise["clk_d"] >= loads[0]) & (rise["clk_d"] < ends[-1])]
    jumps = np.abs(cycle_steps_deg(walk, period))

    turn = min(expected.size, CODES_PER_TURN)
    result.update({
        "phases": phases,
        "unwrapped": unwrapped,
        "edge_offsets_ps": np.array(offsets) * 1e12 if offsets else None,
        "min_step_deg": min_step_deg(unwrapped),
        "max_step_deg": max_step_deg(unwrapped),
        "inl_deg": inl_deg(unwrapped[:turn]),
        "turn_deg": float(unwrapped[-1] - unwrapped[0]),
        "delay_code0_ps": float(phases[0] / 360.0 * period * 1e12),
        "edges_per_window_min": int(counts.min()),
        "edges_per_window_max": int(counts.max()),
        "max_cycle_step_deg": float(jumps.max()),
    })
    result.update(edge_times(time, data, clocks, settled, supply))
    return result


def code_steps(data, sequence, load_name="v(clk500)", word_name="v(clk125)",
               reset_name="v(rst_n)", reference_name="v(clk_i)", clocks=CLOCKS):
    """Figures of a run that loads the binary codes of sequence, one on each load edge.

    Only load and word edges after the reset pin rises count. Every clk_d cycle from the first
    load on is judged: the largest change of phase in one cycle for each clock, the clk_d edges
    in every whole word clock and load period, the duty and spacing, and the phase of clk_d
    read over the run (its span and the change from before the first step to the run's end).
    """
    time, reference, period, supply = reference_clock(data, reference_name, clocks)
    half = supply / 2.0

    release = crossings(time, data[reset_name], half)
    if release.size == 0:
        raise PhaseError(f"{reset_name} never rises")
    release = float(release[0])
    rise = {name: crossings(time, data[f"v({name})"], half) for name in clocks}
    fall = {name: crossings(time, data[f"v({name})"], half, rising=False) for name in clocks}
    for name in clocks:
        if rise[name].size < 3 or fall[name].size < 3:
            raise PhaseError(f"{name} does not run")

    # CODE LOADS
    expected = np.asarray(sequence, dtype=int)
    loads = crossings(time, data[load_name], half)
    loads = checked_loads(data, loads[loads > release], expected, half, " after reset")
    changed = np.nonzero(expected != expected[0])[0]
    if changed.size == 0 or changed[0] < 1:
        raise PhaseError("the sequence must hold its first code for a load before it steps")
    first_step = int(changed[0])

    d_rises = rise["clk_d"][rise["clk_d"] >= loads[0]]
    if d_rises[d_rises > loads[-1]].size < 3:
        raise PhaseError("the run stops fewer than three clk_d edges after the last load")
    result = {"period_ps": period * 1e12}

    # PHASE STEP IN ONE CYCLE
    for name in ("clk_d", "clk_e"):
        if name in clocks:
            walk = rise[name][rise[name] >= loads[0]]
            result[f"{name}_max_step_deg"] = float(np.abs(cycle_steps_deg(walk, period)).max())

    # EDGES PER WORD CLOCK AND PER LOAD
    words = crossings(time, data[word_name], half)
    words = words[(words > release) & (words <= d_rises[-1])]
    if words.size < 2:
        raise PhaseError(f"fewer than two {word_name} edges after reset")
    for name, bounds in (("word", words), ("load", loads)):
        counts = np.diff(np.searchsorted(rise["clk_d"], bounds))
        result[f"edges_per_{name}_min"] = int(counts.min())
        result[f"edges_per_{name}_max"] = int(counts.max())

    # DUTY AND SPACING
    worst = 0.0
    for name in clocks:
        duty = clock_cycles(rise[name], fall[name], loads[0])[1]
        worst = max(worst, float(np.max(np.abs(duty - 50.0))))
    result["duty_error_pct"] = worst
    for name, later in (("clk_d_to_db_ps", "clk_db"), ("clk_d_to_e_ps", "clk_e")):
        if later in clocks:
            gaps = spacing(d_rises, rise[later]) * 1e12
            result[name] = (float(gaps.min()), float(gaps.max()))

    # PHASE OVER THE RUN
    phase = unwrap_deg(edge_phases(d_rises, reference, period))
    before = (d_rises >= loads[first_step - 1]) & (d_rises < loads[first_step])
    if not np.any(before):
        raise PhaseError("no clk_d edge before the first step")
    start = float(phase[before].mean())
    result["phase_span_deg"] = float(phase.max() - phase.min())
    result["phase_return_deg"] = float(phase[-2:].mean() - start)
    return result


def edge_times(time, data, clocks, settled, supply):
    """Mean 20-80% rise and 80-20% fall of each clock after start-up, in ps."""
    edges = {}
    steady = time >= settled
    for name in clocks:
        wave = data[f"v({name})"][steady]
        edges[f"{name}_rise_ps"] = transition_times(time[steady], wave, 0.2 * supply,
                                                    0.8 * supply).mean() * 1e12
        edges[f"{name}_fall_ps"] = transition_times(time[steady], wave, 0.8 * supply,
                                                    0.2 * supply).mean() * 1e12
    return edges


def cycle_steps_deg(rises, period):
    """Change of phase from one rising edge to the next, in degrees of the period."""
    return (np.diff(np.asarray(rises, dtype=float)) - period) / period * 360.0


def write_csv(path, phases, offsets=None):
    with open(path, "w") as handle:
        if offsets is None:
            handle.write("code,phase_deg\n")
            for code, phase in enumerate(phases):
                handle.write(f"{code},{phase:.3f}\n")
            return
        handle.write("code,phase_deg,edge_offset_ps\n")
        for code, (phase, offset) in enumerate(zip(phases, offsets)):
            handle.write(f"{code},{phase:.3f},{offset:.3f}\n")


def analysis_seconds(path):
    """CPU seconds of the transient from the `rusage all` lines of an ngspice log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PhaseError(f"cannot read the ngspice log {path}: {error}")
    found = re.findall(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", text, re.MULTILINE)
    if not found:
        raise PhaseError(f"no rusage analysis time in {path}")
    seconds = float(found[-1])
    if not seconds > 0:
        raise PhaseError(f"rusage analysis time {seconds} in {path}")
    return seconds


def code_list(text):
    """Codes separated by commas, where a-b stands for every code from a to b in either order."""
    values = []
    try:
        for part in text.split(","):
            first, dash, last = part.partition("-")
            if not dash:
                values.append(int(part))
                continue
            first, last = int(first), int(last)
            direction = 1 if last >= first else -1
            values.extend(range(first, last + direction, direction))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text!r}")
    if not values or any(not 0 <= value < CODES_PER_TURN for value in values):
        raise argparse.ArgumentTypeError(f"codes must lie in 0..63: {text!r}")
    return values


def clock_list(text):
    names = tuple(text.split(","))
    if any(name not in CLOCKS for name in names):
        raise argparse.ArgumentTypeError(f"unknown clock in {text!r}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garvo.pi_phase")
    parser.add_argument("table", nargs="?", default="pi_edges.txt",
                        help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--codes", type=int, default=CODES_PER_TURN + 1,
                        help="code loads in the walk, the wrap back to code 0 included")
    parser.add_argument("--sequence", type=code_list,
                        help="binary codes of a stepping run, one for each load; no walk figures")
    parser.add_argument("--clocks", type=clock_list, default=CLOCKS,
                        help="sampler clocks in the table, clk_d first")
    parser.add_argument("--load", default="clk125", help="the code registers' clock")
    parser.add_argument("--word", help="word clock whose periods count clk_d edges; with "
                        "--sequence, a code-step run that counts loads after --reset rises")
    parser.add_argument("--reset", default="rst_n",
                        help="reset pin of a code-step run, before whose rise no load counts")
    parser.add_argument("--csv", default="pi_phase.csv")
    parser.add_argument("--log", help="ngspice log holding `rusage all`, printed as cpu_s")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    table = os.path.join(folder, args.table)
    if args.word is not None:
        return steps_main(args, table, folder)
    names = (["v(clk_i)", f"v({args.load})"] + [f"v({name})" for name in args.clocks]
             + list(CODE_PINS))
    data = read_wrdata(table, names=names)
    result = measure(data, args.codes, load_name=f"v({args.load})", clocks=args.clocks,
                     sequence=args.sequence)

    walk = args.sequence is None
    if walk:
        turn = CODES_PER_TURN
        offsets = result["edge_offsets_ps"]
        write_csv(os.path.join(folder, args.csv), result["unwrapped"][:turn] % 360.0,
                  None if offsets is None else offsets[:turn])
        for name in ("edges_per_window_min", "edges_per_window_max"):
            print(f"{name} = {result[name]}")
    for name in ("clk_start_ns", "duty_error_pct", "duty_pct"):
        print(f"{name} = {result[name]:.4f}")
    # lowest and highest over every cycle, each judged against both bounds of the row
    for name in ("clk_d_to_db_ps", "clk_d_to_e_ps"):
        for value in result.get(name, ()):
            print(f"{name} = {value:.4f}")
    names = ["max_cycle_step_deg"]
    if walk:
        names = ["min_step_deg", "max_step_deg", "inl_deg", "turn_deg"] + names + ["delay_code0_ps"]
    for name in names:
        print(f"{name} = {result[name]:.4f}")
    for clock in args.clocks:
        for edge in ("rise", "fall"):
            name = f"{clock}_{edge}_ps"
            print(f"{name} = {result[name]:.4f}")
    if walk:
        for code, phase in enumerate(result["phases"][:CODES_PER_TURN]):
            print(f"phase_code{code:02d}_deg = {phase:.3f}")
    if args.log:
        print(f"cpu_s = {analysis_seconds(os.path.join(folder, args.log)):.1f}")
    return 0


def steps_main(args, table, folder):
    if args.sequence is None:
        raise PhaseError("a code-step run needs --sequence")
    reset = args.reset
    names = (["v(clk_i)", f"v({args.load})", f"v({args.word})", f"v({reset})"]
             + [f"v({name})" for name in args.clocks] + list(CODE_PINS))
    data = read_wrdata(table, names=names)
    result = code_steps(data, args.sequence, load_name=f"v({args.load})",
                        word_name=f"v({args.word})", reset_name=f"v({reset})",
                        clocks=args.clocks)
    for name in ("clk_d_max_step_deg", "clk_e_max_step_deg"):
        if name in result:
            print(f"{name} = {result[name]:.4f}")
    for name in ("edges_per_word_min", "edges_per_word_max", "edges_per_load_min",
                 "edges_per_load_max"):
        print(f"{name} = {result[name]}")
    print(f"duty_error_pct = {result['duty_error_pct']:.4f}")
    for name in ("clk_d_to_db_ps", "clk_d_to_e_ps"):
        for value in result.get(name, ()):
            print(f"{name} = {value:.4f}")
    for name in ("phase_span_deg", "phase_return_deg"):
        print(f"{name} = {result[name]:.4f}")
    if args.log:
        print(f"cpu_s = {analysis_seconds(os.path.join(folder, args.log)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
