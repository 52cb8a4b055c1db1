#!/usr/bin/env python3
# Lane bench: PRBS7 from the far end through the channel and every block of the slice.
# Run by signoff as a command bench at each corner, or by hand with the SIGNOFF_*
# variables set (see the Makefile).

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import bits as bitstream          # noqa: E402
from garvo import energy, eye, prbs, waveform  # noqa: E402
from garvo.eye import EyeError                 # noqa: E402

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
PATH_BITS = 80
CODE_DWELL = 2e-9           # one interpolator code per bench ck_code period
CLOCK_START = 24e-9         # the converters' input coupling settles first
CODES = 64
SPICE_OPTIONS = ""
TRAN = "tran 25p {stop} 0 25p"


# DECK PIECES

def spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def includes(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def quadrature_clocks(prefix=""):
    # I+ starts rising at 0; Q lags by a quarter period. 100 ps ramps through 50 ohm.
    high = "{vdd}"
    low = f"{{vdd-{CLOCK_SWING}}}"
    half = PERIOD / 2 - 100e-12
    rows = []
    for name, delay, invert in (("ip", 0, False), ("in", 0, True),
                                ("qp", PERIOD / 4, False), ("qn", PERIOD / 4, True)):
        first, second = (high, low) if invert else (low, high)
        rows.append(f"v{name} {prefix}{name}_src 0 pulse({first} {second} {delay:.4g} 100p 100p"
                    f" {half:.4g} {PERIOD:.4g})")
        rows.append(f"r{name} {prefix}{name}_src {prefix}{name} 50")
    return "\n".join(rows)


def far_end(stimulus):
    # TIA output stage: 50 ohm per side and 200 fF pads, AC-coupled into the channel
    return "\n".join([
        f".include {stimulus}",
        "rfarp datap farp 50",
        "rfarn datan farn 50",
        "cpadfarp farp 0 200f",
        "cpadfarn farn 0 200f",
        "cacp farp chp 10n",
        "cacn farn chn 10n",
        "xchannel chp chn padp padn 0 channel",
    ])


def static_level(name, node, high):
    return f"v{name} {node} 0 {'{vdd}' if high else '0'}"


def clock_buffers(node, count):
    # The clock pin of clkdiv and of each demux14 is one inverter of this size.
    rows = []
    for index in range(count):
        rows.append(f"xbp{index} buf{index} {node} vdd vdd sg13_lv_pmos w=1u l=0.13u")
        rows.append(f"xbn{index} buf{index} {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
    return "\n".join(rows)


def gray(code):
    return code ^ (code >> 1)


def code_pins(code, prefix="code"):
    word = gray(code)
    return "\n".join(static_level(f"{prefix}{bit}", f"{prefix}{bit}", (word >> bit) & 1)
                     for bit in range(6))


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or "simulation(s) aborted" in output or "Error" in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return output


def crossings(time, values, level, rising=True):
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrap(value, period):
    return (value + period / 2) % period - period / 2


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


RUSAGE = {"cpu_s": "Total analysis time (seconds)", "points": "Transient timepoints",
          "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "load_s": "Transient load time"}


def rusage_figures(log_text):
    """CPU seconds, time points and Newton iterations from `rusage all` in a run's log."""
    figures = {}
    for name, label in RUSAGE.items():
        found = re.findall(rf"^{re.escape(label)} = ([0-9.eE+-]+)", log_text, re.MULTILINE)
        if not found:
            raise RuntimeError(f"no '{label}' from rusage in the ngspice log")
        figures[name] = float(found[-1])
    if figures["cpu_s"] <= 0 or figures["points"] <= 0:
        raise RuntimeError("rusage reports no transient work")
    return figures


# EYE CENTRE OF THE DATA PATH

def data_path_centre(folder, header, netlist, vdd):
    # Far end, channel, pads, amplifier and the four samplers as idle loads.
    sent = prbs.prbs7(PATH_BITS)
    stimulus = folder / "path_stimulus.inc"
    prbs.write_stimulus(stimulus, sent, FAR_END_SWING, 0.6, 0.0, idle=True)
    stop = PATH_BITS * UI
    trims = " ".join(["vdd"] + ["0"] * 5)
    samplers = "\n".join(f"xs{k} sin_p sin_n 0 0 {trims} q{k} qb{k} ib_dac vcm_ref vdd 0 sampler"
                         for k in range(4))
    text = "\n".join([
        "lane data path: far end to the sampler inputs",
        includes(header, netlist, [ROOT / "channel/channel.sp"]),
        "vdd vdd 0 {vdd}",
        "iiref vdd iref 50u",
        far_end(stimulus),
        "xpadp padp corep vdd 0 rx_pad",
        "xpadn padn coren vdd 0 rx_pad",
        "xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias",
        "xla corep coren sin_p sin_n vcm_ref ib_la vdd 0 la",
        samplers,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(sin_p) v(sin_n)",
        f"tran 25p {stop:.4g} 0 25p",
        "rusage all",
        "wrdata path.dat v(sin_p) v(sin_n)",
        ".endc",
        ".end",
    ])
    log = run_ngspice(folder, "path", text)
    table = waveform.read_wrdata(folder / "path.dat", ["v(sin_p)", "v(sin_n)"])
    time = table["time"]
    found = eye.measure_eye(time, table["v(sin_p)"] - table["v(sin_n)"], sent, 0.0,
                            settle_bits=16, min_bits=48)
    if found.height_mv <= 0:
        raise RuntimeError(f"data path eye is closed ({found.height_mv:.1f} mV)")
    return eye_centre(found), found, rusage_figures(log)["cpu_s"]


# INTERPOLATOR PHASE AT THE SAMPLER PIN

def clock_phases(folder, header, netlist, vdd):
    # One interpolator and converter loaded as clk_d and clk_db are in the slice. The code
    # walks 0..63 in Gray order, one step per bench ck_code period.
    points = []
    for code in range(CODES):
        word = gray(code)
        points.append((CLOCK_START + code * CODE_DWELL, word))
    pins = []
    for bit in range(6):
        levels = ["{vdd}" if (word >> bit) & 1 else "0" for _, word in points]
        pwl = ["0", levels[0]]
        for index in range(1, CODES):
            change = points[index][0]
            pwl += [f"{change:.6g}", levels[index - 1], f"{change + 50e-12:.6g}", levels[index]]
        pins.append(f"vcode{bit} code{bit} 0 pwl({' '.join(pwl)})")
    # Code pins change half a dwell before each ck_code rising edge.
    ck_code = (f"vck_code ck_code 0 pulse(0 {{vdd}} {CODE_DWELL / 2:.4g} 50p 50p"
               f" {CODE_DWELL / 2 - 50e-12:.4g} {CODE_DWELL:.4g})")
    stop = CLOCK_START + CODES * CODE_DWELL + CODE_DWELL / 2
    trims = " ".join(["vdd"] + ["0"] * 5)
    text = "\n".join([
        "lane clock path: interpolator code walk at the data sampler pin",
        includes(header, netlist),
        "vdd vdd 0 {vdd}",
        "iiref vdd iref 50u",
        quadrature_clocks(),
        "\n".join(pins),
        ck_code,
        "xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias",
        "xpid ip in qp qn code5 code4 code3 code2 code1 code0 ck_code vdd pid_p pid_n ib_pi vdd 0 pi",
        "xc2cd pid_p pid_n clk_d clk_db ib_c2c vdd 0 c2c",
        "* loads of clk_d and clk_db as in the slice",
        "vidle sin_p 0 {vdd-0.15}",
        f"xsd0 sin_p sin_p clk_d 0 {trims} sd0 sd0b ib_dac vcm_ref vdd 0 sampler",
        f"xsd1 sin_p sin_p clk_db 0 {trims} sd1 sd1b ib_dac vcm_ref vdd 0 sampler",
        clock_buffers("clk_d", 4),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_d) v(ip) v(in)",
        f"tran 25p {stop:.4g} 0 25p",
        "rusage all",
        "wrdata clock.dat v(clk_d) v(ip) v(in)",
        ".endc",
        ".end",
    ])
    log = run_ngspice(folder, "clock", text)
    table = waveform.read_wrdata(folder / "clock.dat", ["v(clk_d)", "v(ip)", "v(in)"])
    time = table["time"]
    # The bench clocks are the same in every deck, so a clk_d edge time modulo the clock
    # period places it against the data directly.
    clock_edges = crossings(time, table["v(clk_d)"], vdd / 2)
    reference = crossings(time, table["v(ip)"] - table["v(in)"], 0.0)
    if reference.size < (CLOCK_START + CODES * CODE_DWELL) / PERIOD - 2:
        raise RuntimeError("bench I clock has too few edges in the clock deck")
    phases = np.full(CODES, np.nan)
    for code in range(CODES):
        load = CLOCK_START + code * CODE_DWELL + CODE_DWELL / 2   # ck_code rising edge
        window = clock_edges[(clock_edges > load + 0.5e-9) & (clock_edges < load + CODE_DWELL)]
        if window.size == 0:
            raise RuntimeError(f"no clk_d edge after code {code} was loaded")
        angle = np.angle(np.mean(np.exp(2j * np.pi * window / PERIOD)))
        phases[code] = (angle / (2 * np.pi) * PERIOD) % PERIOD
    return phases, rusage_figures(log)["cpu_s"]


def choose_code(phases, centre):
    # The data samplers fire on clk_d and clk_db, so a clock edge at the eye centre modulo
    # one UI serves both.
    error = np.array([wrap(phase - centre, UI) for phase in phases])
    return int(np.argmin(np.abs(error))), error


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


def lane(folder, header, netlist, vdd, code, trims=(32, 32, 32, 32), bits=BITS_SENT):
    sent = prbs.prbs7(bits)
    stimulus = folder / "lane_stimulus.inc"
    prbs.write_stimulus(stimulus, sent, FAR_END_SWING, 0.6, 0.0, idle=True)
    stop = bits * UI + 4e-9
    trim_nets = [f"trim_{sampler}_{bit}" for sampler in ("d0", "d1", "e0", "e1")
                 for bit in range(5, -1, -1)]
    outputs = [f"data0_{k}" for k in (3, 2, 1, 0)] + [f"data1_{k}" for k in (3, 2, 1, 0)]
    outputs += [f"edge0_{k}" for k in (3, 2, 1, 0)] + [f"edge1_{k}" for k in (3, 2, 1, 0)]
    codes = [f"code{bit}" for bit in (5, 4, 3, 2, 1, 0)]
    probes = ["v(xs.sin_p)", "v(xs.sin_n)", "v(xs.clk_d)", "v(xs.clk_db)", "v(xs.clk_e)",
              "v(xs.clk_eb)", "v(clk250)", "i(vdd)"] + [f"v({name})" for name in outputs]
    text = "\n".join([
        "lane: PRBS7 through the channel and the whole slice",
        includes(header, netlist, [ROOT / "channel/channel.sp", ROOT / "circuits/rx_slice.sp"]),
        "vdd vdd 0 {vdd}",
        "iiref vdd iref 50u",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 100e-12:.4g} {{vdd}})",
        "vcal cal 0 0",
        quadrature_clocks(),
        far_end(stimulus),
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
    log = run_ngspice(folder, "lane", text)
    table = waveform.read_wrdata(folder / "lane.dat", probes)
    return sent, table, rusage_figures(log)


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


def measure(sent, table, vdd):
    time = table["time"]
    start = SETTLE_BITS * UI
    stop = time[-1]
    results = {"bits_sent": len(sent)}

    # CLOCKS AT THE SAMPLER PINS
    clocks, clk_d = clock_figures(table, vdd, start, stop)

    # BITS
    data0 = {f"q{k}": table[f"v(data0_{k})"] for k in range(4)}
    data1 = {f"q{k}": table[f"v(data1_{k})"] for k in range(4)}
    stream = bitstream.recover_stream(time, data0, data1, table["v(clk250)"], vdd / 2)
    found = bitstream.align(stream, sent, 0.0, settle_bits=SETTLE_BITS)
    results["bits_compared"] = found.bits_compared
    results["bit_errors"] = found.bit_errors
    results["demux_latency_ui"] = found.latency_ui

    # EYE AT THE DATA-SAMPLER INPUT
    vdiff = table["v(xs.sin_p)"] - table["v(xs.sin_n)"]
    opening = eye.measure_eye(time, vdiff, sent, 0.0, settle_bits=SETTLE_BITS,
                              min_bits=MIN_EYE_BITS)
    results["eye_height_mv"] = opening.height_mv
    results["eye_width_ui"] = opening.width_ui
    results["eye_correlation"] = opening.correlation
    results["eye_bits"] = opening.bits_used

    results.update(clocks)
    centre = eye_centre(opening)
    clk_d = clk_d[clk_d > start]
    results["sample_offset_ui"] = float(np.mean([wrap(edge - centre, UI) for edge in clk_d])) / UI

    # ENERGY
    joules = energy.energy_per_bit(time, table["i(vdd)"], vdd, start, stop)
    results["energy_pj_per_bit"] = joules * 1e12
    return results


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # The data path and the clock path are independent runs.
    with ThreadPoolExecutor(2) as pool:
        path_run = pool.submit(data_path_centre, folder, header, netlist, vdd)
        clock_run = pool.submit(clock_phases, folder, header, netlist, vdd)
    centre, path_eye, path_cpu = path_run.result()
    phases, clock_cpu = clock_run.result()
    search_cpu = path_cpu + clock_cpu
    code, error = choose_code(phases, centre)
    with open(folder / "pi_search.csv", "w") as handle:
        handle.write("code,gray,clk_d_edge_mod_period_ps,offset_from_centre_ps\n")
        for index in range(CODES):
            handle.write(f"{index},{gray(index)},{phases[index] * 1e12:.2f},"
                         f"{error[index] * 1e12:.2f}\n")

    sent, table, usage = lane(folder, header, netlist, vdd, code)
    results = measure(sent, table, vdd)
    results["cpu_s"] = usage["cpu_s"]
    results["cpu_s_per_bit"] = usage["cpu_s"] / len(sent)
    results["tran_points"] = usage["points"]
    results["newton_per_point"] = usage["iterations"] / usage["points"]
    print(f"pi_code = {code}")
    print(f"pi_search_offset_ps = {error[code] * 1e12:.2f}")
    print(f"path_eye_height_mv = {path_eye.height_mv:.2f}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

if __name__ == "__main__":
    main()
