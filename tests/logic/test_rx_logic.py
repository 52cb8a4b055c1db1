import numpy as np

from harness import (
    BITS_HIGH, BITS_LOW, CAL_BUSY, CAL_DONE, CAL_FAIL_SHIFT, CAL_START, CAL_TIMEOUT,
    CDR_ENABLE, CHECK_ENABLE, CODE, CODES, CONTROL, COUNT_CLEAR, ERROR_HIGH, ERROR_LOW,
    FREEZE, GENERATE, INTEGRAL, KI, KI_RESET, KP, KP_RESET, LOCK, OVERRIDE,
    OVERRIDE_ENABLE, SAMPLERS, STATUS, TRIM_CENTRE, TRIMS, Loop, binary, case,
    code_distance, gray, params, right_trim, slice_model, trim_threshold_mv)

CAL_WORDS = 1560                    # six steps of 4 + 256 words
LOCK_LIMIT_WORDS = 2048
CHECK_WORDS = 256
CENTRE_TOLERANCE_UI = 0.125
SJ_PERIOD_WORDS = 125               # 1 MHz at the 125 MHz word clock
SJ_PERIODS = 4
LOOP_LATENCY_WORDS = 2.5            # oldest edge sample to the code pins, from the register map
STEP_UI = 0.3
PRE_STEP_WORDS = 400
OFFSET_SEED = 7
MODEL_SEED = 3
POLL_WORDS = 32


# COMMON STEPS

def drawn_offsets(model_params, seed):
    return [float(value) for value in
            np.random.default_rng(seed).normal(0.0, model_params.sampler_sigma_mv, 4)]


async def calibrate(loop, record, label):
    await loop.pulse(CAL_START)
    waited = 0
    status = await loop.read(STATUS)
    while not status & CAL_DONE and waited < CAL_WORDS + 1024:
        await loop.run(POLL_WORDS)
        waited += POLL_WORDS
        status = await loop.read(STATUS)
    record.check(status & CAL_DONE and not status & CAL_BUSY,
                 f"{label}: calibration not done after {waited} words (status {status:#06x})")
    record.check(not status & CAL_TIMEOUT, f"{label}: calibration timed out")
    record.check(waited <= CAL_WORDS + 2 * POLL_WORDS,
                 f"{label}: calibration took {waited} words, stated {CAL_WORDS}")
    fails = [(status >> (CAL_FAIL_SHIFT + index)) & 1 for index in range(4)]
    _, trims, cal = loop.outputs()
    record.check(cal == 0, f"{label}: cal still asserted after calibration")
    read_back = [await loop.read(address) for address in TRIMS]
    record.check(read_back == trims, f"{label}: trim registers {read_back}, pins {trims}")
    return fails, trims


def check_trims(record, model_params, offsets, trims, fails, label, skip=()):
    for index, name in enumerate(SAMPLERS):
        if index in skip:
            continue
        expected = right_trim(model_params, offsets[index])
        record.check(abs(trims[index] - expected) <= 1,
                     f"{label}: trim_{name} = {trims[index]}, the model's code for "
                     f"{offsets[index]:+.1f} mV is {expected}")
        record.check(fails[index] == 0, f"{label}: {name} reported as failed")


async def wait_lock(loop, limit=LOCK_LIMIT_WORDS):
    """Word clocks until STATUS shows LOCK, or None within limit."""
    waited = 0
    while waited < limit:
        await loop.run(POLL_WORDS)
        waited += POLL_WORDS
        if await loop.read(STATUS) & LOCK:
            return waited
    return None


async def lock_and_check(loop, record, label, check_words=CHECK_WORDS):
    """Lock, then count checker errors and the data samplers' distance from the eye centre."""
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    waited = await wait_lock(loop)
    record.check(waited is not None, f"{label}: no LOCK within {LOCK_LIMIT_WORDS} word clocks")
    await loop.pulse(COUNT_CLEAR)
    loop.phases = []
    await loop.run(check_words)
    errors, bits = await loop.counters()
    phases = np.array(loop.phases)
    loop.phases = None
    mean, peak = float(phases.mean()), float(np.abs(phases).max())
    record.check(abs(mean) <= CENTRE_TOLERANCE_UI,
                 f"{label}: data samplers {mean:+.3f} UI from the model's eye centre")
    record.check(errors == 0, f"{label}: {errors} checker errors in {bits} bits after lock")
    record.check(bits >= 16 * (check_words - 4), f"{label}: checker counted only {bits} bits")
    code = binary(loop.outputs()[0])
    loop.dut._log.info("%s: LOCK after %s words, code %d, data phase %+.3f UI mean, %.3f UI "
                       "peak, %d errors in %d bits", label, waited, code, mean, peak, errors, bits)
    return waited, mean, peak, errors, bits


