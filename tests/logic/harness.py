import functools
import json
import math
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.params import CornerParams  # noqa: E402
from model.slice import UI, Slice, trim_threshold_mv  # noqa: E402

WORD_NS = 8
HALF_NS = WORD_NS // 2
SAMPLERS = ("d0", "d1", "e0", "e1")
CODES = 64
TRIM_CENTRE = 32
CASE_LIMIT_US = 2000                # simulated time; the longest case needs about 120 us


def gray(value):
    return value ^ (value >> 1)


def binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


def pack(bits):
    return sum((bit & 1) << index for index, bit in enumerate(bits))


def unpack(value, count):
    return [(value >> index) & 1 for index in range(count)]


def code_distance(first, second):
    # signed, the shorter way round the 64 codes
    return (second - first + CODES // 2) % CODES - CODES // 2


_loaded = {}


def params():
    path = os.environ["LOGIC_PARAMS"]
    if path not in _loaded:
        _loaded[path] = CornerParams.from_json(path)
    return _loaded[path]


_paths = {}


def slice_model(corner, seed, **options):
    """Slice on corner's parameters; the channel fit and pulse are made once for each corner."""
    key = id(corner)
    if key not in _paths:
        _paths[key] = (corner, eye.path_from_params(corner))
    return Slice(corner, seed, path=_paths[key][1], **options)


def right_trim(params, offset_mv):
    """Code whose threshold plus the sampler's offset lies nearest zero, by the model's trim map."""
    return min(range(CODES), key=lambda code: abs(offset_mv + trim_threshold_mv(params, code)))


# EYE CENTRE OF THE MODEL

_centres = {}


def eye_centre_ui(model):
    """Middle of the model's horizontal eye opening at the target rate and zero threshold."""
    key = id(model.params)
    if key not in _centres:
        statistical = eye.StatisticalEye(model.pulse, curve_in=model.curve_in,
                                         curve_out=model.curve_out, noise_v=model.noise_v,
                                         rj_s=model.rj_s)
        grid = statistical.log_ber_grid(0.0) / math.log(10.0)
        _centres[key] = (model.params, opening_middle(grid <= math.log10(eye.TARGET_BER)))
    return _centres[key][1]


def opening_middle(open_phases):
    """Middle of the longest run of open phases, wrapping round the UI, as a share of the UI."""
    flags = [bool(flag) for flag in open_phases]
    count = len(flags)
    if not any(flags):
        raise ValueError("the model's eye is closed at every phase")
    if all(flags):
        return 0.5
    start = flags.index(False) + 1      # a run never begins inside this rotation
    best_length, best_start, length = 0, 0, 0
    for step in range(count):
        index = (start + step) % count
        length = length + 1 if flags[index] else 0
        if length > best_length:
            best_length, best_start = length, index - length + 1
    return ((best_start + (best_length - 1) / 2) % count) / count


def wrap_ui(value):
    return (value + 0.5) % 1.0 - 0.5


def change_offset(model, ppm):
    """Move the far end to ppm at the slice's next sample with its phase held."""
    onset = float(model.sample_times()[0])
    model.delay_ui += onset * (ppm - model.ppm) * 1e-6 / UI
    model.ppm = ppm


def signed(value):
    return value - (1 << 16) if value & 0x8000 else value


def integral_after(words, start, offset):
    """INTEGRAL that a tracking loop reaches words after holding start, with the far end
    offset INTEGRAL units away.

    The mean vote of a tracking loop is (offset - integral) / KP, so the integral closes
    on the offset with a time constant of KP * 64 / KI word clocks.
    """
    return offset + (start - offset) * math.exp(-words * KI_RESET / (64 * KP_RESET))


def data_phase_error(model):
    """Mean distance of the last half-word's data samples from the eye centre (UI)."""
    errors = [wrap_ui(phase - eye_centre_ui(model)) for phase in model.data_phases_ui]
    return sum(errors) / len(errors)


# CHECK RECORDS

class Record:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.messages = []
        self.extra = {}

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.messages.append(message)
            self.dut._log.error("check failed: %s", message)
        return bool(condition)

    def write(self, complete):
        path = os.environ.get("LOGIC_RECORDS")
        if not path:
            return
        entry = {"case": self.name, "checks": self.checks, "failed": len(self.messages),
                 "complete": complete, "messages": self.messages[:20], **self.extra}
        with open(path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")


def case(function):
    """A cocotb test that records its checks, so a crash is told apart from a miss."""
    @functools.wraps(function)
    async def run(dut):
        record = Record(dut, function.__name__)
        try:
            await function(dut, record)
        except BaseException:
            record.write(complete=False)
            raise
        record.write(complete=True)
        assert not record.messages, f"{len(record.messages)} of {record.checks} checks failed"
    return cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")(run)


# SLICE AROUND THE LOGIC

class Loop:
    """rx_logic's clock, reset and register bus, with the model of the slice on its half-word inputs."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.halves = 0
        self.words = 0
        self.trace = None
        self.phases = None
        self.codes = None
        self.pending_step = None
        self.step_half = None
        self.feeder = None
        self.control = 0
        self.cal_halves = 0
        self.slip_pairs = None
        self.watching = False
        self.last_error = None
        self.slip_half = None           # first half-word whose data samples crossed a bit edge
        self.pins = None                # handles of the outputs that the model reads

    async def start(self, reset_words=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.data_half.value = 0
        dut.edge_half.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.write.value = 0
        dut.read.value = 0
        Clock(dut.clk125, WORD_NS, unit="ns").start(start_high=False)
        await self.reset(self.model, reset_words)

    async def reset(self, model, reset_words=4):
        """Hold rst_n low for reset_words, then release it with model on the inputs."""
        dut = self.dut
        if self.feeder is not None:
            self.feeder.cancel()
        self.model = model
        self.halves = 0
        self.words = 0
        self.control = 0
        dut.rst_n.value = 0
        await ClockCycles(dut.clk125, reset_words)

        # Half-words change on the rising edge of clk250, half way between clk125 edges.
        # The first one is taken on a falling edge, so halves 2m and 2m + 1 form a word.
        await RisingEdge(dut.clk125)
        await Timer(HALF_NS // 2, unit="ns")
        self.feeder = cocotb.start_soon(self.feed())
        await FallingEdge(dut.clk125)
        dut.rst_n.value = 1

        # The release passes two synchroniser flops; a bus write before then is lost.
        await ClockCycles(dut.clk125, 4)

    def outputs(self):
        if self.pins is None:
            dut = self.dut
            self.pins = (dut.code, [getattr(dut, f"trim_{name}") for name in SAMPLERS], dut.cal)
        code, trims, cal = self.pins
        return (code.value.to_unsigned(), [trim.value.to_unsigned() for trim in trims],
                int(cal.value))

    async def feed(self):
        dut = self.dut
        while True:
            if self.pending_step and self.halves == self.pending_step[1]:
                self.model.phase_step(self.pending_step[0])
                self.pending_step = None
                self.step_half = self.halves
            code, trims, cal = self.outputs()
            self.cal_halves += cal
            if self.codes is not None:
                self.codes.append((self.halves, code))
            if self.slip_pairs is not None and self.halves % 2 == 0:
                self.slip_pairs += dut.u_cdr_filter.invalid_count.value.to_unsigned()
            data, edge = self.model.half_word(code, trims, bool(cal))
            if self.watching:
                self.watch()
            dut.data_half.value = pack(data)
            dut.edge_half.value = pack(edge)
            self.halves += 1
            if self.phases is not None:
                self.phases.append(data_phase_error(self.model))
            if self.halves % 2 == 0:
                self.words += 1
                if self.trace is not None:
                    self.trace.append([self.words, binary(code), *trims])
            await Timer(HALF_NS, unit="ns")

    def watch_slips(self):
        """Look for the first half-word in which a data sample lies across a bit edge from
        the sample before it, so the model's slips are timed apart from the logic's own
        slip detector."""
        self.watching = True
        self.last_error = None
        self.slip_half = None

    def watch(self):
        centre = eye_centre_ui(self.model)
        for phase in self.model.data_phases_ui:
            error = wrap_ui(phase - centre)
            if self.last_error is not None and abs(error - self.last_error) > 0.5:
                self.slip_half = self.halves
                self.watching = False
                return
            self.last_error = error

    async def run(self, words):
        await ClockCycles(self.dut.clk125, words)

    # REGISTER BUS

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.addr.value = address
        dut.wdata.value = value & 0xFFFF
        dut.write.value = 1
        await FallingEdge(dut.clk125)
        dut.write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.addr.value = address
        dut.read.value = 1
        await FallingEdge(dut.clk125)
        dut.read.value = 0
        await ReadOnly()
        value = dut.rdata.value.to_unsigned()
        await FallingEdge(dut.clk125)
        return value

    async def set_control(self, value):
        """Write CONTROL, keeping its read-write bits for the next pulse."""
        self.control = value & ~(CAL_START | COUNT_CLEAR)
        await self.write(CONTROL, value)

    async def pulse(self, bits):
        await self.write(CONTROL, self.control | bits)

    async def counters(self):
        # ERROR_LOW first: its read takes the snapshot that the other three return
        values = [await self.read(address) for address in (ERROR_LOW, ERROR_HIGH, BITS_LOW, BITS_HIGH)]
        return values[0] | values[1] << 16, values[2] | values[3] << 16


# REGISTER MAP

CONTROL = 0x00
CAL_START = 1 << 0
CDR_ENABLE = 1 << 1
FREEZE = 1 << 2
OVERRIDE_ENABLE = 1 << 3
CHECK_ENABLE = 1 << 4
COUNT_CLEAR = 1 << 5
GENERATE = 1 << 6
STATUS = 0x01
CAL_DONE = 1 << 0
CAL_BUSY = 1 << 1
CAL_FAIL_SHIFT = 2
CAL_TIMEOUT = 1 << 6
LOCK = 1 << 7
LOSS_OF_LOCK = 1 << 8
NO_TRANSITIONS = 1 << 9
SETTLED = 1 << 10
KP = 0x02
KI = 0x03
OVERRIDE = 0x04
CODE = 0x05
INTEGRAL = 0x06
TRIMS = (0x08, 0x09, 0x0A, 0x0B)
ERROR_LOW = 0x10
ERROR_HIGH = 0x11
BITS_LOW = 0x12
BITS_HIGH = 0x13
KP_RESET = 410
KI_RESET = 16
