#!/usr/bin/env python3
# Model and lane benches: block decks at the corner and the model on them, then PRBS7 from
# the far end through the channel and every block of the slice, at the code and trims that
# the logic finds on that model. Run by signoff as command benches at each corner, or by
# hand with the SIGNOFF_* variables set (see the Makefile).
#
#   python3 benches/lane.py model                block decks and the model
#   python3 benches/lane.py                      the same, then the logic and the lane, and at
#                                                tt (or with LANE_EDGE_VOTES=1) short lanes 8
#                                                codes early and late beside it
#   python3 benches/lane.py deck --code N        the deck alone at a given code

import os

# one thread each, because the machine's cores go to the ngspice runs
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import argparse  # noqa: E402
import json  # noqa: E402
import pathlib  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import bits as bitstream            # noqa: E402
from garvo import energy, eye, levels, prbs, votes, waveform    # noqa: E402
from garvo.pi_phase import crossings             # noqa: E402
from model import cdr                            # noqa: E402
from model import eye as model_eye               # noqa: E402
from model import blocks                         # noqa: E402
from model.corner import check                   # noqa: E402
from model.params import code_step_jitter_ps, total_jitter_ps, total_noise_mv  # noqa: E402
from model.blocks import pwl_source, run_ngspice, spiceinit, wrap  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
BITS_SENT = 381
SETTLE_BITS = 64            # clocks settled, reset, first code load and offset loop
MIN_EYE_BITS = 200
RESET_RELEASE = 16e-9       # clk_d must run by then, so the divider's reset acts
RUNNING_CYCLES = 4          # clk_d cycles before the reset release that must be good
DUTY_TOLERANCE = 0.02       # of the period, about 50%
PERIOD_TOLERANCE = 0.02
CLOCK_SWING = 0.4           # bench quadrature clocks, vdd - 0.4 V to vdd
FAR_END_SWING = 0.1         # open-circuit differential, 50 mVppd into the matched load
CODES = 64
SAMPLERS = ("d0", "d1", "e0", "e1")
EDGE_STEP = 8               # codes off the trained code in the edge-vote runs
EDGE_BITS = 128
EDGE_CORNERS = ("tt",)      # where the lane bench runs the edge-vote lanes unasked
PACKAGE_OHMS = 0.2
PACKAGE_HENRIES = 1e-9
SUPPLY_START_WINDOW = 30e-9     # start-up window of the supply current figures
# Clock at each sampler output's demultiplexer pin. Its crossing comes before the
# retiming flop's own clock, so it reads the output earlier than the flop does.
RETIMING = {"v(xs.sd0)": "v(xs.clk_d)", "v(xs.sd1)": "v(xs.clk_d)", "v(xs.se0)": "v(xs.clk_d)",
            "v(xs.se1)": "v(xs.clk_e)"}
SPICE_OPTIONS = ".options reltol=2e-3"   # against a full tt lane at 1e-3, see the design notes
TRAN = "tran 25p {stop} 0 25p"


# DECK PIECES