def checker_errors(flipped):
    """Errors that the self-synchronising checker counts for flipped bits at these positions."""
    flips = set(flipped)
    return len(flips ^ {bit + 6 for bit in flips} ^ {bit + 7 for bit in flips})


def prbs7_errors(bits):
    return sum(bits[index] != bits[index - 6] ^ bits[index - 7] for index in range(7, len(bits)))


# CASES

@case
async def reset_values(dut, record):
    loop = Loop(dut, slice_model(params(), MODEL_SEED))
    await loop.start()
    for name in ("code", "word", "cal", "rdata", *(f"trim_{sampler}" for sampler in SAMPLERS)):
        record.check(getattr(dut, name).value.is_resolvable, f"{name} unknown after reset")
    code, trims, cal = loop.outputs()
    record.check(code == gray(0), f"code {code:#04x} after reset")
    record.check(trims == [TRIM_CENTRE] * 4, f"trims {trims} after reset, expected 32")
    record.check(cal == 0, "cal asserted after reset")
    expected = {CONTROL: 0, STATUS: 0, KP: KP_RESET, KI: KI_RESET, OVERRIDE: 0, CODE: 0,
                INTEGRAL: 0, ERROR_LOW: 0, ERROR_HIGH: 0, BITS_LOW: 0, BITS_HIGH: 0,
                **{address: TRIM_CENTRE for address in TRIMS}}
    for address, value in expected.items():
        read = await loop.read(address)
        record.check(read == value, f"register {address:#04x} reads {read:#06x} after reset, "
                                    f"expected {value:#06x}")


@case
async def calibration(dut, record):
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED)
    loop = Loop(dut, slice_model(model_params, MODEL_SEED, offsets_mv=offsets))
    await loop.start()
    fails, trims = await calibrate(loop, record, "calibration")
    check_trims(record, model_params, offsets, trims, fails, "calibration")
    dut._log.info("offsets %s mV, model's codes %s, trims %s, failure bits %s",
                  [round(value, 1) for value in offsets],
                  [right_trim(model_params, value) for value in offsets], trims, fails)


@case
async def calibration_beyond_trim(dut, record):
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED + 1)
    beyond = SAMPLERS.index("e1")
    offsets[beyond] = -(trim_threshold_mv(model_params, CODES - 1) + 25.0)
    loop = Loop(dut, slice_model(model_params, MODEL_SEED, offsets_mv=offsets))
    await loop.start()
    fails, trims = await calibrate(loop, record, "beyond trim")
    check_trims(record, model_params, offsets, trims, fails, "beyond trim", skip=(beyond,))
    reported = record.check(fails[beyond] == 1,
                            f"e1 at {offsets[beyond]:+.1f} mV, beyond the trim range, not reported")
    record.extra["beyond_trim_reported"] = int(reported)
    dut._log.info("offsets %s mV, trims %s, failure bits %s",
                  [round(value, 1) for value in offsets], trims, fails)


@case
async def calibration_with_prbs(dut, record):
    # The far end sends PRBS7 at 300 ppm and the loop is locked when calibration starts.
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED + 2)
    loop = Loop(dut, slice_model(model_params, MODEL_SEED, offsets_mv=offsets, ppm=300.0))
    await loop.start()
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    record.check(await wait_lock(loop) is not None, "no LOCK before calibration")
    fails, trims = await calibrate(loop, record, "calibration with PRBS7")
    check_trims(record, model_params, offsets, trims, fails, "calibration with PRBS7")
    await lock_and_check(loop, record, "after calibration with PRBS7")


@case
async def lock(dut, record):
    model_params = params()
    loop = None
    for ppm in (0.0, 300.0, -300.0):
        for start_phase in (0.0, 0.3, 0.65):
            model = slice_model(model_params, MODEL_SEED, ppm=ppm, start_phase_ui=start_phase)
            if loop is None:
                loop = Loop(dut, model)
                await loop.start()
            else:
                await loop.reset(model)
            await lock_and_check(loop, record, f"{ppm:+.0f} ppm from {start_phase} UI")


