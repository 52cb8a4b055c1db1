"""Phase of the interpolator clock against the bench clock, code by code.

Run as the post step of the pi bench: reads the wrdata table that the deck leaves in
$SIGNOFF_DIR (the bench I clock, the four sampler clocks, clk125 and the code pins),
prints the figures as "name = number" and writes pi_phase.csv (code, phase_deg,
edge_offset_ps) beside it.
"""

import argparse
import os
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


def measure(data, codes=CODES_PER_TURN + 1, reference_name="v(clk_i)", load_name="v(clk125)"):
    """Every figure of the pi bench from its waveforms."""
    time = data["time"]
    reference_wave = data[reference_name]
    supply = float(reference_wave.max())
    low = float(reference_wave.min())
    if not supply - low > 0.1:
        raise PhaseError(f"{reference_name} does not swing")
    reference = crossings(time, reference_wave, (supply + low) / 2.0)
    if reference.size < 3:
        raise PhaseError("fewer than three reference edges")
    period = float(np.median(np.diff(reference)))
    half = supply / 2.0

    rise = {name: crossings(time, data[f"v({name})"], half) for name in CLOCKS}
    fall = {name: crossings(time, data[f"v({name})"], half, rising=False) for name in CLOCKS}
    for name in CLOCKS:
        if rise[name].size < 3 or fall[name].size < 3:
            raise PhaseError(f"{name} does not run")

    # START-UP ON CLK_D
    first_rises, first_duty = clock_cycles(rise["clk_d"], fall["clk_d"], time[0])
    settled = start_up(first_rises, first_duty)
    clk_start_ns = (settled - reference[0]) * 1e9

    # DUTY AND SPACING ON EVERY CYCLE AFTER START-UP
    duty = {}
    for name in CLOCKS:
        duty[name] = clock_cycles(rise[name], fall[name], settled)[1]
    worst_duty = max(float(np.max(np.abs(values - 50.0))) for values in duty.values())
    d_rises = rise["clk_d"][rise["clk_d"] >= settled]
    to_db = spacing(d_rises, rise["clk_db"]) * 1e12
    to_e = spacing(d_rises, rise["clk_e"]) * 1e12
    if to_db.size == 0 or to_e.size == 0:
        raise PhaseError("no clk_db or clk_e edge after a clk_d edge")

    # CODE WINDOWS
    loads = crossings(time, data[load_name], half)
    if loads.size < codes:
        raise PhaseError(f"{loads.size} code loads, expected {codes}")
    loads = loads[:codes]
    expected = np.arange(codes) % CODES_PER_TURN
    found = loaded_codes(data, loads, half)
    if not np.array_equal(found, expected):
        wrong = int(np.argmax(found != expected))
        raise PhaseError(f"load {wrong} at {loads[wrong] * 1e9:.3f} ns took code {found[wrong]}, "
                         f"expected {expected[wrong]}")
    window = float(np.median(np.diff(loads)))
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
        offsets.append(float(np.mean(spacing(last, rise["clk_e"]))))
    phases = np.array(phases)
    unwrapped = unwrap_deg(phases)
    counts = np.array(counts)

    walk = rise["clk_d"][(rise["clk_d"] >= loads[0]) & (rise["clk_d"] < ends[-1])]
    jumps = np.abs(cycle_steps_deg(walk, period))

    edges = {}
    steady = time >= settled
    for name in CLOCKS:
        wave = data[f"v({name})"][steady]
        edges[f"{name}_rise_ps"] = transition_times(time[steady], wave, 0.2 * supply,
                                                    0.8 * supply).mean() * 1e12
        edges[f"{name}_fall_ps"] = transition_times(time[steady], wave, 0.8 * supply,
                                                    0.2 * supply).mean() * 1e12

    turn = min(codes, CODES_PER_TURN)
    return {
        "phases": phases,
        "unwrapped": unwrapped,
        "edge_offsets_ps": np.array(offsets) * 1e12,
        "clk_start_ns": clk_start_ns,
        "duty_error_pct": worst_duty,
        "duty_pct": float(np.mean(duty["clk_d"])),
        "clk_d_to_db_ps": (float(to_db.min()), float(to_db.max())),
        "clk_d_to_e_ps": (float(to_e.min()), float(to_e.max())),
        "min_step_deg": min_step_deg(unwrapped),
        "max_step_deg": max_step_deg(unwrapped),
        "inl_deg": inl_deg(unwrapped[:turn]),
        "turn_deg": float(unwrapped[-1] - unwrapped[0]),
        "delay_code0_ps": float(phases[0] / 360.0 * period * 1e12),
        "period_ps": period * 1e12,
        "edges_per_window_min": int(counts.min()),
        "edges_per_window_max": int(counts.max()),
        "max_cycle_step_deg": float(jumps.max()),
        **edges,
    }


def cycle_steps_deg(rises, period):
    """Change of phase from one rising edge to the next, in degrees of the period."""
    return (np.diff(np.asarray(rises, dtype=float)) - period) / period * 360.0


def write_csv(path, phases, offsets):
    with open(path, "w") as handle:
        handle.write("code,phase_deg,edge_offset_ps\n")
        for code, (phase, offset) in enumerate(zip(phases, offsets)):
            handle.write(f"{code},{phase:.3f},{offset:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garvo.pi_phase")
    parser.add_argument("table", nargs="?", default="pi_edges.txt",
                        help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--codes", type=int, default=CODES_PER_TURN + 1,
                        help="code loads in the walk, the wrap back to code 0 included")
    parser.add_argument("--csv", default="pi_phase.csv")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    table = os.path.join(folder, args.table)
    names = ["v(clk_i)", "v(clk125)"] + [f"v({name})" for name in CLOCKS] + list(CODE_PINS)
    data = read_wrdata(table, names=names)
    result = measure(data, args.codes)
    turn = CODES_PER_TURN
    write_csv(os.path.join(folder, args.csv), result["unwrapped"][:turn] % 360.0,
              result["edge_offsets_ps"][:turn])

    for name in ("edges_per_window_min", "edges_per_window_max"):
        print(f"{name} = {result[name]}")
    for name in ("clk_start_ns", "duty_error_pct", "duty_pct"):
        print(f"{name} = {result[name]:.4f}")
    # lowest and highest over every cycle, each judged against both bounds of the row
    for name in ("clk_d_to_db_ps", "clk_d_to_e_ps"):
        for value in result[name]:
            print(f"{name} = {value:.4f}")
    for name in ("min_step_deg", "max_step_deg", "inl_deg", "turn_deg", "max_cycle_step_deg",
                 "delay_code0_ps"):
        print(f"{name} = {result[name]:.4f}")
    for clock in CLOCKS:
        for edge in ("rise", "fall"):
            name = f"{clock}_{edge}_ps"
            print(f"{name} = {result[name]:.4f}")
    for code, phase in enumerate(result["phases"][:turn]):
        print(f"phase_code{code:02d}_deg = {phase:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