def includes(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def quadrature_clocks(vdd, stop):
    # I+ starts rising at 0; Q lags by a quarter period. 100 ps ramps through 50 ohm.
    high, low = vdd, vdd - CLOCK_SWING
    edge = 100e-12
    rows = []
    for name, delay, invert in (("ip", 0, False), ("in", 0, True),
                                ("qp", PERIOD / 4, False), ("qn", PERIOD / 4, True)):
        first, second = (high, low) if invert else (low, high)
        times, values = [0.0], [first]
        for begin in np.arange(delay, stop + PERIOD, PERIOD):
            times += [begin, begin + edge, begin + PERIOD / 2, begin + PERIOD / 2 + edge]
            values += [first, second, second, first]
        if delay == 0:
            times, values = times[1:], values[1:]
        rows.append(pwl_source(name, f"{name}_src", "0", times, values))
        rows.append(f"r{name} {name}_src {name} 50")
    return "\n".join(rows)


def far_end_stimulus(sent, swing, common_mode):
    # PRBS ramps of prbs.pwl_points; both sides rest at the common mode until bit 0.
    quarter = swing / 4
    rows = []
    for name, bits in (("datap", sent), ("datan", 1 - np.asarray(sent))):
        times, values = prbs.pwl_points(bits, common_mode - quarter, common_mode + quarter,
                                        0.0, idle=common_mode)
        rows.append(pwl_source(name, name, "0", times, values))
    return "\n".join(rows)


def far_end(sent):
    # TIA output stage: 50 ohm per side and 200 fF pads, AC-coupled into the channel
    return "\n".join([
        far_end_stimulus(sent, FAR_END_SWING, 0.6),
        "rfarp datap farp 50",
        "rfarn datan farn 50",
        "cpadfarp farp 0 200f",
        "cpadfarn farn 0 200f",
        "cacp farp chp 10n",
        "cacn farn chn 10n",
        "xchannel chp chn padp padn 0 channel",
    ])


def package_supply():
    # The supply loop through the package, vdd and ground wires together. i(vdd) is the
    # current drawn through it, and the slice's own decoupling feeds each clock edge.
    return "\n".join(["vdd board 0 {vdd}",
                      f"rpackage board package {PACKAGE_OHMS:g}",
                      f"lpackage package vdd {PACKAGE_HENRIES:g}"])


def static_level(name, node, high):
    return f"v{name} {node} 0 {'{vdd}' if high else '0'}"


def gray(code):
    return code ^ (code >> 1)


def code_pins(code, prefix="code"):
    word = gray(code)
    return "\n".join(static_level(f"{prefix}{bit}", f"{prefix}{bit}", (word >> bit) & 1)
                     for bit in range(6))


def eye_centre(opening):
    # Half a UI from the crossing, where the inner height is least. The largest inner
    # height is a poor centre because the top of a limited eye is flat.
    crossing = opening.phases_ui[int(np.argmin(opening.inner_mv))]
    return (opening.latency_ui + crossing + 0.5) * UI


# CLOCK CHECKS

class ClockError(RuntimeError):
    """A clock that does not run, or has not settled, where the lane needs it."""


def clock_cycles(time, values, level, start=0.0):
    """Rows of (rising time, period, duty) for every whole cycle that rises at or after start."""
    rising = crossings(time, values, level)
    falling = crossings(time, values, level, rising=False)
    rows = []
    for first, second in zip(rising[:-1], rising[1:]):
        if first < start:
            continue
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise ClockError(f"the cycle from {first * 1e9:.3f} ns has {fall.size} falling edges")
        rows.append((first, second - first, (fall[0] - first) / (second - first)))
    return np.array(rows, dtype=float).reshape(-1, 3)


def bad_cycles(cycles):
    """Cycles whose period or duty lies outside the tolerances."""
    period_error = np.abs(cycles[:, 1] / PERIOD - 1)
    duty_error = np.abs(cycles[:, 2] - 0.5)
    return cycles[(period_error > PERIOD_TOLERANCE) | (duty_error > DUTY_TOLERANCE)]


def check_running(time, values, level, release):
    """clk_d must give RUNNING_CYCLES good cycles that end by the reset release."""
    cycles = clock_cycles(time, values, level)
    before = cycles[cycles[:, 0] + cycles[:, 1] <= release][-RUNNING_CYCLES:]
    if len(before) < RUNNING_CYCLES:
        raise ClockError(f"clk_d gives {len(before)} whole cycles before the reset release at "
                         f"{release * 1e9:g} ns, fewer than {RUNNING_CYCLES}")
    bad = bad_cycles(before)
    if len(bad):
        raise ClockError(f"clk_d is not settled by the reset release at {release * 1e9:g} ns: "
                         f"cycle from {bad[0, 0] * 1e9:.3f} ns, period {bad[0, 1] * 1e12:.1f} ps,"
                         f" duty {bad[0, 2] * 100:.1f}%")


def check_settled(name, time, values, level, start, stop):
    """Every cycle from start to stop within tolerance; returns the worst duty error."""
    cycles = clock_cycles(time, values, level, start)
    cycles = cycles[cycles[:, 0] + cycles[:, 1] <= stop]
    needed = int((stop - start) / PERIOD) - 1
    if len(cycles) < needed:
        raise ClockError(f"{name} gives {len(cycles)} whole cycles from {start * 1e9:g} ns, "
                         f"fewer than {needed}")
    bad = bad_cycles(cycles)
    if len(bad):
        raise ClockError(f"{name} has not settled by {start * 1e9:g} ns: cycle from "
                         f"{bad[0, 0] * 1e9:.3f} ns, period {bad[0, 1] * 1e12:.1f} ps, "
                         f"duty {bad[0, 2] * 100:.1f}%")
    return float(np.max(np.abs(cycles[:, 2] - 0.5)))


def edge_delays(first, second, start, stop, period=PERIOD):
    """Delay from each rising edge of first in [start, stop - period] to the next of second."""
    first = first[(first >= start) & (first <= stop - period)]
    if first.size == 0:
        raise ClockError("no edges to measure between start and stop")
    index = np.searchsorted(second, first, side="right")
    if np.any(index >= second.size):
        raise ClockError("an edge has no following edge of the other clock")
    delay = second[index] - first
    if np.any(delay > period):
        raise ClockError(f"the other clock misses an edge after {first[delay > period][0] * 1e9:.3f} ns")
    return delay


def worst(values, nominal):
    """The value furthest from nominal."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[int(np.argmax(np.abs(values - nominal)))])


RUSAGE = {"analysis_s": "Total analysis time (seconds)", "points": "Transient timepoints",
          "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "load_s": "Transient load time"}


def rusage_figures(log_text):
    """Analysis time, time points and Newton iterations from `rusage all` in a run's log.

    ngspice's analysis time follows the wall clock, so on a loaded machine it runs above the
    CPU seconds that the kernel reports for the run."""
    figures = {}
    for name, label in RUSAGE.items():
        found = re.findall(rf"^{re.escape(label)} = ([0-9.eE+-]+)", log_text, re.MULTILINE)
        if not found:
            raise RuntimeError(f"no '{label}' from rusage in the ngspice log")
        figures[name] = float(found[-1])
    if figures["analysis_s"] <= 0 or figures["points"] <= 0:
        raise RuntimeError("rusage reports no transient work")
    return figures


# WHOLE LANE

def trim_pins(trims):
    # offset binary, bit 5 first; a higher code raises the sampler's threshold
    rows = []
    for sampler, code in zip(("d0", "d1", "e0", "e1"), trims):
        if not 0 <= code < 64:
            raise ValueError(f"trim code {code} of {sampler} is outside 0..63")
        rows += [static_level(f"t{sampler}{bit}", f"trim_{sampler}_{bit}", (code >> bit) & 1)
                 for bit in range(5, -1, -1)]
    return "\n".join(rows)


def lane(folder, header, netlist, vdd, code, trims=(32, 32, 32, 32), bits=BITS_SENT, name="lane"):
    sent = prbs.prbs7(bits)
    stop = bits * UI + 4e-9
    trim_nets = [f"trim_{sampler}_{bit}" for sampler in ("d0", "d1", "e0", "e1")
                 for bit in range(5, -1, -1)]
    outputs = [f"data0_{k}" for k in (3, 2, 1, 0)] + [f"data1_{k}" for k in (3, 2, 1, 0)]
    outputs += [f"edge0_{k}" for k in (3, 2, 1, 0)] + [f"edge1_{k}" for k in (3, 2, 1, 0)]
    codes = [f"code{bit}" for bit in (5, 4, 3, 2, 1, 0)]
    probes = ["v(padp)", "v(padn)", "v(xs.sin_p)", "v(xs.sin_n)", "v(xs.clk_d)", "v(xs.clk_db)",
              "v(xs.clk_e)", "v(xs.clk_eb)", "v(clk250)", "i(vdd)", "v(vdd)"]
    probes += [f"v({name})" for name in outputs]
    probes += [f"v(xs.s{name})" for name in SAMPLERS]
    text = "\n".join([
        "lane: PRBS7 through the channel and the whole slice",
        includes(header, netlist, [ROOT / "channel/channel.sp", ROOT / "circuits/rx_slice.sp"]),
        package_supply(),
        "iiref vdd iref 50u",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 100e-12:.4g} {{vdd}})",
        "vcal cal 0 0",
        quadrature_clocks(vdd, stop),
        far_end(sent),
        code_pins(code),
        trim_pins(trims),
        "xs padp padn ip in qp qn iref rst_n cal " + " ".join(codes) + " " + " ".join(trim_nets),
        "+ " + " ".join(outputs) + " clk250 clk125 vdd 0 rx_slice",
        SPICE_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        TRAN.format(stop=f"{stop:.4g}"),
        "rusage all",
        "wrdata lane.dat " + " ".join(probes),
        ".endc",
        ".end",
    ])
    log = run_ngspice(folder, name, text)
    table = waveform.read_wrdata(folder / "lane.dat", probes)
    usage = rusage_figures(log)
    usage["cpu_s"] = blocks.CPU_SECONDS[name]
    return sent, table, usage


def clock_figures(table, vdd, start, stop):
    time = table["time"]
    level = vdd / 2
    results = {}
    check_running(time, table["v(xs.clk_d)"], level, RESET_RELEASE)
    duty = [check_settled(name, time, table[f"v(xs.{name})"], level, start, stop)
            for name in ("clk_d", "clk_db", "clk_e", "clk_eb")]
    results["clk_duty_error_worst_pct"] = max(duty) * 100

    edges = {name: crossings(time, table[f"v(xs.{name})"], level)
             for name in ("clk_d", "clk_db", "clk_e", "clk_eb")}
    to_e = edge_delays(edges["clk_d"], edges["clk_e"], start, stop)
    to_db = edge_delays(edges["clk_d"], edges["clk_db"], start, stop)
    results["clk_d_to_e_ps"] = float(np.mean(to_e)) * 1e12
    results["clk_d_to_e_worst_ps"] = worst(to_e, PERIOD / 4) * 1e12
    results["clk_d_to_db_ps"] = float(np.mean(to_db)) * 1e12
    results["clk_d_to_db_worst_ps"] = worst(to_db, PERIOD / 2) * 1e12
    return results, edges["clk_d"]


def measure(sent, table, vdd, settle_bits=SETTLE_BITS, min_eye_bits=MIN_EYE_BITS):
    """Figures of a lane run, with the alignment and the half-words for the replay."""
    time = table["time"]
    start = settle_bits * UI
    stop = time[-1]
    results = {"bits_sent": len(sent)}

    # CLOCKS AT THE SAMPLER PINS
    clocks, clk_d = clock_figures(table, vdd, start, stop)

    # BITS
    demuxes = {name: {f"q{k}": table[f"v({name}_{k})"] for k in range(4)}
               for name in ("data0", "data1", "edge0", "edge1")}
    stream = bitstream.recover_stream(time, demuxes["data0"], demuxes["data1"],
                                      table["v(clk250)"], vdd / 2)
    found = bitstream.align(stream, sent, 0.0, settle_bits=settle_bits)
    rows = bitstream.half_words(time, demuxes, table["v(clk250)"], vdd / 2)
    results["bits_compared"] = found.bits_compared
    results["bit_errors"] = found.bit_errors
    results["demux_latency_ui"] = found.latency_ui

    # EYE AT THE DATA-SAMPLER INPUT
    vdiff = table["v(xs.sin_p)"] - table["v(xs.sin_n)"]
    opening = eye.measure_eye(time, vdiff, sent, 0.0, settle_bits=settle_bits,
                              min_bits=min_eye_bits)
    results["eye_height_mv"] = opening.height_mv
    results["eye_width_ui"] = opening.width_ui
    results["eye_correlation"] = opening.correlation
    results["eye_bits"] = opening.bits_used

    # PAD, FOR THE LATENCY
    pad = eye.measure_eye(time, table["v(padp)"] - table["v(padn)"], sent, 0.0,
                          settle_bits=settle_bits, min_bits=min_eye_bits)
    results["pad_delay_ui"] = pad.latency_ui

    results.update(clocks)
    centre = eye_centre(opening)
    clk_d = clk_d[clk_d > start]
    results["sample_offset_ui"] = float(np.mean([wrap(edge - centre, UI) for edge in clk_d])) / UI

    # VOTES AND THE DECISION DELAY THEY IMPLY
    results.update(vote_figures_at_code(table, vdd, start))

    # SAMPLER OUTPUTS AT THEIR RETIMING EDGES
    level = levels.worst_level(table, RETIMING, vdd, start)
    results["sampler_level_worst_pct"] = level.level_pct
    results["sampler_level_worst_ns"] = level.time_s * 1e9
    results["sampler_level_edges"] = level.edges
    print(f"worst sampler level: {level.output} at {level.time_s * 1e9:.3f} ns")

    # ENERGY AND SUPPLY CURRENT
    joules = energy.energy_per_bit(time, table["i(vdd)"], vdd, start, stop)
    results["energy_pj_per_bit"] = joules * 1e12
    for suffix, window in (("30ns", (0.0, SUPPLY_START_WINDOW)), ("measured", (start, stop))):
        peak, step_rms = energy.supply_current(time, table["i(vdd)"], *window)
        results[f"supply_peak_ma_{suffix}"] = peak * 1e3
        results[f"supply_step_rms_ma_{suffix}"] = step_rms * 1e3
    droop = energy.supply_droop(time, table["v(vdd)"], vdd, start, stop)
    results["supply_droop_mv"] = droop * 1e3
    return results, found, rows


def vote_figures_at_code(table, vdd, start):
    """Alexander votes of the four samplers and the decision delay that they imply."""
    time = table["time"]
    level = vdd / 2
    taken = {name: votes.decisions(time, table[f"v(xs.{clock})"], table[f"v(xs.s{name})"],
                                   level, start)
             for name, clock in zip(SAMPLERS, ("clk_d", "clk_db", "clk_e", "clk_eb"))}
    found = votes.alexander([taken["d0"], taken["d1"]], [taken["e0"], taken["e1"]])
    leads = votes.crossing_leads(time, table["v(xs.sin_p)"] - table["v(xs.sin_n)"], found)
    separation = votes.implied_delay(leads, found.late)
    results = {"votes": separation.votes, "vote_late_share": separation.late_share,
               "vote_wrong_side": separation.wrong_votes,
               "crossing_lead_spread_ps": float(np.ptp(leads)) * 1e12}
    for name, value in (("implied_delay_ps", separation.delay_s),
                        ("implied_delay_min_ps", separation.minimum_s),
                        ("implied_delay_max_ps", separation.maximum_s)):
        if value is not None:
            results[name] = value * 1e12
    return results


# LOGIC AND MODEL

def logic(command, *arguments, work=None):
    # logic.py runs from the project's root, so every path goes over absolute
    environment = dict(os.environ)
    if work is not None:
        environment["SIGNOFF_DIR"] = str(pathlib.Path(work).resolve())
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), command,
                             *[str(pathlib.Path(argument).resolve()) for argument in arguments]],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise RuntimeError(f"logic.py {command} failed (exit {result.returncode}):\n{tail}")


def read_trained(path):
    """Binary code and the four trims from the JSON of logic.py train."""
    try:
        trained = json.loads(pathlib.Path(path).read_text())
        code = int(trained["code"])
        trims = tuple(int(trained["trims"][name]) for name in SAMPLERS)
        failed = list(trained["cal_failed"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{path}: no code, trims and cal_failed ({error})") from error
    if failed:
        raise RuntimeError(f"{path}: calibration failed for {', '.join(map(str, failed))}")
    if not 0 <= code < CODES or not all(0 <= trim < 64 for trim in trims):
        raise RuntimeError(f"{path}: code {code} or trims {trims} out of range")
    return code, trims


def train(folder, params_path):
    out = folder / "train.json"
    logic("train", params_path, out)
    return read_trained(out)


def write_halfwords(path, rows):
    with open(path, "w") as handle:
        handle.write("time_s,data_half,edge_half\n")
        for time, data, edge in rows:
            handle.write(f"{time:.6e},{data},{edge}\n")


def replay(folder, rows, name):
    # logic.py works in folder/replay, so replays that may overlap take a folder each
    source = folder / f"{name}_halfwords.csv"
    write_halfwords(source, rows)
    out = folder / f"{name}_replay.json"
    logic("replay", source, out, work=folder)
    replayed = json.loads(out.read_text())
    check_words(replayed, rows)
    return replayed


def check_words(replayed, rows):
    """Every replayed word must be its older half-word below its newer one."""
    if not replayed.get("words"):
        raise RuntimeError("the replay gave no words")
    for word in replayed["words"]:
        older, newer = word["rows"]
        if newer != older + 1 or not 0 <= older < len(rows) - 1:
            raise RuntimeError(f"replayed word {word['edge']} pairs rows {older} and {newer}")
        expected = rows[older][1] | rows[newer][1] << 8
        if word["word"] != expected:
            raise RuntimeError(f"replayed word {word['edge']} is {word['word']:#06x}, "
                               f"its half-words give {expected:#06x}")


def word_latency(words, offset, sent_count, settle_bits, pad_delay_ui):
    """Worst-bit latency (UI) from the pad to the 16-bit word, over the compared words.

    Bit 0 of a word is its oldest, the first bit of its older half-word row, and
    received bit 8r is sent bit 8r - offset, which left the source at that many UI.
    """
    latencies = []
    for word in words:
        oldest = 8 * word["rows"][0] - offset
        if oldest < settle_bits or oldest + 15 >= sent_count:
            continue
        latencies.append(word["time_s"] / UI - oldest - pad_delay_ui)
    if not latencies:
        raise RuntimeError("no replayed word holds compared bits")
    return max(latencies), len(latencies)


def model_eye_height(params, sent, settle_bits):
    pulse, curve_in, curve_out = model_eye.path_from_params(params)
    height, _ = model_eye.run_inner_eye(pulse, sent, settle_bits, curve_in, curve_out)
    return height


# EDGE VOTES

def edge_votes(folder, header, netlist, vdd, code, trims):
    """Short lanes with the code EDGE_STEP codes early and late, replayed through the RTL."""
    runs = {"early": ((code - EDGE_STEP) % CODES, 1), "late": ((code + EDGE_STEP) % CODES, -1)}
    with ThreadPoolExecutor(2) as pool:
        futures = {}
        for name, (shifted, _) in runs.items():
            (folder / name).mkdir(exist_ok=True)
            spiceinit(folder / name)
            futures[name] = pool.submit(lane, folder / name, header, netlist, vdd, shifted,
                                        trims, EDGE_BITS, f"lane_{name}")
    results = {}
    for name, (shifted, expected) in runs.items():
        sent, table, usage = futures[name].result()
        figures = vote_figures(folder, name, table, vdd, expected)
        results[f"{name}_code"] = shifted
        results.update({f"{name}_{key}": value for key, value in figures.items()})
        results[f"{name}_cpu_s"] = usage["cpu_s"]
    return results


def vote_figures(folder, name, table, vdd, expected):
    """Votes of a run off centre, from the half-words and from their replay through the RTL."""
    time = table["time"]
    clock_figures(table, vdd, SETTLE_BITS * UI, time[-1])
    demuxes = {demux: {f"q{k}": table[f"v({demux}_{k})"] for k in range(4)}
               for demux in ("data0", "data1", "edge0", "edge1")}
    rows = bitstream.half_words(time, demuxes, table["v(clk250)"], vdd / 2)
    replayed = replay(folder / name, rows, name)

    # bits of a row were taken up to 16 UI before its clk250 edge
    first = next(index for index, row in enumerate(rows) if row[0] >= (SETTLE_BITS + 16) * UI)
    votes = bitstream.alexander_votes(rows[first:])
    sums = np.array([word["votes"] for word in replayed["words"] if word["rows"][0] > first])
    if sums.size == 0:
        raise RuntimeError(f"no replayed word of the {name} run after settling")
    return {"votes": int(np.count_nonzero(votes)),
            "wrong_votes": int(np.count_nonzero(votes == -expected)),
            "rtl_words": int(sums.size),
            "rtl_wrong_words": int(np.count_nonzero(np.sign(sums) != expected))}


# COMMANDS

def signoff_environment():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    return (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def characterised(folder, header, netlist, vdd):
    """Model parameters from this run's own block decks at the corner."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    params = blocks.characterise(folder / "blocks", header, netlist, vdd, corner)
    blocks.print_decks()
    print(f"blocks_cpu_s = {sum(blocks.CPU_SECONDS.values()):.1f}")
    check(params)
    params.to_json(folder / "params.json")
    return params


def model_figures(params, folder=None, with_loop=True):
    """Statistical eye on the corner's parameters, and the bang-bang loop on it unless the
    lane, which uses the eye alone, leaves the loop out."""
    statistical, path = model_eye.from_params(params)
    figures = statistical.figures()
    height, width = model_eye.run_inner_eye(path[0], model_eye.prbs7(BITS_SENT), SETTLE_BITS,
                                            path[1], path[2])
    steps = code_step_jitter_ps(params)
    results = {"noise_amplifier_mv_rms": params.noise_mv_rms,
               "noise_sampler_mv_rms": params.sampler_noise_mv_rms,
               "noise_mv_rms": total_noise_mv(params),
               "rj_preamp_ps_rms": params.rj_ps_rms,
               "rj_cmos_ps_rms": params.cmos_jitter_ps_rms,
               "rj_ps_rms": total_jitter_ps(params),
               "code_step_db_low_ps": steps["clk_db"][0],
               "code_step_db_high_ps": steps["clk_db"][1],
               "code_step_eb_low_ps": steps["clk_eb"][0],
               "code_step_eb_high_ps": steps["clk_eb"][1],
               "aperture_ps": params.aperture_ps,
               "sampler_sigma_mv": params.sampler_sigma_mv,
               "trim_residual_mv": cdr.trim_residual_v(params) * 1e3,
               "target_ber_log10": float(np.log10(model_eye.TARGET_BER)),
               "statistical_eye_height_mv": figures.height_mv,
               "statistical_eye_width_ui": figures.width_ui,
               "statistical_inner_height_mv": figures.inner_height_mv,
               "statistical_inner_width_ui": figures.inner_width_ui,
               "model_run_inner_height_mv": height,
               "model_run_inner_width_ui": width}
    if with_loop:
        results.update(loop_figures(params, statistical, path, folder))
    return results


def loop_figures(params, statistical, path, folder=None):
    """Lock, tracking and the rates at 0.4 UIpp, then the jitter tolerance sweep."""
    start = time.process_time()
    loop = cdr.characterise_loop(params, statistical, path)
    results = {"ber_ppm_log10": loop.ber_ppm_log10,
               "ber_sj_log10": loop.ber_sj_log10,
               "lock_word_clocks": loop.lock_word_clocks,
               "dither_ui": loop.dither_ui,
               "peak_error_ui": loop.peak_error_ui,
               "loop_latency_words": cdr.LATENCY_WORDS,
               "loop_cpu_s": time.process_time() - start}

    # JITTER TOLERANCE
    start = time.process_time()
    tolerances, tracked, words = cdr.jitter_tolerance(params, statistical, path)
    seconds = time.process_time() - start
    for frequency, tolerance in tolerances.items():
        name = cdr.frequency_name(frequency)
        results[name] = tolerance.amplitude_uipp
        if tolerance.at_bound:
            print(f"{name} passes at the sweep's bound, so the bound is printed")
    results["jtol_bound_uipp"] = cdr.JTOL_BOUND_UIPP
    results["jtol_resolution_uipp"] = cdr.JTOL_BOUND_UIPP / 2 ** cdr.JTOL_STEPS
    results["jtol_track_words"] = tracked
    results["jtol_words"] = words
    results["jtol_cpu_s"] = seconds
    results["jtol_words_per_s"] = words / seconds
    if folder is not None:
        write_tolerance(folder / "jtol.json", tolerances, tracked)
    return results


def write_tolerance(path, tolerances, tracked):
    """The sweep's figures for the plot, with the run that made them."""
    commit = blocks.source_commit()
    rows = [{"frequency_hz": frequency, "amplitude_uipp": tolerance.amplitude_uipp,
             "failed_uipp": tolerance.failed_uipp, "at_bound": tolerance.at_bound}
            for frequency, tolerance in tolerances.items()]
    pathlib.Path(path).write_text(json.dumps({
        "source": "model",
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "commit": commit,
        "ppm": 300.0,
        "target_ber_log10": float(np.log10(model_eye.TARGET_BER)),
        "bound_uipp": cdr.JTOL_BOUND_UIPP,
        "resolution_uipp": cdr.JTOL_BOUND_UIPP / 2 ** cdr.JTOL_STEPS,
        "track_words": tracked,
        "rows": rows}, indent=1) + "\n")


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def run_model(with_loop=True):
    start = time.monotonic()
    folder, header, netlist, vdd = signoff_environment()
    params = characterised(folder, header, netlist, vdd)
    print_figures(model_figures(params, folder, with_loop))
    print(f"model_cpu_s = {blocks.cpu_seconds():.1f}")
    print(f"model_wall_s = {time.monotonic() - start:.1f}")
    return folder, header, netlist, vdd, params


def edge_votes_wanted():
    return (os.environ.get("SIGNOFF_CORNER") in EDGE_CORNERS
            or os.environ.get("LANE_EDGE_VOTES") == "1")


def run_lane():
    folder, header, netlist, vdd, params = run_model(with_loop=False)
    code, trims = train(folder, folder / "params.json")

    # EDGE-VOTE LANES
    # They run in a thread beside the main lane and take its blocks and training, so they
    # add two short ngspice runs and little wall time.
    with ThreadPoolExecutor(1) as pool:
        edges = None
        if edge_votes_wanted():
            edges = pool.submit(edge_votes, folder, header, netlist, vdd, code, trims)
        sent, table, usage = lane(folder, header, netlist, vdd, code, trims)
        edge_results = edges.result() if edges else {}
    results, found, rows = measure(sent, table, vdd)
    results["cpu_s"] = usage["cpu_s"]
    results["cpu_s_per_bit"] = usage["cpu_s"] / len(sent)
    results["analysis_s"] = usage["analysis_s"]
    results["tran_points"] = usage["points"]
    results["newton_per_point"] = usage["iterations"] / usage["points"]

    # WORD LATENCY THROUGH THE RTL
    replayed = replay(folder, rows, "lane")
    latency, words = word_latency(replayed["words"], found.offset, len(sent), SETTLE_BITS,
                                  results["pad_delay_ui"])
    results["latency_ui"] = latency
    results["latency_words"] = words

    # MODEL AGAINST TRANSISTORS
    model_height = model_eye_height(params, sent, SETTLE_BITS)
    results["model_eye_height_mv"] = model_height
    transistor = results["eye_height_mv"]
    results["model_eye_error_pct"] = abs(model_height - transistor) / transistor * 100

    # DECISION INSTANT AGAINST THE MODEL'S APERTURE DELAY
    results["aperture_ps"] = params.aperture_ps
    results["decision_offset_ui"] = results["sample_offset_ui"] + params.aperture_ps * 1e-12 / UI
    if "implied_delay_ps" in results:
        results["implied_delay_error_ps"] = results["implied_delay_ps"] - params.aperture_ps

    print(f"pi_code = {code}")
    for name, value in zip(SAMPLERS, trims):
        print(f"trim_{name} = {value}")
    print_figures(results)
    print_figures({f"edge_{name}": value for name, value in edge_results.items()})
    print(f"bench_cpu_s = {blocks.cpu_seconds():.1f}")


def run_deck(arguments):
    # The deck and its measurements alone, at a given code (behavioural stand-ins, trials).
    folder, header, netlist, vdd = signoff_environment()
    sent, table, usage = lane(folder, header, netlist, vdd, arguments.code,
                              tuple(arguments.trims), arguments.bits)
    results, _, _ = measure(sent, table, vdd)
    results["cpu_s"] = usage["cpu_s"]
    results["cpu_s_per_bit"] = usage["cpu_s"] / len(sent)
    print_figures(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lane.py")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("model")
    deck = commands.add_parser("deck")
    deck.add_argument("--code", type=int, required=True)
    deck.add_argument("--trims", type=int, nargs=4, default=[32, 32, 32, 32])
    deck.add_argument("--bits", type=int, default=BITS_SENT)
    arguments = parser.parse_args(argv)
    if arguments.command == "model":
        run_model()
    elif arguments.command == "deck":
        run_deck(arguments)
    else:
        run_lane()


if __name__ == "__main__":
    main()