@case
async def sinusoidal_jitter(dut, record):
    # Four periods of 1 MHz after lock, not a jitter tolerance run.
    model = slice_model(params(), MODEL_SEED, ppm=300.0, sj_uipp=0.4, sj_hz=1e6)
    loop = Loop(dut, model)
    await loop.start()
    await lock_and_check(loop, record, "0.4 UIpp at 1 MHz and 300 ppm",
                         check_words=SJ_PERIODS * SJ_PERIOD_WORDS)


async def stepped_run(loop, step_half=None, record_words=200):
    """Lock from reset at full proportional gain, optionally step the far end; codes by half-word."""
    await loop.reset(slice_model(params(), MODEL_SEED))
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    await loop.run(PRE_STEP_WORDS)
    await loop.write(KP, 1023)
    loop.codes = []
    if step_half is not None:
        loop.pending_step = (STEP_UI, step_half)
    await loop.run(record_words)
    codes = {half: binary(value) for half, value in loop.codes}
    loop.codes = None
    return codes


def falling_run_start(codes, parity, words=3):
    """A half-word of this parity after which the code falls on each of the next words."""
    halves = sorted(codes)
    for half in halves[40:]:
        if half % 2 != parity:
            continue
        following = [codes.get(half + 2 * step) for step in range(words + 1)]
        if None in following:
            break
        if all(code_distance(a, b) < 0 for a, b in zip(following, following[1:])):
            return half
    return None


@case
async def phase_step(dut, record):
    loop = Loop(dut, slice_model(params(), MODEL_SEED))
    await loop.start()
    await lock_and_check(loop, record, "before the phase step")

    # The same run from reset, once without the step and once with it, so the first
    # half-word where the codes part is the loop's answer and not its dither. Full
    # proportional gain turns each vote into a code step, and the step comes while the
    # code falls, so the votes it turns up differ from those of the run without it.
    # One step lands in an older half-word and one in a newer. A word whose newer half
    # alone sees the step can still vote with the old phase, so the loop's latency is the
    # shorter of the two answers.
    reference = await stepped_run(loop)
    latencies = []
    for parity in (0, 1):
        step_half = falling_run_start(reference, parity)
        record.check(step_half is not None, f"no falling run of the code for a step of parity {parity}")
        if step_half is None:
            continue
        stepped = await stepped_run(loop, step_half)
        parted = next((half for half in sorted(stepped)
                       if half >= step_half and stepped[half] != reference.get(half)), None)
        if parted is None:
            record.check(False, f"code never answered a {STEP_UI} UI step")
            continue

        # The stepped half-word's samples start 4 ns before the bench drives it, and a
        # code read 2 ns after a clk125 edge changed on that edge.
        latency = ((parted - step_half) * 4 + 2) / 8
        latencies.append(latency)
        direction = code_distance(reference[parted], stepped[parted])
        record.check(direction > 0, f"code answered a later far end by moving {direction:+d}")
        travel = code_distance(stepped[step_half], stepped[max(stepped)])
        record.check(travel >= 6, f"code moved {travel:+d} codes after a {STEP_UI} UI step")
        dut._log.info("phase step in half-word %d: code answered after %.2f word clocks, "
                      "%+d codes in all", step_half, latency, travel)
    shortest = min(latencies) if latencies else None
    record.check(shortest is not None and shortest <= LOOP_LATENCY_WORDS,
                 f"code answered a {STEP_UI} UI step after {shortest} word clocks, "
                 f"stated {LOOP_LATENCY_WORDS}")


@case
async def checker_counts_errors(dut, record):
    model = slice_model(params(), MODEL_SEED)
    loop = Loop(dut, model)
    await loop.start()
    await lock_and_check(loop, record, "before injecting errors")
    await loop.pulse(COUNT_CLEAR)
    expected = 0
    for count in (1, 2, 3, 1, 8):
        model.flip_next(count)
        expected += checker_errors(range(count))
        await loop.run(16)
        errors, bits = await loop.counters()
        record.check(errors == expected,
                     f"checker counted {errors} errors after {count} flipped bits, expected {expected}")
        record.check(bits % 16 == 0 and bits > 0, f"bit counter {bits}")
    dut._log.info("checker: %d errors in %d bits", errors, bits)


