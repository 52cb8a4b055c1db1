import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garvo import pi_phase                   # noqa: E402
from garvo.waveform import read_wrdata      # noqa: E402
from model import eye as model_eye          # noqa: E402
from model.params import CODES, TRIM_CODES, CornerParams  # noqa: E402

PERIOD = 1e-9
CLOCK_SWING = 0.4           # bench quadrature clocks, vdd - 0.4 V to vdd, as in the lane
RESET_RELEASE = 4e-9

# AMPLIFIER STIMULUS
PRESET_EMF = 4e-3           # holds every sampler's decision at 1 through the step
PRESET_AT = 0.5e-9
STEP_EMF = 2e-3             # small enough to stay linear at the sampler input
STEP_AT = 5e-9
STEP_LENGTH = 5e-9
DT_STEP = 5e-12
AMP_MAX_STEP = 20e-12
SWEEP_EMF = 0.4             # +-0.4 V of EMF is about +-0.2 V at the pad
SWEEP_START = STEP_AT + STEP_LENGTH
SWEEP_EDGE = 2e-9
SWEEP_RAMP = 12e-9
CURVE_STEP = 2.5e-3
ROUTE_CAP = 30e-15          # top-level route to the samplers a side, drawn by no layout

# NOISE BAND
SERVO_GAIN = 30             # held input against its output's rest, a few mV off vdd/2
REST_LIMIT = 0.02           # a held stage's output this far from vdd/2 has no gain
NOISE_START = 1e5
NOISE_STOP = 20e9
RJ_START = 1e6              # slower wander is tracked by the loop

# INTERPOLATOR WALK
CLOCK_START = 10e-9         # clk_d is within 0.3 ps of its phase 5 ns after the reset
DWELL = 2e-9                # one code per bench ck_code period, two clk_d edges
LATENCY_FLOOR = 0.6e-9      # least window delay after a load, 0.96 ns at fast
WALK_TAIL = LATENCY_FLOOR + 2 * DWELL
WALK_MAX_STEP = 25e-12        # 50 ps moved single codes by up to 4 ps
BOUNDARY = 0.25e-9          # an edge this close to the measured latency may carry either code
EDGE_CODES = tuple(range(4, 64, 8))   # edge path codes, each one step after the code below

# SAMPLER BISECTION
BISECTION_STEPS = 10        # 0.24 mV of differential input at the last step
BISECTION_SPAN = 0.125
SAMPLER_MAX_STEP = 10e-12
SOURCE_OHMS = 300           # about the amplifier's output resistance
SAMPLER_CLOCK_AT = 0.2e-9   # first falling edge of the bench pulse, 35 ps edges
SAMPLER_STOP = 1.6e-9       # the second rising clock edge decides, the first clears
SAMPLER_CLOCK_DELAY = 40e-12   # bench pulse's falling edge to clk's rising crossing, about
APERTURE_CODE = 32
APERTURE_EARLY = 60e-12     # search span of the ramp's crossing about the clock's
APERTURE_LATE = 100e-12
PIN_LAG_MAX = 20e-12        # source resistors into the sampler's input, about 3 ps

# SAMPLER NOISE
BOLTZMANN = 1.380649e-23
GAMMA = 1.0                 # channel noise factor, short channel
NOISE_SAMPLER = f"xs{TRIM_CODES.index(APERTURE_CODE)}"   # ends within a step of its threshold
INTEGRATION_MAX = 200e-12   # clock crossing to regeneration, far longer means no decision
SAMPLER_PROBES = {role: vector.format(s=NOISE_SAMPLER) for role, vector in {
    "clk": "v(clk)",
    "drainp": "v({s}.drainp)", "drainn": "v({s}.drainn)",
    "setb": "v({s}.setb)", "resetb": "v({s}.resetb)",
    "gm_inp": "@n.{s}.xin1.nsg13_lv_nmos[gm]", "gm_inn": "@n.{s}.xin2.nsg13_lv_nmos[gm]",
    "gm_injp": "@n.{s}.xinjp.nsg13_lv_pmos[gm]", "gm_injn": "@n.{s}.xinjn.nsg13_lv_pmos[gm]",
    "vth_latchp": "@n.{s}.xn1.nsg13_lv_nmos[vth]", "vth_latchn": "@n.{s}.xn2.nsg13_lv_nmos[vth]",
}.items()}

CELLS = ("rx_pad", "bias", "la", "sampler", "pi", "c2c", "clkdiv", "demux14")


# the walks and the amplifier deck; the thresholds keep the default 1e-3
TRAN_OPTIONS = "reltol=2e-3"
RUSAGE = "rusage totiter traniter tranpoints trantime"

CPU_SECONDS = {}            # deck name to the CPU time of its last run
RUN_IN = {}                 # deck name to the folder of its last run


class BlockError(RuntimeError):
    """A block deck that failed or a waveform that gives no answer."""


# NETLIST PORTS

def subckt_ports(netlist):
    """Port names of every .subckt in a netlist file, continuation lines joined."""
    return {cell: ports for cell, (ports, _) in subckt_bodies(netlist).items()}


def instance(name, cell, ports, nets):
    """One instance line, nets given by port name; an unknown port fails."""
    if cell not in ports:
        raise BlockError(f"cell {cell} is not in the netlist")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BlockError(f"{cell} has ports {missing} that the block decks do not connect")
    return f"{name} {' '.join(nets[port] for port in ports[cell])} {cell}"


