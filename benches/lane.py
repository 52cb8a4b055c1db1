#!/usr/bin/env python3
# Lane bench: PRBS7 from the far end through the channel and every block of the slice.
# Run by signoff as a command bench at each corner, or by hand with the SIGNOFF_*
# variables set (see the Makefile).

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import bits as bitstream          # noqa: E402
from garvo import energy, eye, prbs, waveform  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
BITS_SENT = 381
SETTLE_BITS = 64            # reset, first code load and offset loop before comparing
RESET_RELEASE = 4e-9
CLOCK_SWING = 0.4           # bench quadrature clocks, vdd - 0.4 V to vdd
FAR_END_SWING = 0.1         # open-circuit differential, 50 mVppd into the matched load
PATH_BITS = 80
CODE_DWELL = 2e-9           # one interpolator code per bench ck_code period
CLOCK_START = 24e-9         # the converters' input coupling settles first
CODES = 64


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


# EYE CENTRE OF THE DATA PATH

def data_path_centre(folder, header, netlist, vdd):
    # Far end, channel, pads, amplifier and the four samplers as idle loads.
    sent = prbs.prbs7(PATH_BITS)
    stimulus = folder / "path_stimulus.inc"
    prbs.write_stimulus(stimulus, sent, FAR_END_SWING, 0.6, 0.0, idle=True)
    stop = PATH_BITS * UI
    trims = " ".join(["vdd"] + ["0"] * 5)
    samplers = "\n".join(f"xs{k} sin_p sin_n 0 0 {trims} q{k} qb{k} ib_dac vdd 0 sampler"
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
        "wrdata path.dat v(sin_p) v(sin_n)",
        ".endc",
        ".end",
    ])
    run_ngspice(folder, "path", text)
    table = waveform.read_wrdata(folder / "path.dat", ["v(sin_p)", "v(sin_n)"])
    time = table["time"]
    found = eye.measure_eye(time, table["v(sin_p)"] - table["v(sin_n)"], sent, 0.0,
                            settle_bits=16)
    if found.height_mv <= 0:
        raise RuntimeError(f"data path eye is closed ({found.height_mv:.1f} mV)")
    return eye_centre(found), found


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
        "xpid ip in qp qn code5 code4 code3 code2 code1 code0 ck_code pid_p pid_n ib_pi vdd 0 pi",
        "xc2cd pid_p pid_n clk_d clk_db ib_c2c vdd 0 c2c",
        "* loads of clk_d and clk_db as in the slice",
        "vidle sin_p 0 {vdd-0.15}",
        f"xsd0 sin_p sin_p clk_d 0 {trims} sd0 sd0b ib_dac vdd 0 sampler",
        f"xsd1 sin_p sin_p clk_db 0 {trims} sd1 sd1b ib_dac vdd 0 sampler",
        clock_buffers("clk_d", 4),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(clk_d) v(ip) v(in)",
        f"tran 25p {stop:.4g} 0 25p",
        "wrdata clock.dat v(clk_d) v(ip) v(in)",
        ".endc",
        ".end",
    ])
    run_ngspice(folder, "clock", text)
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
    return phases


def choose_code(phases, centre):
    # The data samplers fire on clk_d and clk_db, so a clock edge at the eye centre modulo
    # one UI serves both.
    error = np.array([wrap(phase - centre, UI) for phase in phases])
    return int(np.argmin(np.abs(error))), error


# WHOLE LANE

