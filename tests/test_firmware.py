import pathlib
import re
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import bathtub, shim  # noqa: E402

# REGISTER MAP
CONTROL, STATUS, OVERRIDE, CODE = 0x00, 0x01, 0x04, 0x05
TRIMS = (0x08, 0x09, 0x0A, 0x0B)
ERROR_LOW, ERROR_HIGH, BITS_LOW, BITS_HIGH = 0x10, 0x11, 0x12, 0x13
CAL_START, CDR_ENABLE, FREEZE, OVERRIDE_ENABLE, CHECK_ENABLE, COUNT_CLEAR = 1, 2, 4, 8, 16, 32
CAL_DONE, CAL_BUSY, CAL_TIMEOUT, LOCK, LOSS_OF_LOCK, NO_TRANSITIONS = 1, 2, 64, 128, 256, 512

# EXIT STATUSES (firmware/status.h)
OK, USAGE, OUTSIDE_MAP, BUS_ERROR, CAL_TIMEOUT_EXIT, CAL_FAILURE = 0, 2, 3, 4, 5, 6
LOCK_TIMEOUT, DEAD_INPUT, PROTOCOL, LOCK_LOST, SWEEP_STALLED, DRIFT = 7, 8, 9, 10, 11, 12

BITS = 64


@pytest.fixture(scope="module")
def firmware(tmp_path_factory):
    folder = tmp_path_factory.mktemp("firmware")
    result = subprocess.run(["make", "-s", "firmware", f"FIRMWARE_DIR={folder}"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "bringup"


class FakeLogic:
    """Register file that moves one word clock an access, with faults to order."""

    def __init__(self, cal_words=20, cal_bits=0, lock_words=40, lock_lost=False, quiet=False,
                 error_share=0.0, eye=(-32, *range(-10, 11)), code_stuck=False, bus_error_at=None,
                 garbled_at=None, hang_up_at=None, silent_at=None, drift=0.0, jumps=None):
        self.cal_words, self.cal_bits = cal_words, cal_bits
        self.lock_words, self.lock_lost, self.quiet = lock_words, lock_lost, quiet
        self.error_share, self.eye, self.code_stuck = error_share, set(eye), code_stuck
        self.bus_error_at, self.garbled_at, self.hang_up_at = bus_error_at, garbled_at, hang_up_at
        self.silent_at, self.silent_s = silent_at, None
        self.drift, self.jumps, self.overrides = drift, jumps or {}, 0   # far end, codes an access
        self.control = self.override = self.code = 0
        self.status = 0
        self.countdown = None
        self.running = 0
        self.errors = self.bits = 0
        self.snapshot = (0, 0)
        self.trims = [32] * 4
        self.accesses = []
        self.far_end = 21.0

    @property
    def locked_code(self):
        return round(self.far_end) % 64

    def tick(self):
        self.far_end += self.drift
        if self.countdown is not None:
            self.countdown -= 1
            if self.countdown <= 0:
                self.countdown = None
                self.status = (self.status & ~CAL_BUSY) | CAL_DONE | self.cal_bits
                self.trims = [31, 30, 33, 35]
        cdr = self.control & CDR_ENABLE and self.countdown is None
        if cdr and not self.control & (FREEZE | OVERRIDE_ENABLE):
            self.running += 1
            self.code = self.locked_code
            if self.lock_words is not None and self.running >= self.lock_words:
                self.status |= LOCK
            if self.lock_lost and self.running >= (self.lock_words or 0) + 5:
                self.status |= LOSS_OF_LOCK
            if self.quiet and self.running >= 8:
                self.status |= NO_TRANSITIONS
        if self.control & OVERRIDE_ENABLE and not self.code_stuck and self.code != self.override:
            self.code = (self.code + (1 if (self.override - self.code) % 64 <= 32 else -1)) % 64
        if self.control & CHECK_ENABLE:
            self.bits += 16
            offset = (self.code - self.locked_code + 32) % 64 - 32
            if self.error_share:
                self.errors += int(16 * self.error_share)
            elif offset not in self.eye:
                self.errors += 5

    def access(self, kind, address, value):
        self.accesses.append((kind, address, value))
        self.tick()
        if kind == "write":
            if address == CONTROL:
                if value & CAL_START:
                    self.countdown = self.cal_words
                    self.status = (self.status | CAL_BUSY) & ~(CAL_DONE | 0x7C)
                if value & COUNT_CLEAR:
                    self.errors = self.bits = 0
                if value & OVERRIDE_ENABLE and not self.control & OVERRIDE_ENABLE:
                    self.far_end += self.jumps.get(self.overrides, 0)
                    self.overrides += 1
                self.control = value & ~(CAL_START | COUNT_CLEAR)
            elif address == OVERRIDE:
                self.override = value & 63
            return None
        if address == STATUS:
            value = self.status
            self.status &= ~(LOSS_OF_LOCK | NO_TRANSITIONS)
            return value
        if address == CODE:
            return self.code
        if address in TRIMS:
            return self.trims[TRIMS.index(address)]
        if address == ERROR_LOW:
            self.snapshot = (self.errors, self.bits)
            return self.errors & 0xFFFF
        if address == ERROR_HIGH:
            return self.snapshot[0] >> 16
        if address == BITS_LOW:
            return self.snapshot[1] & 0xFFFF
        if address == BITS_HIGH:
            return self.snapshot[1] >> 16
        return 0


def run(firmware, fake, *arguments):
    """Exit status, stderr lines and the parsed log of one firmware run against fake."""
    process = subprocess.Popen([str(firmware), *arguments], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, bufsize=0)
    try:
        while True:
            line = process.stdout.readline()
            if not line:
                break
            kind, address, value = shim.parse_request(line)
            assert shim.mapped(kind, address), f"firmware put {line!r} on the bus"
            count = len(fake.accesses)
            if count == fake.silent_at:
                # the request stays unanswered and both pipes stay open
                start = time.monotonic()
                process.wait(timeout=10)
                fake.silent_s = time.monotonic() - start
                continue
            if count == fake.hang_up_at:
                process.stdin.close()
                continue
            result = fake.access(kind, address, value)
            if count == fake.bus_error_at:
                reply = shim.BUS_ERROR_REPLY
            elif count == fake.garbled_at:
                reply = "ok 0xZZ\n"
            else:
                reply = shim.WRITE_REPLY if result is None else shim.read_reply(result)
            process.stdin.write(reply.encode())
    finally:
        status = process.wait(timeout=60)
        errors = process.stderr.read().decode()
    log = bathtub.parse_firmware_log(errors)
    if status != OK:
        assert log.error is not None and log.error[0] == status, errors
        assert errors.count("error status=") == 1
    return status, log


def test_normal_run(firmware):
    fake = FakeLogic()
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == OK
    assert log.calibration["trims"] == [31, 30, 33, 35]
    assert log.lock["code"] == fake.locked_code
    points = bathtub.check_sweep(log)
    assert [point.offset for point in points] == list(range(-32, 33))
    assert all(point.bits >= BITS for point in points)
    assert [point.offset for point in points if point.errors == 0] == [-32, *range(-10, 11), 32]
    assert bathtub.bathtub_width(points, 0.05)[1:] == (pytest.approx(-10.5, abs=0.5),
                                                      pytest.approx(10.5, abs=0.5))
    # loop released at the end, on the locked code
    assert fake.code == fake.locked_code and fake.control == CDR_ENABLE | CHECK_ENABLE


@pytest.mark.parametrize("arguments, expected", [
    (("read", "0x07"), OUTSIDE_MAP),
    (("read", "0x40"), OUTSIDE_MAP),
    (("write", "0x01", "0"), OUTSIDE_MAP),
    (("write", "0x04", "0x10000"), OUTSIDE_MAP),
    (("read", "seven"), USAGE),
    (("run", "--bits", "0"), USAGE),
    (("sweep",), USAGE),
])
def test_refused_before_the_bus(firmware, arguments, expected):
    fake = FakeLogic()
    assert run(firmware, fake, *arguments)[0] == expected
    assert fake.accesses == []


def test_read_and_write_commands(firmware):
    fake = FakeLogic()
    status, log = run(firmware, fake, "write", "0x04", "17")
    assert status == OK and fake.override == 17 and log.wrote == {"address": 4, "data": 17}
    status, log = run(firmware, fake, "read", "0x05")
    assert status == OK and log.value["address"] == CODE


@pytest.mark.parametrize("fake, expected", [
    (FakeLogic(bus_error_at=3), BUS_ERROR),
    (FakeLogic(cal_words=10**6), CAL_TIMEOUT_EXIT),
    (FakeLogic(cal_bits=CAL_TIMEOUT | 1 << 3), CAL_TIMEOUT_EXIT),
    (FakeLogic(cal_bits=1 << 5), CAL_FAILURE),
    (FakeLogic(lock_words=None), LOCK_TIMEOUT),
    (FakeLogic(lock_words=None, error_share=0.5), DEAD_INPUT),
    (FakeLogic(lock_words=None, quiet=True), DEAD_INPUT),
    (FakeLogic(eye=()), DEAD_INPUT),
    (FakeLogic(garbled_at=5), PROTOCOL),
    (FakeLogic(hang_up_at=5), PROTOCOL),
    (FakeLogic(lock_lost=True), LOCK_LOST),
    (FakeLogic(code_stuck=True), SWEEP_STALLED),
], ids=["bus_error", "cal_never_done", "cal_timeout_bit", "cal_failure", "lock_timeout",
        "random_data", "no_transitions", "no_clean_code", "garbled_reply", "no_reply",
        "lock_lost", "code_stuck"])
def test_exit_statuses(firmware, fake, expected):
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == expected


def test_calibration_waits_past_the_logic_time_out(firmware):
    # the logic gives up 2048 word clocks after CAL_START, and each access here is one
    fake = FakeLogic(cal_words=3000)
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == OK and log.calibration["polls"] > 2048


def test_silent_bus_ends_within_a_second(firmware):
    fake = FakeLogic(silent_at=30)
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == PROTOCOL and "protocol" in log.error[1]
    assert fake.silent_s < 1.0


# DRIFT
# The fake's far end moves a set number of codes an access, and an access counts 16 bits,
# so the far end runs at -drift * 1e6 / (32 * 16) ppm.

@pytest.mark.parametrize("drift, ppm", [(0.004, -7.8125), (-0.004, 7.8125)])
def test_drift_known_answer(firmware, drift, ppm):
    fake = FakeLogic(drift=drift)
    status, log = run(firmware, fake, "run", "--bits", "512")
    assert status == OK
    figures = bathtub.drift_figures(log)
    assert figures["ppm"] == pytest.approx(ppm, rel=0.1)
    assert log.drift["ppm"] == pytest.approx(ppm, rel=0.1)
    intervals = bathtub.check_sweep(log)
    assert figures["codes_per_point"] == pytest.approx(
        drift * log.drift["bits"] / 16 / len(intervals), rel=0.1)
    assert [point.locked for point in intervals] != [intervals[0].locked] * len(intervals)


def test_drift_refused_while_tracking(firmware):
    fake = FakeLogic(drift=0.5)
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == DRIFT and log.probe["codes"] >= 5 and log.points == []
    assert not any(kind == "write" and address == OVERRIDE for kind, address, _ in fake.accesses)


def test_drift_refused_over_the_sweep(firmware):
    # about 1.3 codes a point: the probe passes, and the sweep stops once past its bound
    fake = FakeLogic(drift=0.02)
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == DRIFT and 0 < len(log.points) < 20
    assert log.drift["per_point"] > 0.5


@pytest.mark.parametrize("jumps, largest", [({10: 6, 40: -3}, 6), ({10: -3, 40: 6}, 6),
                                            ({10: -6, 40: 3}, -6)])
def test_largest_movement_in_either_order(firmware, jumps, largest):
    fake = FakeLogic(jumps=jumps)
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == OK
    assert log.drift["largest"] == bathtub.drift_figures(log)["largest_codes"] == largest
    assert log.drift["codes"] == sum(jumps.values())
    assert [point.moved for point in log.points if point.moved] == list(jumps.values())


def test_one_interval_too_far_is_refused(firmware):
    fake = FakeLogic(jumps={20: 10})
    status, log = run(firmware, fake, "run", "--bits", str(BITS))
    assert status == DRIFT and len(log.points) == 21 and log.drift["largest"] == 10


def test_statuses_are_distinct():
    header = (ROOT / "firmware" / "status.h").read_text()
    values = [int(value) for value in re.findall(r"BRINGUP_\w+ = (\d+)", header)]
    assert len(values) == 12 and len(set(values)) == len(values)


# BENCH SERVER

class FakeBus:
    def __init__(self):
        self.writes = []

    async def read(self, address):
        return 0x0025

    async def write(self, address, value):
        self.writes.append((address, value))


def serve(tmp_path, script):
    import asyncio
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import bringup_tb

    bus = FakeBus()
    firmware = bringup_tb.Firmware(bus, [sys.executable, "-c", script], tmp_path / "stub.log")
    status = asyncio.run(firmware.serve(limit=10))
    return status, firmware, bus


def test_bench_reports_an_access_outside_the_map(tmp_path):
    script = ("import sys; print('read 0x07', flush=True); "
              "sys.exit(0 if sys.stdin.readline() == 'error\\n' else 1)")
    status, firmware, _ = serve(tmp_path, script)
    assert status == 0
    assert firmware.outside == ["read 0x07"] and "outside the map" in firmware.problems[0]


def test_bench_serves_and_refuses_garbled_requests(tmp_path):
    script = ("import sys; print('write 0x04 0x0011', flush=True); sys.stdin.readline(); "
              "print('read 0x05', flush=True); assert sys.stdin.readline() == 'ok 0x0025\\n'; "
              "print('peek 0x05', flush=True); sys.stdin.readline()")
    status, firmware, bus = serve(tmp_path, script)
    assert bus.writes == [(0x04, 0x11)] and firmware.accesses == 2
    assert len(firmware.problems) == 1 and "garbled" in firmware.problems[0]


def test_bench_limits_the_accesses(tmp_path):
    script = "import sys\nwhile True:\n    print('read 0x01', flush=True); sys.stdin.readline()"
    _, firmware, _ = serve(tmp_path, script)
    assert "more than 10" in firmware.problems[0]