def subckt_bodies(netlist):
    """Ports and element lines of every .subckt in a netlist file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", pathlib.Path(netlist).read_text())
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = fields[1].lower()
            found[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([field.lower() for field in fields])
    return found


def converter_stages(netlist, cell="c2c", clock="ck"):
    """The stages of the converter path that drives clock, input to output.

    Each stage is (kind, input net, output net, gates of other devices that drive the
    output), named inside the converter cell: a net of its path cell as PATH_INSTANCE.NET,
    a port of the path by the converter's own net. An AC-coupled chain begins with a
    "coupling" stage, the path's input port to the first inverter's input through the
    coupling capacitor; every other stage is an "inverter". The last output is the clock.
    """
    bodies = subckt_bodies(netlist)
    if cell not in bodies:
        raise BlockError(f"cell {cell} is not in the netlist")
    ports, lines = bodies[cell]
    drivers = [line for line in lines if line[0].startswith("x") and len(line) > 2
               and line[-1] in bodies and clock in line[1:-1]]
    if len(drivers) != 1:
        raise BlockError(f"{cell}: expected one path instance on {clock}, found {len(drivers)}")
    path = drivers[0]
    path_ports, path_lines = bodies[path[-1]]
    if len(path) - 2 != len(path_ports):
        raise BlockError(f"{path[0]} connects {len(path) - 2} nets to {len(path_ports)} ports")
    outer = dict(zip(path_ports, path[1:-1]))

    def name(net):
        return outer.get(net, f"{path[0]}.{net}")

    def inverters(rows):
        pairs = {}
        for row in rows:
            if len(row) < 6 or not row[0].startswith("x"):
                continue
            drain, gate, source, model = row[1], row[2], row[3], row[5]
            if "nmos" in model and source == "vss":
                pairs.setdefault((gate, drain), set()).add("n")
            elif "pmos" in model and source == "vdd":
                pairs.setdefault((gate, drain), set()).add("p")
        return [key for key, kinds in pairs.items() if kinds == {"n", "p"}]

    # CHAIN
    stages = inverters(path_lines)
    outputs = {drain for _, drain in stages}
    starts = [gate for gate, _ in stages if gate not in outputs]
    if len(starts) != 1:
        raise BlockError(f"{path[-1]}: expected one inverter chain, found inputs {starts}")
    chain = []
    net = starts[0]
    while True:
        following = [drain for gate, drain in stages if gate == net]
        if not following:
            break
        if len(following) > 1 or len(chain) >= len(stages):
            raise BlockError(f"{path[-1]}: the inverter chain branches at {net}")
        chain.append((net, following[0]))
        net = following[0]
    if name(chain[-1][1]) != clock:
        raise BlockError(f"{path[-1]}: the chain ends on {name(chain[-1][1])}, not {clock}")

    # COUPLING CAPACITOR
    result = []
    for row in path_lines:
        nodes = set(row[1:3])
        if (len(row) >= 4 and "cap" in row[3] and starts[0] in nodes
                and len(nodes - {starts[0]}) == 1 and (nodes - {starts[0]}) <= set(path_ports)):
            port = (nodes - {starts[0]}).pop()
            result.append(("coupling", name(port), name(starts[0]), ()))

    # DEVICES OF THE CONVERTER ON EACH OUTPUT
    others = inverters(lines)
    for gate, drain in chain:
        output = name(drain)
        aligners = tuple(sorted(other for other, out in others if out == output))
        result.append(("inverter", name(gate), output, aligners))
    if [kind for kind, *_ in result].count("coupling") > 1:
        raise BlockError(f"{path[-1]}: more than one coupling capacitor on {starts[0]}")
    return result


def sampler_nets(inp, inn, clk, trim, q, cal="cal"):
    nets = {"inp": inp, "inn": inn, "clk": clk, "cal": cal, "q": q, "qb": q + "b",
            "ibias": "ib_dac", "vcm_ref": "vcm_ref", "vdd": "vdd", "vss": "0"}
    for bit in range(6):
        nets[f"trim{bit}"] = trim[bit]
    # calibration common mode follows vcm_ref in the slice
    for name in ("vcm_ref", "vcm", "calcm", "cm", "vcm_cal", "cal_cm"):
        nets[name] = "vcm_ref"
    return nets


def pi_nets(ip, in_, qp, qn, outp, outn):
    nets = {"ip": ip, "in": in_, "qp": qp, "qn": qn, "ck_code": "ck_code", "outp": outp,
            "outn": outn, "ibias": "ib_pi", "vdd": "vdd", "vss": "0",
            "rst_n": "rst_n", "reset_n": "rst_n", "rstb": "rst_n", "rst": "rst", "reset": "rst"}
    for bit in range(6):
        nets[f"code{bit}"] = f"code{bit}"
    return nets


def c2c_nets(inp, inn, ck, ckb):
    return {"inp": inp, "inn": inn, "ck": ck, "ckb": ckb, "ibias": "ib_c2c", "vdd": "vdd",
            "vss": "0", "rst_n": "rst_n", "reset_n": "rst_n", "rst": "rst"}


# DECK PIECES

def spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def supply_and_bias():
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "iiref vdd iref 50u",
        "xbias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd 0 bias",
    ])


def trim_pins(prefix, code):
    rows = []
    nets = []
    for bit in range(6):
        net = f"{prefix}{bit}"
        level = "{vdd}" if (code >> bit) & 1 else "0"
        rows.append(f"v{net} {net} 0 {level}")
        nets.append(net)
    return "\n".join(rows), nets


def clock_driver(net, source):
    # the converter's output inverter and wire, from a bench pulse on its input
    return "\n".join([
        f"xdrp_{net} {net} {source} vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2",
        f"xdrn_{net} {net} {source} 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=2",
        f"cw_{net} {net} 0 20f",
    ])


def pwl_source(name, positive, negative, times, values):
    # A B source on the corners of a PWL. Unlike a pulse or PWL source it sets no
    # breakpoints, each of which cuts the time step tenfold and drops to first order.
    # Its pwl() carries the last slope on past the last corner, so a flat piece ends it.
    times = list(times) + [times[-1] + 1.0]
    values = list(values) + [values[-1]]
    pairs = [f"{time:.6e},{value:.6g}" for time, value in zip(times, values)]
    lines = [f"b{name} {positive} {negative} v = pwl(time,"]
    for index in range(0, len(pairs), 6):
        tail = "," if index + 6 < len(pairs) else ")"
        lines.append("+ " + ",".join(pairs[index:index + 6]) + tail)
    return "\n".join(lines)


def pulse_train(low, high, delay, edge, stop, period=PERIOD):
    """Corners of a clock from low to high at delay, half a period high, edges of edge."""
    times, values = [0.0], [low]
    for begin in np.arange(delay, stop + period, period):
        times += [begin, begin + edge, begin + period / 2, begin + period / 2 + edge]
        values += [low, high, high, low]
    if delay <= 0:
        times, values = times[1:], values[1:]
    return times, values


def sampler_clocks(delay, vdd, stop):
    # clk_d rises at delay, clk_e a quarter period later, clk_db and clk_eb opposite
    rows = []
    for net, shift in (("clk_d", 0.0), ("clk_e", 0.25), ("clk_db", 0.5), ("clk_eb", 0.75)):
        times, values = pulse_train(vdd, 0.0, delay + shift * PERIOD, 40e-12, stop)
        rows.append(pwl_source(f"ck_{net}", f"ckin_{net}", "0", times, values))
        rows.append(clock_driver(net, f"ckin_{net}"))
    return "\n".join(rows)


def clock_buffers(node, count, prefix):
    # pin inverters of clkdiv and demux14, or the slice's dummies, each with a like
    # inverter behind it
    rows = []
    for index in range(count):
        pin = f"buf{prefix}{index}"
        rows.append(f"xbp{prefix}{index} {pin} {node} vdd vdd sg13_lv_pmos w=1u l=0.13u")
        rows.append(f"xbn{prefix}{index} {pin} {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
        rows.append(f"xfp{prefix}{index} {pin}f {pin} vdd vdd sg13_lv_pmos w=1u l=0.13u")
        rows.append(f"xfn{prefix}{index} {pin}f {pin} 0 0 sg13_lv_nmos w=0.5u l=0.13u")
    return "\n".join(rows)


def quadrature_clocks(vdd, stop):
    # I+ starts rising at 0 and Q lags by a quarter period, 100 ps ramps through 50 ohm
    high, low = vdd, vdd - CLOCK_SWING
    rows = []
    for name, delay, invert in (("ip", 0, False), ("in", 0, True),
                                ("qp", PERIOD / 4, False), ("qn", PERIOD / 4, True)):
        first, second = (high, low) if invert else (low, high)
        times, values = pulse_train(first, second, delay, 100e-12, stop)
        rows.append(pwl_source(name, f"{name}_src", "0", times, values))
        rows.append(f"r{name} {name}_src {name} 50")
    return "\n".join(rows)


def reset_pins(vdd):
    times = [0.0, RESET_RELEASE, RESET_RELEASE + 100e-12]
    return "\n".join([pwl_source("rst_n", "rst_n", "0", times, [0.0, 0.0, vdd]),
                      pwl_source("rst", "rst", "0", times, [vdd, vdd, 0.0])])


def deck(title, header, netlist, body, control, options=""):
    # Gmin stepping fails on the clock path and spends some 4,000 iterations before
    # source stepping finds the operating point, so source stepping starts at once.
    return "\n".join([title, f".include {header}", f".include {netlist}", body,
                      f".options gminsteps=0 noopiter {options}".rstrip(),
                      ".control", control, ".endc", ".end", ""])


def run_ngspice(folder, name, text):
    """Run a deck in folder and return its log."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    RUN_IN[name] = folder.resolve()
    output = log.read_text()
    failed = re.search(r"simulation\(s\) aborted|^\s*Error|error:|doAnalyses|"
                       r"singular matrix|Timestep too small", output,
                       re.IGNORECASE | re.MULTILINE)
    if process.returncode != 0 or failed:
        tail = "\n".join(output.splitlines()[-20:])
        raise BlockError(f"ngspice failed on {path} (exit {process.returncode}):\n{tail}")
    return output


def print_decks():
    """One line for each deck run by this process: its folder and its CPU seconds."""
    for name in sorted(CPU_SECONDS):
        print(f"deck {name}: run in {RUN_IN[name]}, {CPU_SECONDS[name]:.1f} CPU s")


