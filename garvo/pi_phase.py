"""Phase of the interpolator clock against the bench clock, code by code.

Run as the post step of the pi bench: reads the wrdata table that the deck leaves in
$SIGNOFF_DIR (time, v(clk_i), v(ck), v(ckb)), prints the figures as "name = number"
and writes pi_phase.csv (code, phase_deg) beside it.
"""

import argparse
import os
import sys

import numpy as np

from garvo.waveform import read_wrdata

CODES_PER_TURN = 64
IDEAL_STEP_DEG = 360.0 / CODES_PER_TURN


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


def window_phases(edges, reference, period, starts, length):
    """Mean phase of the edges that fall in each window [start, start + length)."""
    edges = np.asarray(edges, dtype=float)
    result = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + length)]
        if inside.size == 0:
            raise PhaseError(f"no edge between {start * 1e9:.3f} ns and {(start + length) * 1e9:.3f} ns")
        result.append(circular_mean_deg(edge_phases(inside, reference, period)))
    return np.array(result)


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


def nearest_offsets(edges, others):
    """For each edge, the time to the nearest edge of others (others minus edges)."""
    edges = np.asarray(edges, dtype=float)
    others = np.asarray(others, dtype=float)
    if others.size == 0:
        raise PhaseError("no edges to compare with")
    index = np.clip(np.searchsorted(others, edges), 1, others.size - 1)
    left = others[index - 1]
    right = others[index]
    return np.where(np.abs(right - edges) < np.abs(left - edges), right, left) - edges


def measure(data, first_capture, window, codes, skip, reference_name="v(clk_i)"):
    """Every figure of the pi bench from its waveforms."""
    time = data["time"]
    reference_wave = data[reference_name]
    high = float(reference_wave.max())
    low = float(reference_wave.min())
    if not high - low > 0.1:
        raise PhaseError(f"{reference_name} does not swing")
    supply = high
    reference = crossings(time, reference_wave, (high + low) / 2.0)
    if reference.size < 3:
        raise PhaseError("fewer than three reference edges")
    period = float(np.median(np.diff(reference)))

    ck_rise = crossings(time, data["v(ck)"], supply / 2.0)
    ck_fall = crossings(time, data["v(ck)"], supply / 2.0, rising=False)
    ckb_rise = crossings(time, data["v(ckb)"], supply / 2.0)
    ckb_fall = crossings(time, data["v(ckb)"], supply / 2.0, rising=False)

    starts = first_capture + window * np.arange(codes) + skip
    length = window - skip
    if starts[-1] + length > time[-1] + 1e-15:
        raise PhaseError(f"the run stops at {time[-1] * 1e9:.3f} ns, before the last code ends")
    phases = window_phases(ck_rise, reference, period, starts, length)
    unwrapped = unwrap_deg(phases)

    duty = []
    skew_rise = []
    skew_fall = []
    for start in starts:
        stop = start + length
        rises = ck_rise[(ck_rise >= start) & (ck_rise < stop)]
        falls = ck_fall[(ck_fall >= start) & (ck_fall < stop + period)]
        duty.append(duty_cycles(rises, falls).mean() if rises.size > 1 else np.nan)
        skew_rise.append(nearest_offsets(rises, ckb_fall).mean())
        own_falls = ck_fall[(ck_fall >= start) & (ck_fall < stop)]
        skew_fall.append(nearest_offsets(own_falls, ckb_rise).mean())
    duty = 100.0 * np.array(duty)
    if np.any(np.isnan(duty)):
        raise PhaseError("a code window holds fewer than two rising edges")
    skew = np.concatenate((skew_rise, skew_fall)) * 1e12

    steady = (time >= starts[0]) & (time <= starts[-1] + length)
    edges = {}
    for name in ("ck", "ckb"):
        wave = data[f"v({name})"]
        low = 0.2 * supply
        high = 0.8 * supply
        edges[f"{name}_rise_ps"] = transition_times(time[steady], wave[steady], low, high).mean() * 1e12
        edges[f"{name}_fall_ps"] = transition_times(time[steady], wave[steady], high, low).mean() * 1e12

    # whole windows, code changes included, to catch runts and jumps from the decoder
    whole = first_capture + window * np.arange(codes)
    counts = edges_per_window(ck_rise, whole, window)
    walk = ck_rise[(ck_rise >= whole[0]) & (ck_rise < whole[-1] + window)]
    jumps = np.abs(cycle_steps_deg(walk, period))

    turn = min(codes, CODES_PER_TURN)
    return {
        "phases": phases,
        "unwrapped": unwrapped,
        "min_step_deg": min_step_deg(unwrapped),
        "max_step_deg": max_step_deg(unwrapped),
        "inl_deg": inl_deg(unwrapped[:turn]),
        "turn_deg": float(unwrapped[-1] - unwrapped[0]),
        "delay_code0_ps": float(phases[0] / 360.0 * period * 1e12),
        "duty_pct": float(duty.mean()),
        "duty_error_pct": float(np.max(np.abs(duty - 50.0))),
        "skew_ps": float(skew[np.argmax(np.abs(skew))]),
        "period_ps": period * 1e12,
        "edges_per_window_min": int(counts.min()),
        "edges_per_window_max": int(counts.max()),
        "max_cycle_step_deg": float(jumps.max()),
        **edges,
    }


def cycle_steps_deg(rises, period):
    """Change of phase from one rising edge to the next, in degrees of the period."""
    return (np.diff(np.asarray(rises, dtype=float)) - period) / period * 360.0


def edges_per_window(rises, starts, length):
    rises = np.asarray(rises, dtype=float)
    return np.array([np.count_nonzero((rises >= start) & (rises < start + length)) for start in starts])


def write_csv(path, phases):
    with open(path, "w") as handle:
        handle.write("code,phase_deg\n")
        for code, phase in enumerate(phases):
            handle.write(f"{code},{phase:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m garvo.pi_phase")
    parser.add_argument("table", nargs="?", default="pi_edges.txt",
                        help="wrdata table, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--first-ns", type=float, default=36.0,
                        help="ck_code rise that loads the first code of the walk")
    parser.add_argument("--window-ns", type=float, default=8.0, help="ck_code period")
    parser.add_argument("--codes", type=int, default=CODES_PER_TURN + 1,
                        help="windows in the walk, the wrap back to code 0 included")
    parser.add_argument("--skip-ns", type=float, default=3.0,
                        help="settling time left out at the start of each window")
    parser.add_argument("--csv", default="pi_phase.csv")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    table = os.path.join(folder, args.table)
    data = read_wrdata(table, names=["v(clk_i)", "v(ck)", "v(ckb)"])
    result = measure(data, args.first_ns * 1e-9, args.window_ns * 1e-9, args.codes,
                     args.skip_ns * 1e-9)
    write_csv(os.path.join(folder, args.csv), result["unwrapped"][:CODES_PER_TURN] % 360.0)

    for name in ("edges_per_window_min", "edges_per_window_max"):
        print(f"{name} = {result[name]}")
    for name in ("min_step_deg", "max_step_deg", "inl_deg", "turn_deg", "max_cycle_step_deg",
                 "delay_code0_ps",
                 "duty_pct", "duty_error_pct", "skew_ps", "ck_rise_ps", "ck_fall_ps", "ckb_rise_ps",
                 "ckb_fall_ps"):
        print(f"{name} = {result[name]:.4f}")
    for code, phase in enumerate(result["phases"][:CODES_PER_TURN]):
        print(f"phase_code{code:02d}_deg = {phase:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