@case
async def register_access(dut, record):
    loop = Loop(dut, slice_model(params(), MODEL_SEED))
    await loop.start()

    # READ-WRITE
    layout = [(KP, 0x3FF), (KI, 0x3FF), (OVERRIDE, 0x3F), *((address, 0x3F) for address in TRIMS)]
    for address, mask in layout:
        for pattern in (0x5555, 0xAAAA, 0xFFFF, 0x0000):
            await loop.write(address, pattern)
            value = await loop.read(address)
            record.check(value == pattern & mask,
                         f"register {address:#04x}: wrote {pattern:#06x}, read {value:#06x}")
    for pattern in (0xFFFE, 0xAAAA, 0x5554, 0x0000):
        await loop.write(CONTROL, pattern)
        value = await loop.read(CONTROL)
        record.check(value == pattern & 0x5E, f"CONTROL: wrote {pattern:#06x}, read {value:#06x}")
    await loop.set_control(0)

    # TRIM PINS FROM THE BUS
    for index, address in enumerate(TRIMS):
        await loop.write(address, 17 + index)
    await loop.run(2)
    _, trims, _ = loop.outputs()
    record.check(trims == [17, 18, 19, 20], f"trim pins {trims} after bus writes")

    # READ-ONLY AND UNUSED ADDRESSES
    for address in (STATUS, CODE, INTEGRAL, 0x07, 0x0C, 0x14, 0x3F):
        before = await loop.read(address)
        await loop.write(address, 0xFFFF)
        value = await loop.read(address)
        record.check(value == before, f"register {address:#04x} changed from {before:#06x} "
                                      f"to {value:#06x} on a write")
        if address in (0x07, 0x0C, 0x14, 0x3F):
            record.check(value == 0, f"unused address {address:#04x} reads {value:#06x}")

    # TRIM WRITES IGNORED DURING CALIBRATION
    await loop.pulse(CAL_START)
    await loop.run(8)
    await loop.write(TRIMS[0], 5)
    value = await loop.read(TRIMS[0])
    record.check(value != 5, "TRIM_D0 took a bus write while calibrating")

    # GENERATOR ON THE WORD OUTPUT
    await loop.set_control(GENERATE)
    await loop.run(2)
    bits = []
    for _ in range(16):
        await loop.run(1)
        bits += [(dut.word.value.to_unsigned() >> index) & 1 for index in range(16)]
    record.check(prbs7_errors(bits) == 0 and any(bits), "word does not carry PRBS7 with GENERATE")


@case
async def override_walk(dut, record):
    loop = Loop(dut, slice_model(params(), MODEL_SEED))
    await loop.start()
    start = 0
    # up 20, down 24 across the wrap, and up on the tie of 32 across the wrap
    for target in (20, 60, 28):
        await loop.write(OVERRIDE, target)
        loop.trace = []
        loop.codes = []
        await loop.set_control(CDR_ENABLE | OVERRIDE_ENABLE)
        await loop.run(40)
        distance = code_distance(start, target)
        direction = 1 if distance > 0 or distance == -32 else -1
        codes = [row[1] for row in loop.trace]
        record.check(codes[0] == start, f"override to {target}: started from {codes[0]}")
        moved = next((index for index, code in enumerate(codes) if code != start), len(codes))
        walk = codes[max(moved - 1, 0):]
        moving = True
        for first, second in zip(walk, walk[1:]):
            step = code_distance(first, second)
            if first == target:
                moving = False
            if moving:
                record.check(step == direction, f"override to {target}: stepped {first} to {second}")
            else:
                record.check(step == 0, f"override to {target}: left {first} for {second}")
        record.check(moved <= 3, f"override to {target}: walk began {moved} words late")
        record.check(codes[-1] == target, f"override to {target}: ended at {codes[-1]}")
        pins = [value for _, value in loop.codes]
        for first, second in zip(pins, pins[1:]):
            changed = bin(first ^ second).count("1")
            record.check(changed <= 1, f"override to {target}: Gray pins {first:06b} to {second:06b}")
        record.check(await loop.read(CODE) == target, f"override to {target}: CODE register")
        start = target
        await loop.set_control(0)


@case
async def freeze(dut, record):
    model = slice_model(params(), MODEL_SEED, ppm=300.0)
    loop = Loop(dut, model)
    await loop.start()
    await lock_and_check(loop, record, "before freeze at 300 ppm")
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE | FREEZE)
    await loop.run(2)
    integral = await loop.read(INTEGRAL)
    loop.trace = []
    await loop.run(200)
    codes = {row[1] for row in loop.trace}
    record.check(len(codes) == 1, f"code moved while frozen: {sorted(codes)}")
    record.check(await loop.read(INTEGRAL) == integral, "integral register moved while frozen")
    record.check(integral != 0, "integral register empty at 300 ppm")
    await lock_and_check(loop, record, "after freeze at 300 ppm")