def printed(output, name):
    """Value of 'name = number' as the deck echoed it; missing or garbled fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise BlockError(f"{name} is not in the ngspice output")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise BlockError(f"{name} is not a number: {found[-1]}") from error
    if not np.isfinite(value):
        raise BlockError(f"{name} is not finite: {found[-1]}")
    return value


# MEASUREMENTS

def crossings(time, values, level, rising=True):
    return pi_phase.crossings(time, values, level, rising)


def step_response(time, output, step_at, emf_step, period, dt, length):
    """Response to a step at step_at, less the periodic clock ripple, over the EMF step.

    The last clock period before the step, carried on with the drift between the last
    two periods, is the baseline, so the samplers' kickback and the slow tail of an
    earlier step cancel. Returns (samples every dt from step_at, 50% delay in s).
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or time.size < 4:
        raise BlockError("step waveform must be two 1-D arrays of equal length")
    if np.any(np.diff(time) < 0):
        raise BlockError("step waveform time is not monotonic")
    if not np.all(np.isfinite(output)):
        raise BlockError("step waveform holds a non-finite value")
    if time[0] > step_at - 2 * period or time[-1] < step_at + length:
        raise BlockError("step waveform does not cover two periods before and the whole window")
    if emf_step == 0:
        raise BlockError("step of zero EMF")
    grid = step_at + dt * np.arange(int(round(length / dt)) + 1)
    after = np.interp(grid, time, output)
    phase = (grid - step_at) % period
    last = np.interp(step_at - period + phase, time, output)
    before = np.interp(step_at - 2 * period + phase, time, output)
    drift = float(np.mean(last - before)) / period
    baseline = last + drift * (grid - (step_at - period + phase))
    response = (after - baseline) / emf_step
    final = float(np.mean(response[grid >= step_at + length - period]))
    # An inverting amplifier is carried with its sign, so the model reports its errors.
    if not (np.isfinite(final) and abs(final) >= 0.01):
        raise BlockError(f"step response settles at {final:.4g}, no gain")
    above = np.nonzero(np.sign(final) * response >= abs(final) / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise BlockError("step response has no 50% crossing after the step")
    index = above[0]
    fraction = (final / 2 - response[index - 1]) / (response[index] - response[index - 1])
    delay = dt * (index - 1 + fraction)
    return response, delay


def static_curve(time, vin, vout, windows, step):
    """Output against input on a grid, averaged over ramps in both directions.

    windows holds (start, stop) of each ramp; the amplifier's delay shifts a rising and
    a falling ramp in opposite directions, so the mean of the two cancels it.
    """
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not (time.shape == vin.shape == vout.shape) or time.size < 4:
        raise BlockError("curve waveforms must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise BlockError("curve waveform holds a non-finite value")
    directions = set()
    ramps = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise BlockError(f"too few points in the ramp {start:.4g}..{stop:.4g} s")
        x = vin[inside]
        y = vout[inside]
        rising = x[-1] > x[0]
        directions.add(rising)
        order = np.argsort(x, kind="stable")
        ramps.append((x[order], y[order]))
    if directions != {True, False}:
        raise BlockError("the curve needs a rising and a falling ramp")
    low = max(x[0] for x, _ in ramps)
    high = min(x[-1] for x, _ in ramps)
    if not high > low:
        raise BlockError("the ramps share no input range")
    grid = np.arange(np.ceil(low / step) * step, high + step / 2, step)
    grid = grid[grid <= high]
    if grid.size < 3:
        raise BlockError("the ramps share too little input range")
    out = np.mean([np.interp(grid, x, y) for x, y in ramps], axis=0)
    return grid, out


def crossing_slopes(time, values, level=0.0, rising=True):
    """Slope of values at each crossing of level in one direction, from the two points
    around it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise BlockError("slope waveform must be two 1-D arrays of equal length")
    if not np.all(np.isfinite(values)):
        raise BlockError("slope waveform holds a non-finite value")
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    span = time[index + 1] - time[index]
    index = index[span > 0]
    if index.size == 0:
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing to take a slope from")
    return (values[index + 1] - values[index]) / (time[index + 1] - time[index])


def stage_slopes(time, outputs, levels):
    """Median slope magnitude of each stage output at its level, in the direction that leads
    to a rising clock: the last output rising, the one before it falling, and so on."""
    if len(levels) != len(outputs):
        raise BlockError("stage slopes need one level for each output")
    slopes = []
    for index, (values, level) in enumerate(zip(outputs, levels)):
        rising = (len(outputs) - 1 - index) % 2 == 0
        slopes.append(float(np.median(np.abs(crossing_slopes(time, values, level, rising)))))
    return slopes


def stage_jitter(noise_v, slopes):
    """Each stage's jitter, its output noise over its slope, and their sum in power (s)."""
    noise_v = np.asarray(noise_v, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if noise_v.ndim != 1 or noise_v.size == 0 or noise_v.shape != slopes.shape:
        raise BlockError("stage jitter needs one noise and one slope for each stage")
    if not (np.all(np.isfinite(noise_v)) and np.all(np.isfinite(slopes))):
        raise BlockError("stage noise or slope is not finite")
    if np.any(noise_v <= 0) or np.any(slopes <= 0):
        raise BlockError("stage noise and slopes must be positive")
    each = noise_v / slopes
    return each, float(np.sqrt(np.sum(each ** 2)))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def walk_phases(edges, reference, starts, dwell, period=PERIOD, margin=BOUNDARY):
    """Settled phase of each code and the worst deviation of any edge from it.

    edges and reference are rising crossings; starts are the times from which each
    code moves the edges, and every edge from one start to the next belongs to that
    code. Its settled phase is the last edge at least margin before the next start (the
    last edge when none is). An edge within margin of either start may carry the
    neighbouring code, so it is held to the nearer of the two settled phases.
    Returns (settled phases in s, 0..period, per code; worst deviation in s; counts).
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise BlockError("fewer than two reference edges")
    settled = []
    counts = []
    members = []
    for start in starts:
        stop = start + dwell
        inside = edges[(edges > start) & (edges <= stop)]
        if inside.size == 0:
            raise BlockError(f"no edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        clear = inside[inside <= stop - margin]
        chosen = clear[-1] if clear.size else inside[-1]
        settled.append(float(pi_phase.edge_phases([chosen], reference, period)[0]) / 360 * period)
        counts.append(inside.size)
        members.append(inside)
    worst = 0.0
    for index, start in enumerate(starts):
        inside = members[index]
        phases = pi_phase.edge_phases(inside, reference, period) / 360 * period
        error = np.abs(wrap(phases - settled[index], period))
        if index > 0:
            other = np.abs(wrap(phases - settled[index - 1], period))
            error = np.where(inside <= start + margin, np.minimum(error, other), error)
        if index + 1 < len(starts):
            other = np.abs(wrap(phases - settled[index + 1], period))
            error = np.where(inside > start + dwell - margin, np.minimum(error, other), error)
        worst = max(worst, float(error.max()))
    return np.array(settled), worst, np.array(counts)


def load_latency(edges, reference, loads, dwell, period=PERIOD, step=25e-12,
                 floor=LATENCY_FLOOR):
    """Delay from a code load to the first edge that the new code moves.

    Windows of one dwell are tried at every offset, and the offset whose windows hold
    the least phase change between their own edges is taken, so each code step falls
    between two windows. Offsets a dwell apart place the same windows, so the run of
    good offsets is taken round the circle and the delay given between floor and floor
    plus one dwell.
    """
    edges = np.asarray(edges, dtype=float)
    if len(loads) == 0:
        raise BlockError("no code loads to place")
    phases = pi_phase.edge_phases(edges, reference, period) / 360 * period
    offsets = np.arange(0, dwell, step)
    spreads = []
    for offset in offsets:
        spread = 0.0
        for load in loads:
            inside = phases[(edges > load + offset) & (edges <= load + offset + dwell)]
            if inside.size > 1:
                spread += float(np.sum(wrap(np.diff(inside), period) ** 2))
        spreads.append(spread)
    spreads = np.array(spreads)

    # the middle of the longest run of offsets at the least spread, round the circle
    good = spreads <= spreads.min() + 1e-3 * (spreads.max() - spreads.min()) + 1e-40
    count = good.size
    if good.all():
        middle = (count - 1) / 2
    else:
        first_bad = int(np.argmin(good))
        turned = np.roll(good, -first_bad)
        best_start, best_length, start = 0, 0, None
        for index, flag in enumerate(list(turned) + [False]):
            if flag and start is None:
                start = index
            elif not flag and start is not None:
                if index - start > best_length:
                    best_start, best_length = start, index - start
                start = None
        middle = first_bad + best_start + (best_length - 1) / 2
    return float(floor + (middle * step - floor) % dwell)


def following_delays(edges, others, start=None):
    """For each edge after start, the time to the next edge of others."""
    edges = np.asarray(edges, dtype=float)
    others = np.asarray(others, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    index = np.searchsorted(others, edges, side="right")
    keep = index < others.size
    if not np.any(keep):
        raise BlockError("no following edges")
    return others[index[keep]] - edges[keep]


def spacing_spread(edges, later, starts, length=DWELL, period=PERIOD):
    """Mean, lowest and highest delay from an edge to the next edge of later (s), over the
    edges inside any window [start, start + length).

    Every delay must lie within a quarter period of half a period, so a missing or an extra
    edge fails rather than widening the spread.
    """
    edges = np.asarray(edges, dtype=float)
    inside = np.zeros(edges.shape, dtype=bool)
    for start in starts:
        inside |= (edges >= start) & (edges < start + length)
    if not np.any(inside):
        raise BlockError("no edge inside the spacing windows")
    delays = following_delays(edges[inside], later)
    if delays.size != np.count_nonzero(inside):
        raise BlockError("an edge inside the spacing windows has no following edge")
    if not np.all(np.isfinite(delays)):
        raise BlockError("spacing holds a non-finite delay")
    if np.any(np.abs(delays - period / 2) > period / 4):
        worst = delays[np.argmax(np.abs(delays - period / 2))]
        raise BlockError(f"a spacing of {worst * 1e12:.1f} ps is no half period: an edge is "
                         f"missing or extra")
    return float(np.mean(delays)), float(np.min(delays)), float(np.max(delays))


def step_windows(loads, latency, period=PERIOD):
    """Start of each code step's window: the cycle before the first edge that the new code
    moves, whose later clock may already carry it."""
    return [load + latency - period for load in loads]


def noise_total(output, name="onoise_total"):
    value = printed(output, name)
    if not value > 0:
        raise BlockError(f"{name} is {value}, not a positive noise")
    return value


# DECKS

def amplifier_body(ports, stimulus):
    trims, nets = trim_pins("trim", 32)
    samplers = []
    for name, clk in (("xsd0", "clk_d"), ("xse0", "clk_e"), ("xsd1", "clk_db"),
                      ("xse1", "clk_eb")):
        samplers.append(instance(name, "sampler", ports,
                                 sampler_nets("sin_p", "sin_n", clk, nets, "s" + name[2:])))
        samplers.append(f"c{name}q s{name[2:]} 0 3f")
        samplers.append(f"c{name}qb s{name[2:]}b 0 3f")
    return "\n".join([
        supply_and_bias(),
        "* FAR END",
        stimulus,
        "rsp emfp farp 50",
        "rsn emfn farn 50",
        "ccp farp padp 10n",
        "ccn farn padn 10n",
        "* PADS AND AMPLIFIER",
        instance("xpadp", "rx_pad", ports, {"pad": "padp", "core": "corep", "vdd": "vdd",
                                            "vss": "0"}),
        instance("xpadn", "rx_pad", ports, {"pad": "padn", "core": "coren", "vdd": "vdd",
                                            "vss": "0"}),
        instance("xla", "la", ports, {"inp": "corep", "inn": "coren", "outp": "sin_p",
                                      "outn": "sin_n", "vcm_ref": "vcm_ref", "ibias": "ib_la",
                                      "vdd": "vdd", "vss": "0"}),
        "* ROUTE TO THE SAMPLERS",
        f"cwp sin_p 0 {ROUTE_CAP:g}",
        f"cwn sin_n 0 {ROUTE_CAP:g}",
        "* SAMPLER LOADS, TRIM AT THE CENTRE",
        trims,
        "\n".join(samplers),
    ])


def amplifier_deck(header, netlist, ports, vdd):
    preset = PRESET_EMF / 2
    stepped = (PRESET_EMF + STEP_EMF) / 2
    ramp_start = SWEEP_START + SWEEP_EDGE
    points = [(0, 0), (PRESET_AT, 0), (PRESET_AT + 10e-12, preset), (STEP_AT, preset),
              (STEP_AT + 10e-12, stepped), (SWEEP_START, stepped),
              (ramp_start, -SWEEP_EMF / 2), (ramp_start + SWEEP_RAMP, SWEEP_EMF / 2),
              (ramp_start + 2 * SWEEP_RAMP, -SWEEP_EMF / 2),
              (ramp_start + 2 * SWEEP_RAMP + SWEEP_EDGE, 0)]
    stop = points[-1][0]
    positive = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    negative = " ".join(f"{t:.6g} {-v:.6g}" for t, v in points)
    stimulus = f"vsp emfp 0 pwl({positive})\nvsn emfn 0 pwl({negative})"
    body = "\n".join([amplifier_body(ports, stimulus), "* SAMPLER CLOCKS",
                      sampler_clocks(0.2e-9, vdd, stop), "vcal cal 0 0"])
    # A sampler's kickback depends on its decision, so a small preset step first moves
    # every decision to 1 and the measured step leaves them there.
    # The static curve is taken from two 12 ns ramps, far faster than the offset loop
    # (its corner is near 200 kHz), so the loop holds its no-signal state as it does
    # under data. The filter-node drift over the ramps is printed as a check.
    probes = "v(emfp) v(emfn) v(padp) v(padn) v(sin_p) v(sin_n) v(xla.fp) v(xla.fn)"
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        f"tran 5p {stop:.6g} 0 {AMP_MAX_STEP:.4g}",
        f"wrdata amp.dat {probes}",
        RUSAGE,
    ])
    return deck("model amplifier: step and static curve into four clocked samplers",
                header, netlist, body, control, TRAN_OPTIONS), stop


def noise_deck(header, netlist, ports):
    stimulus = "vsp emfp 0 dc 0 ac 1\nvsn emfn 0 dc 0"
    # clocks held low: the samplers track their inputs in precharge
    body = "\n".join([amplifier_body(ports, stimulus), "vckin ckin vdd 0",
                      clock_driver("clk_d", "ckin"), clock_driver("clk_e", "ckin"),
                      clock_driver("clk_db", "ckin"), clock_driver("clk_eb", "ckin"),
                      "vcal cal 0 0", ".options sparse"])
    control = "\n".join([
        "op",
        "let out_cm = (v(sin_p) + v(sin_n)) / 2",
        "let out_diff = v(sin_p) - v(sin_n)",
        "let vcm_ref_v = v(vcm_ref)",
        'echo "out_cm_v = $&out_cm"',
        'echo "out_diff_v = $&out_diff"',
        'echo "vcm_ref_v = $&vcm_ref_v"',
        f"noise v(sin_p,sin_n) vsp dec 20 {NOISE_START:.4g} {NOISE_STOP:.4g}",
        "setplot noise2",
        "let onoise_v = onoise_total",
        'echo "onoise_total = $&onoise_v"',
    ])
    return deck("model amplifier: operating point and output noise", header, netlist, body,
                control)


def sampler_deck(header, netlist, ports, common_mode, vdd, slope, level):
    """Thresholds at the trim codes and the aperture of a sampler at APERTURE_CODE.

    slope (V/s) and level (V) shape the aperture sampler's input, a differential ramp from
    -level to +level whose crossing is bisected against the second rising clock edge. The
    ramp reaches the sampler's pins through the source resistors, and the last run prints
    how much later it crosses there (pin_lag_s).
    """
    if not (slope > 0 and level > 0):
        raise BlockError(f"aperture ramp needs a positive slope and level, not {slope}, {level}")
    rows = [supply_and_bias(), "vcal cal 0 0",
            pwl_source("ck_s", "ckin", "0", *pulse_train(vdd, 0.0, SAMPLER_CLOCK_AT, 35e-12,
                                                         2e-9)),
            clock_driver("clk", "ckin"),
            ".param " + " ".join(f"vin{k}=0" for k in range(len(TRIM_CODES))),
            f".param cm={common_mode:.6g}"]
    for index, code in enumerate(TRIM_CODES):
        trims, nets = trim_pins(f"t{index}_", code)
        rows += [trims,
                 f"vsrcp{index} srcp{index} 0 {{cm+vin{index}/2}}",
                 f"vsrcn{index} srcn{index} 0 {{cm-vin{index}/2}}",
                 f"rsrcp{index} srcp{index} inp{index} {SOURCE_OHMS}",
                 f"rsrcn{index} srcn{index} inn{index} {SOURCE_OHMS}",
                 instance(f"xs{index}", "sampler", ports,
                          sampler_nets(f"inp{index}", f"inn{index}", "clk", nets, f"q{index}")),
                 f"cq{index} q{index} 0 3f",
                 f"cqb{index} q{index}b 0 3f"]
    # APERTURE SAMPLER
    # The ramp's crossing is bisected in the same runs as the thresholds, so it costs one
    # sampler more and no run of its own.
    clock_at = SAMPLER_CLOCK_AT + PERIOD + SAMPLER_CLOCK_DELAY
    ramp = level / slope
    trims, nets = trim_pins("ta_", APERTURE_CODE)
    rows += [trims, f".param tc={clock_at:.6g}"]
    for side, sign in (("p", 1), ("n", -1)):
        start, end = common_mode - sign * level / 2, common_mode + sign * level / 2
        rows += [f"vap{side} apsrc{side} 0 pwl(0 {start:.6g} {{tc-{ramp:.6g}}} {start:.6g} "
                 f"{{tc+{ramp:.6g}}} {end:.6g})",
                 f"rap{side} apsrc{side} ap{side} {SOURCE_OHMS}"]
    rows += [instance("xsa", "sampler", ports, sampler_nets("app", "apn", "clk", nets, "qa")),
             "cqa qa 0 3f", "cqab qab 0 3f"]

    count = len(TRIM_CODES)
    # NOISE PROBES
    # The last run of the bisection leaves NOISE_SAMPLER's input within a step of its
    # threshold, so its integration phase is that of a balanced decision.
    probes = " ".join(SAMPLER_PROBES.values())
    control = ["set wr_singlescale", "set wr_vecnames"]
    control += [f"let lo = vector({count})", f"let hi = vector({count})",
               "let mid = 0", "let vq = 0", "let half = 0", "let n = 0", "let j = 0",
               "let thr = 0", "let last = 0", f"let early = {clock_at - APERTURE_EARLY:.6g}",
               f"let late = {clock_at + APERTURE_LATE:.6g}"]
    control += [f"let lo[{k}] = {-BISECTION_SPAN}" for k in range(count)]
    control += [f"let hi[{k}] = {BISECTION_SPAN}" for k in range(count)]
    control += [f"while n < {BISECTION_STEPS}"]
    for k in range(count):
        control += [f"  let mid = (lo[{k}] + hi[{k}]) / 2", f"  alterparam vin{k} = $&mid"]
    control += ["  let mid = (early + late) / 2", "  alterparam tc = $&mid", "  let last = mid"]
    # reset drops the saved device vectors, so each run names them again
    control += ["  reset", f"  save all {probes}",
                f"  tran 1p {SAMPLER_STOP:.4g} 0 {SAMPLER_MAX_STEP:.4g}",
                "  let half = v(vdd)[0] / 2"]
    for k in range(count):
        control += [f"  let mid = (lo[{k}] + hi[{k}]) / 2",
                    f"  let vq = v(q{k})[length(v(q{k})) - 1]",
                    "  if vq > half", f"    let hi[{k}] = mid", "  else", f"    let lo[{k}] = mid",
                    "  end"]
    # a ramp that crossed before the decision leaves q high, so the crossing moves later
    control += ["  let mid = (early + late) / 2",
                "  let vq = v(qa)[length(v(qa)) - 1]",
                "  if vq > half", "    let early = mid", "  else", "    let late = mid", "  end"]
    control += ["  let n = n + 1", "end"]
    for k, code in enumerate(TRIM_CODES):
        control += [f"let thr = 500 * (lo[{k}] + hi[{k}])", f'echo "thr_code{code}_mv = $&thr"']
    control += ["let crossing = (early + late) / 2", 'echo "ramp_crossing_s = $&crossing"',
                "meas tran clock_s when v(clk)=$&half rise=2",
                'echo "clock_crossing_s = $&clock_s"']
    # The model's edges are those at the sampler pins (the amplifier deck probes them under
    # four samplers), so the ramp's crossing is moved to the pins, about 3 ps later.
    control += ["let pins = v(app) - v(apn)", "meas tran pin_s when pins=0 rise=1",
                "let lag = pin_s - last", 'echo "pin_lag_s = $&lag"']
    control += [f"wrdata sampler_noise.dat {probes}", RUSAGE]
    return deck("model sampler thresholds at four trim codes, slice bias and amplifier common mode",
                header, netlist, "\n".join(rows), "\n".join(control))


def clock_noise_deck(header, netlist, ports):
    # Both bench clocks held at their crossing level and code 0 loaded, so the data
    # interpolator and the converter's preamplifier sit where an edge crosses.
    trims, nets = trim_pins("trim", 32)
    body = "\n".join([
        supply_and_bias(),
        "vcross cross 0 dc {vdd-0.2} ac 1",
        "rip cross ip 50", "rin cross in 50", "rqp cross qp 50", "rqn cross qn 50",
        "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(6)),
        "vck_code ck_code 0 {vdd}",
        "vrst_n rst_n 0 {vdd}",
        "vrst rst 0 0",
        instance("xpid", "pi", ports, pi_nets("ip", "in", "qp", "qn", "pid_p", "pid_n")),
        instance("xc2cd", "c2c", ports, c2c_nets("pid_p", "pid_n", "clk_d", "clk_db")),
        "vcal cal 0 0",
        trims,
        instance("xsd0", "sampler", ports,
                 sampler_nets("vcm_ref", "vcm_ref", "clk_d", nets, "sd0")),
        instance("xsd1", "sampler", ports,
                 sampler_nets("vcm_ref", "vcm_ref", "clk_db", nets, "sd1")),
        clock_buffers("clk_d", 4, "d"),
        clock_buffers("clk_db", 4, "db"),
        ".options sparse",
    ])
    control = "\n".join([
        "op",
        "let preamp_v = v(xc2cd.pp) - v(xc2cd.pn)",
        'echo "preamp_diff_v = $&preamp_v"',
        f"noise v(xc2cd.pp,xc2cd.pn) vcross dec 20 {RJ_START:.4g} {NOISE_STOP:.4g}",
        "setplot noise2",
        "let onoise_v = onoise_total",
        'echo "onoise_total = $&onoise_v"',
    ])
    return deck("model clock path: noise of the interpolator and preamplifier at a crossing",
                header, netlist, body, control)


def converter_net(instance, net, clocks):
    """A converter net of stages as the top level names it; clocks maps its clock ports."""
    return clocks.get(net, f"{instance}.{net}")


def cmos_noise_deck(header, netlist, ports, stages):
    """One converter for each stage of the path, that stage's input held at DC, and the noise
    at its output: an inverter's output rests at vdd/2, the coupling node where its bias
    resistor puts it."""
    trims, nets = trim_pins("trim", 32)
    rows = [supply_and_bias(), "vcal cal 0 0", trims]
    control = ["op"]
    for number, (kind, inp, out, aligners) in enumerate(stages, 1):
        copy = f"xh{number}"
        clocks = {"ck": f"ck{number}", "ckb": f"ckb{number}"}
        held = converter_net(copy, inp, clocks)
        output = converter_net(copy, out, clocks)
        # Upstream stages only reach the held input, so the converter's input sits at a DC
        # level near the interpolator's and carries no signal.
        rows += [f"* STAGE {number}: {inp} TO {out}",
                 f"vin{number}p in{number}p 0 dc {{vdd-0.2}} ac 1",
                 f"vin{number}n in{number}n 0 dc {{vdd-0.2}}",
                 instance(copy, "c2c", ports, c2c_nets(f"in{number}p", f"in{number}n",
                                                       clocks["ck"], clocks["ckb"]))]
        # A held net follows a 1e6 s low-pass, so it is set at DC only and nothing from
        # upstream reaches the stage. An inverter's input is servoed so that its output
        # rests at vdd/2. The coupling stage's input takes the DC of the same net in the next
        # copy, where nothing holds it.
        if kind == "coupling":
            source = converter_net(f"xh{number + 1}", inp, {})
            rows += [f"esense{number} sense{number} 0 {source} 0 1",
                     f"rsense{number} sense{number} slow{number} 1meg",
                     f"csense{number} slow{number} 0 1",
                     f"bhold{number} {held} 0 v = v(slow{number})"]
        else:
            rows += [f"esense{number} sense{number} 0 {output} 0 1",
                     f"rsense{number} sense{number} slow{number} 1meg",
                     f"csense{number} slow{number} 0 1",
                     f"bhold{number} {held} 0 v = {{vdd/2}} + "
                     f"{SERVO_GAIN}*(v(slow{number}) - {{vdd/2}})"]
        # the other path's node crosses with this one, so its aligner gates sit at vdd/2
        rows += [f"valign{number}_{index} {converter_net(copy, gate, clocks)} 0 {{vdd/2}}"
                 for index, gate in enumerate(aligners)]
        # The clock loads sit on the last copy only. On the copy before it they moved that
        # stage's noise by 5% at tt, through the last inverter's Miller capacitance, and
        # doubled the deck's time.
        if number == len(stages):
            for clk, prefix in ((clocks["ck"], f"h{number}"), (clocks["ckb"], f"h{number}b")):
                rows += [instance(f"xs{prefix}", "sampler", ports,
                                  sampler_nets("vcm_ref", "vcm_ref", clk, nets, "q" + prefix)),
                         clock_buffers(clk, 4, prefix)]
        control += [f"let held = v({held})", f'echo "stage{number}_in_v = $&held"',
                    f"let rest = v({output})", f'echo "stage{number}_out_v = $&rest"']
    for number, (_, _, out, _) in enumerate(stages, 1):
        output = converter_net(f"xh{number}", out, {"ck": f"ck{number}", "ckb": f"ckb{number}"})
        control += [f"noise v({output}) vin{number}p dec 10 {RJ_START:.4g} {NOISE_STOP:.4g}",
                    f"setplot noise{2 * number}",
                    "let onoise_v = onoise_total",
                    f'echo "stage{number}_noise = $&onoise_v"']
    control.append(RUSAGE)
    rows.append(".options sparse")
    return deck("model clock path: noise of each stage of the converter at its crossing",
                header, netlist, "\n".join(rows), "\n".join(control))


def gray(code):
    return code ^ (code >> 1)


def code_walk(codes, vdd):
    """Code pins in Gray order, each changing half a dwell before its ck_code rising edge.
    Returns the pins, the load time of each code and the end of the walk."""
    loads = [CLOCK_START + DWELL / 2 + index * DWELL for index in range(len(codes))]
    stop = loads[-1] + WALK_TAIL
    pins = []
    for bit in range(6):
        levels = [vdd if (gray(code) >> bit) & 1 else 0.0 for code in codes]
        times, values = [0.0], [levels[0]]
        for index in range(1, len(codes)):
            change = loads[index] - DWELL / 2
            if levels[index] != levels[index - 1]:
                times += [change, change + 50e-12]
                values += [levels[index - 1], levels[index]]
        times.append(stop)
        values.append(levels[-1])
        pins.append(pwl_source(f"code{bit}", f"code{bit}", "0", times, values))
    times, values = pulse_train(0.0, vdd, CLOCK_START - DWELL / 2, 50e-12, stop, DWELL)
    pins.append(pwl_source("ck_code", "ck_code", "0", times, values))
    return "\n".join(pins), loads, stop


def interpolator_deck(header, netlist, ports, vdd, path, codes, extra=()):
    """One clock path as in the slice, its sampler and four pin inverters on each clock.
    extra names more nodes to write."""
    walk, loads, stop = code_walk(codes, vdd)
    trims, nets = trim_pins("trim", 32)
    if path == "data":
        paths = [instance("xpid", "pi", ports, pi_nets("ip", "in", "qp", "qn", "pid_p", "pid_n")),
                 instance("xc2cd", "c2c", ports, c2c_nets("pid_p", "pid_n", "clk_d", "clk_db"))]
        clocks = (("xsd0", "clk_d", "d"), ("xsd1", "clk_db", "db"))
        probes = "v(ip) v(in) v(clk_d) v(clk_db) v(xc2cd.pp) v(xc2cd.pn)"
    else:
        paths = [instance("xpie", "pi", ports, pi_nets("qp", "qn", "in", "ip", "pie_p", "pie_n")),
                 instance("xc2ce", "c2c", ports, c2c_nets("pie_p", "pie_n", "clk_e", "clk_eb"))]
        clocks = (("xse0", "clk_e", "e"), ("xse1", "clk_eb", "eb"))
        probes = "v(ip) v(in) v(clk_e) v(clk_eb)"
    probes = " ".join([probes] + [f"v({node})" for node in extra if f"v({node})" not in probes])
    clock_loads = []
    for name, clk, prefix in clocks:
        clock_loads.append(instance(name, "sampler", ports,
                                   sampler_nets("vcm_ref", "vcm_ref", clk, nets, "s" + name[2:])))
        clock_loads.append(clock_buffers(clk, 4, prefix))
    body = "\n".join([
        supply_and_bias(),
        quadrature_clocks(vdd, stop),
        reset_pins(vdd),
        walk,
        f"* {path.upper()} CLOCK PATH AS IN THE SLICE",
        "\n".join(paths),
        "* LOADS AS IN THE SLICE: A SAMPLER AND FOUR PIN INVERTERS ON EVERY CLOCK",
        "vcal cal 0 0",
        trims,
        "\n".join(clock_loads),
    ])
    name = "pi" if path == "data" else "pi_edge"
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        f"tran 10p {stop:.6g} 0 {WALK_MAX_STEP:.4g}",
        f"wrdata {name}.dat {probes}",
        RUSAGE,
    ])
    title = (f"model interpolators: {path} clock path, Gray code walk over "
             f"{len(codes)} codes")
    return deck(title, header, netlist, body, control, TRAN_OPTIONS), loads


# RUNS

def run_amplifier(folder, header, netlist, ports, vdd):
    text, stop = amplifier_deck(header, netlist, ports, vdd)
    run_ngspice(folder, "amp", text)
    names = ["v(padp)", "v(padn)", "v(sin_p)", "v(sin_n)", "v(xla.fp)", "v(xla.fn)"]
    table = read_wrdata(folder / "amp.dat", names)
    time = table["time"]
    vin = table["v(padp)"] - table["v(padn)"]
    vout = table["v(sin_p)"] - table["v(sin_n)"]
    step, delay = step_response(time, vout, STEP_AT, STEP_EMF, PERIOD, DT_STEP, STEP_LENGTH)
    ramp_start = SWEEP_START + SWEEP_EDGE
    windows = [(ramp_start, ramp_start + SWEEP_RAMP),
               (ramp_start + SWEEP_RAMP, ramp_start + 2 * SWEEP_RAMP)]
    curve_in, curve_out = static_curve(time, vin, vout, windows, CURVE_STEP)
    if curve_in[0] > -0.15 or curve_in[-1] < 0.15:
        raise BlockError(f"static curve covers only {curve_in[0]:.3f}..{curve_in[-1]:.3f} V")
    filter_diff = table["v(xla.fp)"] - table["v(xla.fn)"]
    sweep = time >= SWEEP_START
    drift = float(np.ptp(filter_diff[sweep]))
    return {"amp_step": step.tolist(), "amp_delay_s": delay,
            "amp_curve_in_v": curve_in.tolist(), "amp_curve_out_v": curve_out.tolist(),
            "filter_drift_mv": drift * 1e3}


def run_noise(folder, header, netlist, ports):
    output = run_ngspice(folder, "noise", noise_deck(header, netlist, ports))
    return {"out_cm_v": printed(output, "out_cm_v"),
            "noise_mv_rms": noise_total(output) * 1e3}


def run_sampler(folder, header, netlist, ports, common_mode, vdd, slope, level, temp):
    output = run_ngspice(folder, "sampler", sampler_deck(header, netlist, ports, common_mode,
                                                         vdd, slope, level))
    figures = sampler_figures(output, slope)
    table = read_wrdata(folder / "sampler_noise.dat", list(SAMPLER_PROBES.values()))
    waves = {role: table[name] for role, name in SAMPLER_PROBES.items()}
    waves["time"] = table["time"]
    figures.update(integration_noise(waves, vdd, temp))
    return figures


def integration_noise(waves, vdd, temp, gamma=GAMMA):
    """Input-referred noise of a StrongARM from its integration phase.

    The window runs from the clock's last rising crossing of vdd / 2 to the start of
    regeneration, the first instant at which either cross-coupled NMOS reaches its threshold
    (its gate less its source, a drain node, against its own vth). Each input device and each
    trim injector puts 4kT*gamma*gm of channel noise into its drain over the window, and the
    input pair turns the differential input into charge with the mean of their gm, so

        sigma^2 = 2kT*gamma * int(sum of the four gm) / (int((gm_inp + gm_inn) / 2))^2,

    which is 4kT*gamma*(gm_in + gm_other) / (gm_in^2 * T_int) at constant gm.
    Returns the noise (mV rms), T_int (ps) and the window's mean gm (mS) of an input device
    and of an injector.
    """
    names = ("time", "clk", "drainp", "drainn", "setb", "resetb", "gm_inp", "gm_inn",
             "gm_injp", "gm_injn", "vth_latchp", "vth_latchn")
    missing = [name for name in names if name not in waves]
    if missing:
        raise BlockError(f"sampler noise needs {missing}")
    arrays = {name: np.asarray(waves[name], dtype=float) for name in names}
    time = arrays["time"]
    if time.ndim != 1 or time.size < 4 or any(arrays[name].shape != time.shape for name in names):
        raise BlockError("sampler noise waveforms must be 1-D arrays of equal length")
    if not all(np.all(np.isfinite(value)) for value in arrays.values()):
        raise BlockError("sampler noise waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BlockError("sampler noise time does not rise")
    if not (vdd > 0 and temp > -273.15):
        raise BlockError("sampler noise needs a positive supply and temperature")

    # WINDOW
    clock = crossings(time, arrays["clk"], vdd / 2)
    if clock.size == 0:
        raise BlockError("sampler clock never rises through vdd/2")
    start = float(clock[-1])
    drive = np.maximum(arrays["resetb"] - arrays["drainp"] - arrays["vth_latchp"],
                       arrays["setb"] - arrays["drainn"] - arrays["vth_latchn"])
    index = np.nonzero((time > start) & (drive >= 0))[0]
    if index.size == 0:
        raise BlockError("no regeneration after the sampler's clock crossing")
    first = index[0]
    if drive[first - 1] >= 0:
        raise BlockError("the latch conducts already at the sampler's clock crossing")
    fraction = -drive[first - 1] / (drive[first] - drive[first - 1])
    stop = float(time[first - 1] + fraction * (time[first] - time[first - 1]))
    length = stop - start
    if not 0 < length < INTEGRATION_MAX:
        raise BlockError(f"integration of {length * 1e12:.1f} ps, no usable decision")

    # NOISE OVER THE WINDOW
    grid = np.linspace(start, stop, 401)
    spacing = grid[1] - grid[0]

    def integral(name):
        values = np.interp(grid, time, arrays[name])
        if np.any(values < -1e-6):
            raise BlockError(f"{name} goes negative in the integration window")
        return float(np.sum((values[1:] + values[:-1]) / 2) * spacing)

    input_pair = integral("gm_inp") + integral("gm_inn")
    injectors = integral("gm_injp") + integral("gm_injn")
    if not input_pair > 0:
        raise BlockError("input pair carries no gm in the integration window")
    kelvin = temp + 273.15
    variance = 2 * BOLTZMANN * kelvin * gamma * (input_pair + injectors) / (input_pair / 2) ** 2
    return {"sampler_noise_mv_rms": float(np.sqrt(variance)) * 1e3,
            "integration_ps": length * 1e12,
            "gm_in_ms": input_pair / 2 / length * 1e3,
            "gm_other_ms": injectors / 2 / length * 1e3}


def sampler_figures(output, slope):
    """Thresholds at the trim codes and the aperture delay from the sampler deck's log."""
    thresholds = [printed(output, f"thr_code{code}_mv") for code in TRIM_CODES]
    edge = BISECTION_SPAN * 1e3 * (1 - 2.0 ** -BISECTION_STEPS)
    for code, value in zip(TRIM_CODES, thresholds):
        if abs(value) >= edge:
            raise BlockError(f"threshold at code {code} is outside the bisection span")
    threshold = thresholds[TRIM_CODES.index(APERTURE_CODE)] * 1e-3
    lag = printed(output, "pin_lag_s")
    if not 0 < lag < PIN_LAG_MAX:
        raise BlockError(f"ramp crosses at the sampler pins {lag * 1e12:.2f} ps after its source")
    aperture = aperture_delay(printed(output, "ramp_crossing_s") + lag,
                              printed(output, "clock_crossing_s"), threshold, slope)
    return {"trim_thr_mv": thresholds, "aperture_ps": aperture * 1e12}


def aperture_delay(crossing, clock, threshold, slope,
                   early=APERTURE_EARLY, late=APERTURE_LATE, steps=BISECTION_STEPS):
    """Delay from the clock crossing to the instant at which the sampler decides (s).

    crossing is where the bisected ramp passed zero differential; the ramp reaches the
    sampler's own threshold threshold / slope later, and that is the instant it samples.
    A crossing at either end of the search span gives no answer.
    """
    if not (slope > 0 and np.isfinite(threshold)):
        raise BlockError("aperture needs a positive slope and a finite threshold")
    resolution = (early + late) / 2 ** steps
    nominal = SAMPLER_CLOCK_AT + PERIOD + SAMPLER_CLOCK_DELAY
    if not nominal - early + resolution < crossing < nominal + late - resolution:
        raise BlockError(f"ramp crossing at {crossing * 1e12:.2f} ps is at the end of the "
                         f"search span, no decision flip inside it")
    if abs(clock - nominal) > early:
        raise BlockError(f"sampler clock crosses at {clock * 1e12:.2f} ps, not near "
                         f"{nominal * 1e12:.2f} ps")
    return crossing + threshold / slope - clock


def walk_run(folder, header, netlist, ports, vdd, path, codes, extra=()):
    text, loads = interpolator_deck(header, netlist, ports, vdd, path, codes, extra)
    name = "pi" if path == "data" else "pi_edge"
    run_ngspice(folder, name, text)
    clocks = ("clk_d", "clk_db") if path == "data" else ("clk_e", "clk_eb")
    names = ["v(ip)", "v(in)"] + [f"v({clock})" for clock in clocks]
    if path == "data":
        names += ["v(xc2cd.pp)", "v(xc2cd.pn)"]
    names += [f"v({node})" for node in extra if f"v({node})" not in names]
    table = read_wrdata(folder / f"{name}.dat", names)
    time = table["time"]
    reference = crossings(time, table["v(ip)"] - table["v(in)"], 0.0)
    edges = {clock: crossings(time, table[f"v({clock})"], vdd / 2) for clock in clocks}
    return table, reference, edges, loads


def check_counts(counts, name):
    expected = DWELL / PERIOD
    if np.any(np.abs(counts - expected) > 1):
        bad = int(np.argmax(np.abs(counts - expected)))
        raise BlockError(f"{name}: window {bad} holds {counts[bad]} edges, "
                         f"expected {expected:.0f}")


def check_end_steps(unwrapped):
    # Windows a dwell late or early repeat the first or the last code, so that step
    # vanishes, and the latency search alone cannot tell them apart.
    steps = np.diff(unwrapped)
    mean_step = (unwrapped[-1] - unwrapped[0]) / (len(unwrapped) - 1)
    if min(steps[0], steps[-1]) < mean_step / 4:
        raise BlockError(f"first or last code step of {steps[0]:.2f} or {steps[-1]:.2f} deg "
                         f"against a mean of {mean_step:.2f} deg: windows a dwell off the loads")


def run_data_walk(folder, header, netlist, ports, vdd, stages):
    outputs = [converter_net("xc2cd", out, {"ck": "clk_d", "ckb": "clk_db"})
               for _, _, out, _ in stages]
    table, reference, edges, loads = walk_run(folder, header, netlist, ports, vdd, "data",
                                              range(CODES), outputs)
    latency = load_latency(edges["clk_d"], reference, loads, DWELL)
    starts = [load + latency for load in loads]
    phases, worst, counts = walk_phases(edges["clk_d"], reference, starts, DWELL)
    check_counts(counts, "clk_d")
    unwrapped = pi_phase.unwrap_deg(phases / PERIOD * 360)
    check_end_steps(unwrapped)
    mean, low, high = spacing_spread(edges["clk_d"], edges["clk_db"],
                                     step_windows(loads, latency))
    time = table["time"]
    walk = time >= loads[0]
    preamp = table["v(xc2cd.pp)"] - table["v(xc2cd.pn)"]
    slopes = crossing_slopes(time[walk], preamp[walk])
    stage_outputs = [table[f"v({node})"][walk] for node in outputs]
    return {"phases": phases,
            "pi_inl_deg": pi_phase.inl_deg(unwrapped),
            "pi_turn_deg": float(unwrapped[-1] - unwrapped[0]),
            "pi_settle_worst_ps": worst * 1e12,
            "pi_latency_ps": latency * 1e12,
            "clk_d_to_db_ps": mean * 1e12,
            "clk_d_to_db_range_ps": [low * 1e12, high * 1e12],
            "preamp_slope_v_per_s": float(np.median(slopes)),
            "stage_time": time[walk], "stage_outputs": stage_outputs}


def edge_walk_codes():
    # Each measured code comes one step after the code below it, as in the data walk, and
    # two dwells after the jump from the last group. Straight after a seven-code jump clk_eb
    # had not settled at slow (the first new edge 28 ps off), and a step one dwell after the
    # jump read that as its own spread.
    return [code for edge_code in EDGE_CODES for code in (edge_code - 2, edge_code - 1, edge_code)]


def run_edge_walk(folder, header, netlist, ports, vdd):
    _, reference, edges, loads = walk_run(folder, header, netlist, ports, vdd, "edge",
                                          edge_walk_codes())
    measured = loads[2::3]
    latency = load_latency(edges["clk_e"], reference, measured, DWELL)
    phases, worst, counts = walk_phases(edges["clk_e"], reference,
                                        [load + latency for load in measured], DWELL)
    check_counts(counts, "clk_e")
    mean, low, high = spacing_spread(edges["clk_e"], edges["clk_eb"],
                                     step_windows(measured, latency))
    return {"phases": phases, "pi_edge_latency_ps": latency * 1e12,
            "pi_edge_settle_worst_ps": worst * 1e12,
            "clk_e_to_eb_ps": mean * 1e12, "clk_e_to_eb_range_ps": [low * 1e12, high * 1e12]}


def edge_offsets(data_phases, edge_codes, edge_phases, period=PERIOD):
    """clk_e less clk_d at every code, from the data walk and a few edge-path codes.

    The edge interpolator is the data interpolator on inputs a quarter period later, so
    its phase at code n is taken as the data path's at code n + 16 plus a correction,
    measured at edge_codes and interpolated between them round the circle.
    Returns (offsets in s, 0..period, per code; corrections at edge_codes in s).
    """
    data_phases = np.asarray(data_phases, dtype=float)
    edge_codes = np.asarray(edge_codes, dtype=int)
    edge_phases = np.asarray(edge_phases, dtype=float)
    count = data_phases.size
    if count % 4 or edge_codes.size < 2 or edge_codes.shape != edge_phases.shape:
        raise BlockError("edge offsets need a whole turn of codes and two or more edge codes")
    if np.any(np.diff(edge_codes) <= 0) or edge_codes[0] < 0 or edge_codes[-1] >= count:
        raise BlockError("edge codes must rise within one turn")
    rotated = np.roll(data_phases, -(count // 4))
    corrections = wrap(edge_phases - rotated[edge_codes], period)
    limit = period / count
    if np.any(np.abs(corrections) > limit):
        worst = int(np.argmax(np.abs(corrections)))
        raise BlockError(f"edge path at code {edge_codes[worst]} is {corrections[worst] * 1e12:.1f} ps "
                         f"off the data path a quarter turn on, more than one code step")
    codes = np.arange(count)
    knots = np.concatenate([edge_codes - count, edge_codes, edge_codes + count])
    correction = np.interp(codes, knots, np.tile(corrections, 3))
    return np.mod(rotated + correction - data_phases, period), corrections


def run_clock_noise(folder, header, netlist, ports):
    output = run_ngspice(folder, "clock_noise", clock_noise_deck(header, netlist, ports))
    balance = printed(output, "preamp_diff_v")
    if abs(balance) > 0.02:
        raise BlockError(f"preamplifier is {balance * 1e3:.1f} mV off balance at the crossing")
    return {"preamp_noise_v": noise_total(output)}


def run_cmos_noise(folder, header, netlist, ports, stages, vdd):
    output = run_ngspice(folder, "cmos_noise", cmos_noise_deck(header, netlist, ports, stages))
    return cmos_noise_figures(output, [kind for kind, *_ in stages], vdd)


def cmos_noise_figures(output, kinds, vdd):
    """Output noise (V rms) of each held stage from the CMOS deck's log, and the level at
    which its output rests: vdd/2 for an inverter, the bias for the coupling node."""
    noise = []
    levels = []
    for number, kind in enumerate(kinds, 1):
        rest = printed(output, f"stage{number}_out_v")
        if kind == "inverter" and abs(rest - vdd / 2) > REST_LIMIT:
            raise BlockError(f"stage {number} rests at {rest:.3f} V, not at its crossing")
        if not 0 < rest < vdd:
            raise BlockError(f"stage {number} rests at {rest:.3f} V, outside the supply")
        noise.append(noise_total(output, f"stage{number}_noise"))
        levels.append(vdd / 2 if kind == "inverter" else rest)
    return noise, levels


def header_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", pathlib.Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BlockError(f"no .temp line in {header}")
    return float(found[-1])


def characterise(folder, header, netlist, vdd, corner):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = str(pathlib.Path(header).resolve())
    netlist = str(pathlib.Path(netlist).resolve())
    ports = subckt_ports(netlist)
    missing = [cell for cell in CELLS if cell not in ports]
    if missing:
        raise BlockError(f"netlist {netlist} lacks {missing}")
    temp = header_temperature(header)
    stages = converter_stages(netlist)

    def amplifier_chain():
        # the sampler's aperture ramp takes the amplifier's own edge, so the sampler waits
        noise = run_noise(folder, header, netlist, ports)
        amp = run_amplifier(folder, header, netlist, ports, vdd)
        path = model_eye.amplifier_path(amp["amp_step"], DT_STEP, amp["amp_curve_in_v"],
                                        amp["amp_curve_out_v"])
        slope, level = model_eye.data_edges(*path)
        sampler = run_sampler(folder, header, netlist, ports, noise["out_cm_v"], vdd,
                              slope, level, temp)
        sampler["slope_v_per_s"], sampler["level_v"] = slope, level
        clock_noise = run_clock_noise(folder, header, netlist, ports)
        clock_noise["stage_noise_v"], clock_noise["stage_levels_v"] = run_cmos_noise(
            folder, header, netlist, ports, stages, vdd)
        return noise, amp, sampler, clock_noise

    # the data walk is the longest deck, so it starts first
    with ThreadPoolExecutor(2) as pool:
        data_run = pool.submit(run_data_walk, folder, header, netlist, ports, vdd, stages)
        chain_run = pool.submit(amplifier_chain)
        edge_run = pool.submit(run_edge_walk, folder, header, netlist, ports, vdd)
        clocks = data_run.result()
        edge = edge_run.result()
        noise, amp, sampler, clock_noise = chain_run.result()
    offsets, corrections = edge_offsets(clocks["phases"], EDGE_CODES, edge["phases"])

    run = f"model.blocks at {corner}"
    sources = {
        "corner": f"the corner's header {pathlib.Path(header).name}",
        "vdd": "the supply of the corner, as given to characterise",
        "temp": f"the .temp line of {pathlib.Path(header).name}",
        "dt_step": "the sample step chosen for amp_step",
        "amp_step": f"amp.sp transient, {STEP_EMF * 1e3:g} mV EMF step, {run}",
        "amp_delay_s": f"amp.sp transient, 50% point of amp_step, {run}",
        "amp_curve_in_v": f"amp.sp transient ramps of {SWEEP_RAMP * 1e9:g} ns each way, "
                          f"offset-loop filter drift {amp['filter_drift_mv']:.2f} mV, {run}",
        "amp_curve_out_v": f"amp.sp, as amp_curve_in_v, {run}",
        "pi_phase_ps": f"pi.sp Gray walk of the data clock path, {DWELL * 1e9:g} ns a code, "
                       f"phase of the last clk_d edge that a code moves before the next code "
                       f"(the first comes {clocks['pi_latency_ps']:.0f} ps after the load); "
                       f"worst deviation of any edge {clocks['pi_settle_worst_ps']:.2f} ps, {run}",
        "pi_edge_offset_ps": f"pi.sp phase of code n + 16 less code n, corrected by pi_edge.sp, "
                             f"the edge clock path at codes {', '.join(map(str, EDGE_CODES))} "
                             f"each one step after the code below it, taken as in pi.sp; "
                             f"corrections {', '.join(f'{value * 1e12:.1f}' for value in corrections)} "
                             f"ps, interpolated between those codes; worst clk_e edge deviation "
                             f"{edge['pi_edge_settle_worst_ps']:.2f} ps, {run}",
        "pi_inl_deg": f"pi.sp, INL of pi_phase_ps; phase travel over the walk "
                      f"{clocks['pi_turn_deg']:.1f} deg, {run}",
        "clk_d_to_db_ps": f"pi.sp, mean delay from a clk_d edge to the next clk_db edge over "
                          f"every cycle of the walk, a code step every {DWELL * 1e9:g} ns, "
                          f"from the cycle before the first code's first edge, {run}",
        "clk_d_to_db_range_ps": f"pi.sp, lowest and highest of those delays, {run}",
        "clk_e_to_eb_ps": f"pi_edge.sp, mean delay from a clk_e edge to the next clk_eb edge "
                          f"over the cycles of the edge walk's single steps into its measured "
                          f"codes, each the cycle before the new code's first edge and the "
                          f"dwell after it, {run}",
        "clk_e_to_eb_range_ps": f"pi_edge.sp, lowest and highest of those delays, {run}",
        "trim_thr_mv": f"sampler.sp bisection at common mode {noise['out_cm_v']:.4f} V from "
                       f"noise.sp's operating point, {run}",
        "noise_mv_rms": f"noise.sp .noise at the sampler input, {NOISE_START:.0e} to "
                        f"{NOISE_STOP:.0e} Hz, amplifier and source resistors only, {run}",
    }
    rj_ps = clock_noise["preamp_noise_v"] / clocks["preamp_slope_v_per_s"] * 1e12
    sources["rj_ps_rms"] = (
        f"clock_noise.sp .noise of the data interpolator and converter preamplifier at a "
        f"crossing, {clock_noise['preamp_noise_v'] * 1e3:.3f} mV rms from {RJ_START:.0e} to "
        f"{NOISE_STOP:.0e} Hz, over the median preamplifier slope of pi.sp "
        f"({clocks['preamp_slope_v_per_s'] * 1e-9:.2f} mV/ps); the CMOS stages after it "
        f"are in cmos_jitter_ps_rms, {run}")
    slopes = stage_slopes(clocks["stage_time"], clocks["stage_outputs"],
                          clock_noise["stage_levels_v"])
    stage_each, stage_total = stage_jitter(clock_noise["stage_noise_v"], slopes)
    sources["cmos_jitter_ps_rms"] = (
        f"cmos_noise.sp .noise of each stage of the converter path that drives clk_d "
        f"({', '.join(f'{inp} to {out}' for _, inp, out, _ in stages)}), its input held at "
        f"DC, an inverter's where its output rests at vdd/2 with the other path's nodes on "
        f"its aligners at vdd/2, the coupling node at its bias "
        f"({clock_noise['stage_levels_v'][0]:.3f} V) with its bias resistor's noise, the last "
        f"stage with the sampler and four pin inverters on each clock, {RJ_START:.0e} to "
        f"{NOISE_STOP:.0e} Hz: "
        f"{', '.join(f'{value * 1e3:.2f}' for value in clock_noise['stage_noise_v'])} mV rms, "
        f"over each output's median slope at that level toward a rising clk_d in pi.sp "
        f"({', '.join(f'{value * 1e-9:.1f}' for value in slopes)} mV/ps), "
        f"{', '.join(f'{value * 1e12:.3f}' for value in stage_each)} ps, summed in power; "
        f"an inverter's gain held at its crossing for the whole band overstates the noise of "
        f"an edge that passes in tens of ps, {run}")
    sources["sampler_noise_mv_rms"] = (
        f"sampler.sp, last bisection run, the code-{APERTURE_CODE} sampler within a step of its "
        f"threshold: 2kT*gamma*int(gm of both input devices and both trim injectors) over "
        f"(int(mean input gm))^2 with gamma {GAMMA:g}, the integral from the clock's rising "
        f"crossing of vdd/2 to the first instant a cross-coupled NMOS reaches its vth "
        f"(T_int {sampler['integration_ps']:.1f} ps, mean gm {sampler['gm_in_ms']:.3f} mS an "
        f"input device, {sampler['gm_other_ms']:.3f} mS an injector), ngspice's devices "
        f"being silent in transient; the reset noise of the drain nodes and the regeneration "
        f"phase are left out, {run}")
    sources["aperture_ps"] = (
        f"sampler.sp bisection of a ramp's crossing against the second rising clock edge, "
        f"trim code {APERTURE_CODE}, ramp of the model's median PRBS7 crossing slope "
        f"({sampler['slope_v_per_s'] * 1e-9:.3f} mV/ps) from -{sampler['level_v'] * 1e3:.0f} "
        f"to +{sampler['level_v'] * 1e3:.0f} mV through {SOURCE_OHMS} ohm a side at "
        f"{noise['out_cm_v']:.4f} V, taken where it crosses the code's threshold at the sampler pins, {run}")
    trimmed, untrimmed = sampler_offsets(corner)
    sources["sampler_sigma_mv"] = UNTRIMMED_SOURCE
    sources["trimmed_sigma_mv"] = TRIMMED_SOURCE
    return CornerParams(
        corner=corner, vdd=float(vdd), temp=temp,
        amp_step=amp["amp_step"], dt_step=DT_STEP, amp_delay_s=amp["amp_delay_s"],
        amp_curve_in_v=amp["amp_curve_in_v"], amp_curve_out_v=amp["amp_curve_out_v"],
        pi_phase_ps=(clocks["phases"] * 1e12).tolist(),
        pi_edge_offset_ps=(offsets * 1e12).tolist(),
        pi_inl_deg=clocks["pi_inl_deg"], clk_d_to_db_ps=clocks["clk_d_to_db_ps"],
        clk_d_to_db_range_ps=clocks["clk_d_to_db_range_ps"],
        clk_e_to_eb_ps=edge["clk_e_to_eb_ps"], clk_e_to_eb_range_ps=edge["clk_e_to_eb_range_ps"],
        trim_thr_mv=sampler["trim_thr_mv"], sampler_sigma_mv=untrimmed,
        trimmed_sigma_mv=trimmed, aperture_ps=sampler["aperture_ps"],
        noise_mv_rms=noise["noise_mv_rms"], rj_ps_rms=rj_ps,
        sampler_noise_mv_rms=sampler["sampler_noise_mv_rms"],
        cmos_jitter_ps_rms=stage_total * 1e12, sources=sources)


# SAMPLER OFFSETS
# A command bench runs once for each corner and sample, so no mismatch draw is within
# reach of one characterisation run. The sigmas are those of the sampler bench, 20
# fixed-seed mismatch samples on the schematic sampler with the extracted amplifier's
# common mode at commit c4af17c, sigma of the signed offsets (the rows
# sampler_trimmed_sigma and sampler_untrimmed_sigma).
SAMPLER_OFFSETS_MV = {      # corner: (trimmed sigma, untrimmed sigma)
    "tt": (2.46, 7.76),
    "slow": (3.09, 7.27),
    "fast": (2.32, 8.33),
}
TRIMMED_SOURCE = ("stated in SAMPLER_OFFSETS_MV: sigma of the sampler bench's trimmed offsets, "
                  "20 fixed-seed mismatch samples, schematic, commit c4af17c")
UNTRIMMED_SOURCE = ("stated in SAMPLER_OFFSETS_MV: sigma of the sampler bench's untrimmed offsets, "
                    "20 fixed-seed mismatch samples, schematic, commit c4af17c")


def sampler_offsets(corner):
    """(trimmed, untrimmed) sampler offset sigma in mV at a corner of the table."""
    if corner not in SAMPLER_OFFSETS_MV:
        raise BlockError(f"no sampler offsets for corner {corner}; the table holds "
                         f"{', '.join(SAMPLER_OFFSETS_MV)}")
    return SAMPLER_OFFSETS_MV[corner]


# TYPICAL-CORNER FILE

def kit_header(folder, corner):
    limits = tomllib.loads((ROOT / "signoff/garvo.limits.toml").read_text())
    found = [row for row in limits["corner"] if row["name"] == corner]
    if not found:
        raise BlockError(f"no corner {corner} in signoff/garvo.limits.toml")
    row = found[0]
    process = row["process"]
    sections = {"res": row.get("res", "typ"), "cap": row.get("cap", "typ"),
                "hbt": row.get("hbt", "typ")}
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* {corner}, {row['vdd']} V, {row['temp']} C",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{sections['res']}",
             f".lib {models}/cornerCAP.lib cap_{sections['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{sections['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {row['temp']}",
             f".param vdd={row['vdd']}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header, float(row["vdd"])


def source_commit():
    """The commit of the project's tree, marked -dirty with tracked changes, or "unknown"."""
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def kit_netlist(folder):
    """The slice's cells as signoff/garvo.toml lists them, a drawn cell by its extraction."""
    config = tomllib.loads((ROOT / "signoff/garvo.toml").read_text())
    library = config["library"]
    pattern = library["schematic"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    texts = []
    for cell in library["cells"]:
        path = ROOT / (f"build/extracted/{cell}.spice" if cell in drawn else pattern.format(cell=cell))
        if not path.is_file():
            raise BlockError(f"{path} is missing; `signoff extract signoff/garvo.toml {cell}` writes it")
        texts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(texts))
    return netlist, sorted(drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the slice's blocks at a corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write", required=True, help="JSON file of the parameters")
    parser.add_argument("--folder", help="run folder (default build/model_params/CORNER)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build/model_params" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = kit_header(folder, args.corner)
    netlist, drawn = kit_netlist(folder)
    wall = clock.monotonic()
    params = characterise(folder, header, netlist, vdd, args.corner)
    params.generated = (f"generated by python3 -m model.blocks --corner {args.corner} "
                        f"--write {args.write} with the kit's models, circuits/*.sp"
                        + "".join(f" and the extracted {cell}" for cell in drawn) + "; do not edit")
    params.to_json(args.write)
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    print(f"wall_s = {clock.monotonic() - wall:.1f}")
    print(f"amp_delay_ps = {params.amp_delay_s * 1e12:.2f}")
    print(f"aperture_ps = {params.aperture_ps:.2f}")
    print(f"noise_mv_rms = {params.noise_mv_rms:.4g}")
    print(f"sampler_noise_mv_rms = {params.sampler_noise_mv_rms:.4g}")
    print(f"rj_ps_rms = {params.rj_ps_rms:.4g}")
    print(f"cmos_jitter_ps_rms = {params.cmos_jitter_ps_rms:.4g}")
    print(f"pi_inl_deg = {params.pi_inl_deg:.3f}")
    print(f"clk_d_to_db_ps = {params.clk_d_to_db_ps:.2f}")
    print("clk_d_to_db_range_ps = " + " ".join(f"{value:.2f}" for value in params.clk_d_to_db_range_ps))
    print(f"clk_e_to_eb_ps = {params.clk_e_to_eb_ps:.2f}")
    print("clk_e_to_eb_range_ps = " + " ".join(f"{value:.2f}" for value in params.clk_e_to_eb_range_ps))
    print("trim_thr_mv = " + " ".join(f"{value:.2f}" for value in params.trim_thr_mv))


if __name__ == "__main__":
    main()
