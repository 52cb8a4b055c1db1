import json
import os
import select
import subprocess
import time

import cocotb
import numpy as np

from garvo import shim
from harness import Loop, binary, params, slice_model

MODEL_SEED = 3
OFFSET_SEED = 7
HANG_S = 300                        # wall-clock guard on a firmware that stops answering
SWEEP_POINTS = 65

# Each run: the firmware's arguments after the path, and the model that provokes its ending
SCENARIOS = {
    "normal": (("run",), {}),
    "outside_map": (("read", "0x07"), {}),
    "calibration_timeout": (("run",), {"random_sampler": "d1"}),
    "lock_timeout": (("run",), {"ppm": 5000.0}),
    "dead_input": (("run",), {"far_end_on": False}),
    "far_end_0p1_ppm": (("run",), {"ppm": 0.1}),
    "far_end_1_ppm": (("run",), {"ppm": 1.0}),
    "far_end_100_ppm": (("run",), {"ppm": 100.0}),
}


def drawn_offsets(model_params, seed):
    return [float(value) for value in
            np.random.default_rng(seed).normal(0.0, model_params.sampler_sigma_mv, 4)]


def access_limit(bits):
    # the firmware's own poll limits, with room to spare
    point = 200 + 4 * (bits // 16 + 64)
    probe = 12 * (bits // 192 + 64)
    return 10000 + probe + (SWEEP_POINTS + 1) * point


class Firmware:
    """The bring-up tool as a subprocess whose register accesses are served on the bus."""

    def __init__(self, loop, command, log_path):
        self.loop = loop
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=self.log, bufsize=0)
        self.accesses = 0
        self.slowest_reply_s = 0.0
        self.outside = []
        self.problems = []

    def request(self):
        ready, _, _ = select.select([self.process.stdout], [], [], HANG_S)
        if not ready:
            raise TimeoutError(f"firmware silent for {HANG_S} s")
        return self.process.stdout.readline()

    def reply(self, text):
        self.process.stdin.write(text.encode("ascii"))

    async def serve(self, limit):
        try:
            while True:
                line = self.request()
                if not line:
                    break
                received = time.monotonic()
                kind, address, value = shim.parse_request(line)
                self.accesses += 1
                if self.accesses > limit:
                    raise RuntimeError(f"more than {limit} register accesses")
                if not shim.mapped(kind, address):
                    self.outside.append(line.decode().strip())
                    self.reply(shim.BUS_ERROR_REPLY)
                elif kind == "read":
                    self.reply(shim.read_reply(await self.loop.read(address)))
                else:
                    await self.loop.write(address, value)
                    self.reply(shim.WRITE_REPLY)
                self.slowest_reply_s = max(self.slowest_reply_s, time.monotonic() - received)
        except (shim.ShimError, TimeoutError, RuntimeError, BrokenPipeError) as error:
            self.problems.append(str(error))
            self.process.kill()
        finally:
            status = self.process.wait()
            self.log.close()
        if self.outside:
            self.problems.append(f"{len(self.outside)} accesses outside the map, first {self.outside[0]}")
        return status


async def run_scenario(dut, name):
    folder = os.environ["BRINGUP_FOLDER"]
    bits = int(os.environ["BRINGUP_BITS"])
    arguments, options = SCENARIOS[name]
    if arguments == ("run",):
        arguments = ("run", "--bits", str(bits))
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED)
    model = slice_model(model_params, MODEL_SEED, offsets_mv=offsets, **options)
    loop = Loop(dut, model)
    await loop.start()

    log_path = os.path.join(folder, f"{name}.log")
    record = {"scenario": name, "complete": False, "log": log_path, "offsets_mv": offsets,
              "seed": MODEL_SEED, "start_phase_ui": model.delay_ui, "options": options}
    try:
        firmware = Firmware(loop, [os.environ["BRINGUP_FIRMWARE"], *arguments], log_path)
        status = await firmware.serve(access_limit(bits))
        code, trims, _ = loop.outputs()
        record.update(status=status, accesses=firmware.accesses, problems=firmware.problems,
                      trims=trims, code=binary(code), words=loop.words,
                      slowest_reply_ms=1e3 * firmware.slowest_reply_s, complete=True)
        dut._log.info("%s: firmware exit %d after %d accesses and %d word clocks", name, status,
                      firmware.accesses, loop.words)
    finally:
        with open(os.environ["BRINGUP_RECORDS"], "a") as handle:
            handle.write(json.dumps(record) + "\n")
    assert not record["problems"], "; ".join(record["problems"])


@cocotb.test()
async def normal(dut):
    await run_scenario(dut, "normal")


@cocotb.test()
async def outside_map(dut):
    await run_scenario(dut, "outside_map")


@cocotb.test()
async def calibration_timeout(dut):
    await run_scenario(dut, "calibration_timeout")


@cocotb.test()
async def lock_timeout(dut):
    await run_scenario(dut, "lock_timeout")


@cocotb.test()
async def dead_input(dut):
    await run_scenario(dut, "dead_input")


@cocotb.test()
async def far_end_0p1_ppm(dut):
    await run_scenario(dut, "far_end_0p1_ppm")


@cocotb.test()
async def far_end_1_ppm(dut):
    await run_scenario(dut, "far_end_1_ppm")


@cocotb.test()
async def far_end_100_ppm(dut):
    await run_scenario(dut, "far_end_100_ppm")