def lane(folder, header, netlist, vdd, code):
    sent = prbs.prbs7(BITS_SENT)
    stimulus = folder / "lane_stimulus.inc"
    prbs.write_stimulus(stimulus, sent, FAR_END_SWING, 0.6, 0.0, idle=True)
    stop = BITS_SENT * UI + 4e-9
    centre_trim = [1, 0, 0, 0, 0, 0]                        # offset binary 32
    trims = []
    for sampler in ("d0", "d1", "e0", "e1"):
        trims += [f"trim_{sampler}_{5 - k}" for k in range(6)]
    ties = [static_level(f"t{index}", name, centre_trim[index % 6])
            for index, name in enumerate(trims)]
    outputs = [f"data0_{k}" for k in (3, 2, 1, 0)] + [f"data1_{k}" for k in (3, 2, 1, 0)]
    outputs += [f"edge0_{k}" for k in (3, 2, 1, 0)] + [f"edge1_{k}" for k in (3, 2, 1, 0)]
    codes = [f"code{bit}" for bit in (5, 4, 3, 2, 1, 0)]
    probes = ["v(xs.sin_p)", "v(xs.sin_n)", "v(xs.clk_d)", "v(xs.clk_e)", "v(clk250)",
              "i(vdd)"] + [f"v({name})" for name in outputs]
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
        "\n".join(ties),
        "xs padp padn ip in qp qn iref rst_n cal " + " ".join(codes) + " " + " ".join(trims),
        "+ " + " ".join(outputs) + " clk250 clk125 vdd 0 rx_slice",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"tran 25p {stop:.4g} 0 25p",
        "wrdata lane.dat " + " ".join(probes),
        ".endc",
        ".end",
    ])
    run_ngspice(folder, "lane", text)
    table = waveform.read_wrdata(folder / "lane.dat", probes)
    return sent, table


def measure(sent, table, vdd):
    time = table["time"]
    results = {}

    # BITS
    even = {f"q{k}": table[f"v(data0_{k})"] for k in range(4)}
    odd = {f"q{k}": table[f"v(data1_{k})"] for k in range(4)}
    streams = bitstream.recover_streams(time, even, odd, table["v(clk250)"], vdd / 2)
    found = bitstream.align(streams, sent, 0.0, settle_bits=SETTLE_BITS)
    results["bits_sent"] = BITS_SENT
    results["bits_compared"] = found.bits_compared
    results["bit_errors"] = found.bit_errors
    results["demux_latency_ui"] = found.latency_ui

    # EYE AT THE DATA-SAMPLER INPUT
    vdiff = table["v(xs.sin_p)"] - table["v(xs.sin_n)"]
    opening = eye.measure_eye(time, vdiff, sent, 0.0, settle_bits=SETTLE_BITS)
    results["eye_height_mv"] = opening.height_mv
    results["eye_width_ui"] = opening.width_ui

    # CLOCKS AT THE SAMPLER PINS
    start = SETTLE_BITS * UI
    clk_d = crossings(time, table["v(xs.clk_d)"], vdd / 2)
    clk_e = crossings(time, table["v(xs.clk_e)"], vdd / 2)
    clk_d = clk_d[clk_d > start]
    following = clk_e[np.searchsorted(clk_e, clk_d) % clk_e.size]
    delay = following - clk_d
    delay = delay[delay > 0]
    if delay.size < 10:
        raise RuntimeError("too few clk_d and clk_e edges after settling")
    results["clk_d_to_e_ps"] = float(np.mean(delay)) * 1e12
    centre = eye_centre(opening)
    results["sample_offset_ui"] = float(np.mean([wrap(edge - centre, UI) for edge in clk_d])) / UI

    # ENERGY
    stop = time[-1]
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
    centre, path_eye = path_run.result()
    phases = clock_run.result()
    code, error = choose_code(phases, centre)
    with open(folder / "pi_search.csv", "w") as handle:
        handle.write("code,gray,clk_d_edge_mod_period_ps,offset_from_centre_ps\n")
        for index in range(CODES):
            handle.write(f"{index},{gray(index)},{phases[index] * 1e12:.2f},"
                         f"{error[index] * 1e12:.2f}\n")

    sent, table = lane(folder, header, netlist, vdd, code)
    results = measure(sent, table, vdd)
    print(f"pi_code = {code}")
    print(f"pi_search_offset_ps = {error[code] * 1e12:.2f}")
    print(f"path_eye_height_mv = {path_eye.height_mv:.2f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
