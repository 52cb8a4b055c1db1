import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.cdr import JTOL_FREQUENCIES_HZ, Bisection, frequency_name, start_jitter
from harness import (
    BITS_HIGH, BITS_LOW, CAL_BUSY, CAL_DONE, CAL_FAIL_SHIFT, CAL_START, CAL_TIMEOUT,
    CDR_ENABLE, CHECK_ENABLE, CODE, CODES, CONTROL, COUNT_CLEAR, ERROR_HIGH, ERROR_LOW,
    FREEZE, GENERATE, INTEGRAL, KI, KI_RESET, KP, KP_RESET, LOCK, LOSS_OF_LOCK,
    NO_TRANSITIONS, OVERRIDE, OVERRIDE_ENABLE, SAMPLERS, SETTLED, STATUS, TRIM_CENTRE, TRIMS,
    Loop, binary, case, change_offset, code_distance, gray, integral_after, params, right_trim,
    signed, slice_model, trim_threshold_mv)

CAL_WORDS = 1560                    # six steps of 4 + 256 words
STEP_EXTENSION_WORDS = 256          # a second block for a step whose tally stays near half
CAL_TIMEOUT_WORDS = 2048
LOCK_WINDOW_WORDS = 256
SLIP_PAIRS = 2                      # slip pairs in a lock window that make a slip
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
SLIP_LIMIT_WORDS = 2 * LOCK_WINDOW_WORDS
SLIP_POLL_WORDS = 8
SLOW_JITTER_POLLS = 48              # one a window, 196,608 bits
SETTLED_PPM = 300.0
SETTLED_POLLS = 8
SETTLED_STEP_POLLS = 12
INTEGRAL_PER_PPM = 16e-6 * 32 * 1024    # INTEGRAL units for 1 ppm, 32 codes a UI
INTEGRAL_TOLERANCE = 16                 # a tenth of the 300 ppm offset
SETTLED_RESIDUAL = KP_RESET / 4         # a window sum of +-64 in 256 words
QUIET_OFFSET_CODES = 6              # about 12 mV, six times the noise
JTOL_PPM = 300.0
JTOL_BOUND_UIPP = 8.0
JTOL_STEPS = 6                      # a resolution of 0.125 UIpp
JTOL_WORDS = 2500                   # two periods at 0.1 MHz
JTOL_POLL_WORDS = 250


# COMMON STEPS

def drawn_offsets(model_params, seed):
    return [float(value) for value in
            np.random.default_rng(seed).normal(0.0, model_params.sampler_sigma_mv, 4)]


async def calibrate(loop, record, label, timeout=False):
    """Run a calibration; returns the failure bits, the trims and the word clocks of cal."""
    await loop.pulse(CAL_START)
    cal_before = loop.cal_halves
    waited = 0
    status = await loop.read(STATUS)
    while not status & CAL_DONE and waited < CAL_TIMEOUT_WORDS + 2 * POLL_WORDS:
        await loop.run(POLL_WORDS)
        waited += POLL_WORDS
        status = await loop.read(STATUS)
    words = (loop.cal_halves - cal_before) // 2
    record.check(status & CAL_DONE and not status & CAL_BUSY,
                 f"{label}: calibration not done after {waited} words (status {status:#06x})")
    if timeout:
        record.check(status & CAL_TIMEOUT, f"{label}: calibration ended without its time-out")
        record.check(abs(words - CAL_TIMEOUT_WORDS) <= 2,
                     f"{label}: calibration took {words} words, time-out {CAL_TIMEOUT_WORDS}")
    else:
        record.check(not status & CAL_TIMEOUT, f"{label}: calibration timed out")
        record.check(words <= CAL_WORDS + STEP_EXTENSION_WORDS + 2,
                     f"{label}: calibration took {words} words, stated {CAL_WORDS} and "
                     f"{STEP_EXTENSION_WORDS} for an extended step")
    fails = [(status >> (CAL_FAIL_SHIFT + index)) & 1 for index in range(4)]
    _, trims, cal = loop.outputs()
    record.check(cal == 0, f"{label}: cal still asserted after calibration")
    read_back = [await loop.read(address) for address in TRIMS]
    record.check(read_back == trims, f"{label}: trim registers {read_back}, pins {trims}")
    loop.dut._log.info("%s: calibration took %d word clocks", label, words)
    return fails, trims, words


def check_trims(record, model_params, offsets, trims, fails, label, skip=()):
    for index, name in enumerate(SAMPLERS):
        if index in skip:
            continue
        expected = right_trim(model_params, offsets[index])
        record.check(abs(trims[index] - expected) <= 1,
                     f"{label}: trim_{name} = {trims[index]}, the model's code for "
                     f"{offsets[index]:+.1f} mV is {expected}")
        record.check(fails[index] == 0, f"{label}: {name} reported as failed")


async def wait_status(loop, bit, limit):
    """Word clocks until STATUS shows bit, or None within limit; the last STATUS read."""
    waited = 0
    while waited < limit:
        await loop.run(POLL_WORDS)
        waited += POLL_WORDS
        status = await loop.read(STATUS)
        if status & bit:
            return waited, status
    return None, status


async def wait_lock(loop, limit=LOCK_LIMIT_WORDS):
    """Word clocks until STATUS shows LOCK, or None within limit."""
    waited, _ = await wait_status(loop, LOCK, limit)
    return waited


async def lock_and_check(loop, record, label, check_words=CHECK_WORDS):
    """Lock, then count checker errors, slip pairs and the data samplers' distance from the eye centre.

    The STATUS read that first shows LOCK clears the sticky bits, which must then stay
    clear while the loop holds LOCK.
    """
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    waited = await wait_lock(loop)
    record.check(waited is not None, f"{label}: no LOCK within {LOCK_LIMIT_WORDS} word clocks")
    await loop.pulse(COUNT_CLEAR)
    loop.phases = []
    loop.slip_pairs = 0
    await loop.run(check_words)
    errors, bits = await loop.counters()
    status = await loop.read(STATUS)
    pairs, loop.slip_pairs = loop.slip_pairs, None
    phases = np.array(loop.phases)
    loop.phases = None
    mean, peak = float(phases.mean()), float(np.abs(phases).max())
    record.check(abs(mean) <= CENTRE_TOLERANCE_UI,
                 f"{label}: data samplers {mean:+.3f} UI from the model's eye centre")
    record.check(errors == 0, f"{label}: {errors} checker errors in {bits} bits after lock")
    record.check(bits >= 16 * (check_words - 4), f"{label}: checker counted only {bits} bits")
    record.check(status & LOCK, f"{label}: LOCK lost after {check_words} word clocks")
    record.check(not status & LOSS_OF_LOCK, f"{label}: LOSS_OF_LOCK set while locked")
    record.check(not status & NO_TRANSITIONS, f"{label}: NO_TRANSITIONS set with the far end on")
    record.extra["slip_pairs_locked"] = max(record.extra.get("slip_pairs_locked", 0), pairs)
    code = binary(loop.outputs()[0])
    loop.dut._log.info("%s: LOCK after %s words, code %d, data phase %+.3f UI mean, %.3f UI "
                       "peak, %d errors in %d bits, %d slip pairs in %d words (a slip is %d "
                       "in a window)", label, waited, code, mean, peak, errors, bits, pairs,
                       check_words, SLIP_PAIRS)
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
    fails, trims, words = await calibrate(loop, record, "calibration")
    check_trims(record, model_params, offsets, trims, fails, "calibration")
    record.extra["cal_words"] = words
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
    fails, trims, _ = await calibrate(loop, record, "beyond trim")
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
    fails, trims, _ = await calibrate(loop, record, "calibration with PRBS7")
    check_trims(record, model_params, offsets, trims, fails, "calibration with PRBS7")
    await lock_and_check(loop, record, "after calibration with PRBS7")


@case
async def calibration_random_sampler(dut, record):
    # d1 decides at random, so every step of its search stays near half
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED + 3)
    coin = SAMPLERS.index("d1")
    loop = Loop(dut, slice_model(model_params, MODEL_SEED, offsets_mv=offsets,
                                 random_sampler="d1"))
    await loop.start()
    fails, trims, _ = await calibrate(loop, record, "d1 at random", timeout=True)
    check_trims(record, model_params, offsets, trims, fails, "d1 at random", skip=(coin,))
    record.check(fails[coin] == 1, "d1 deciding at random not reported as failed")
    dut._log.info("offsets %s mV, model's codes %s, trims %s, failure bits %s",
                  [round(value, 1) for value in offsets],
                  [right_trim(model_params, value) for value in offsets], trims, fails)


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


async def slow_jitter(dut, record, amplitude, frequency):
    """Lock at +300 ppm with the jitter on, then read STATUS once a window."""
    label = f"{amplitude:g} UIpp at {frequency / 1e3:g} kHz and {JTOL_PPM:+.0f} ppm"
    loop = Loop(dut, slice_model(params(), MODEL_SEED, ppm=JTOL_PPM, sj_uipp=amplitude,
                                 sj_hz=frequency))
    await loop.start()
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    waited = await wait_lock(loop)
    record.check(waited is not None, f"{label}: no LOCK within {LOCK_LIMIT_WORDS} word clocks")

    await loop.pulse(COUNT_CLEAR)
    loop.slip_pairs = 0
    start = loop.words
    locked = clear = balanced = 0
    for poll in range(1, SLOW_JITTER_POLLS + 1):
        await loop.run(start + poll * LOCK_WINDOW_WORDS - loop.words)
        status = await loop.read(STATUS)
        locked += bool(status & LOCK)
        clear += not status & LOSS_OF_LOCK
        balanced += bool(status & SETTLED)
    words = loop.words - start
    errors, bits = await loop.counters()
    pairs, loop.slip_pairs = loop.slip_pairs, None
    record.check(locked == SLOW_JITTER_POLLS,
                 f"{label}: LOCK read in {locked} of {SLOW_JITTER_POLLS} polls")
    record.check(clear == SLOW_JITTER_POLLS,
                 f"{label}: LOSS_OF_LOCK read in {SLOW_JITTER_POLLS - clear} of {SLOW_JITTER_POLLS} polls")
    record.check(pairs == 0, f"{label}: {pairs} slip pairs in {words} word clocks")
    record.check(errors == 0, f"{label}: {errors} checker errors in {bits} bits")
    record.check(bits >= 16 * (words - 8), f"{label}: checker counted only {bits} bits")
    tag = f"{frequency / 1e3:g}khz"
    record.extra.update({f"lock_polls_{tag}": locked, f"polls_{tag}": SLOW_JITTER_POLLS,
                         "slip_pairs_locked": pairs})
    dut._log.info("%s: LOCK after %s words, then LOCK in %d of %d polls, LOSS_OF_LOCK clear "
                  "in %d, SETTLED in %d, %d slip pairs, %d errors in %d bits", label, waited,
                  locked, SLOW_JITTER_POLLS, clear, balanced, pairs, errors, bits)


@case
async def slow_jitter_100khz(dut, record):
    await slow_jitter(dut, record, 1.5, 100e3)


@case
async def slow_jitter_300khz(dut, record):
    await slow_jitter(dut, record, 1.0, 300e3)


@case
async def loss_of_lock(dut, record):
    # Beyond the loop's slew and beyond its pull-in the loop slips on with a balanced vote.
    # The time to LOSS_OF_LOCK counts from the first half-word in which the model's data
    # samples crossed a bit edge, to the STATUS read that shows the bit.
    loop = None
    for name, label, options in (
            ("slip_words_jitter", "1.2 UIpp at 1 MHz and 300 ppm",
             dict(ppm=300.0, sj_uipp=1.2, sj_hz=1e6)),
            ("slip_words_offset", "+5000 ppm", dict(ppm=5000.0))):
        model = slice_model(params(), MODEL_SEED, **options)
        if loop is None:
            loop = Loop(dut, model)
            await loop.start()
        else:
            await loop.reset(model)
        loop.watch_slips()
        await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
        enabled = loop.words
        seen = None
        while seen is None and loop.words - enabled < 2 * SLIP_LIMIT_WORDS:
            if loop.slip_half is not None and loop.words - loop.slip_half // 2 > SLIP_LIMIT_WORDS:
                break
            await loop.run(SLIP_POLL_WORDS)
            if await loop.read(STATUS) & LOSS_OF_LOCK:
                seen = loop.words
        record.check(seen is not None, f"{label}: LOSS_OF_LOCK not set")

        # The slips go on: the bit comes back after the read that cleared it, LOCK stays low
        # and the checker counts errors.
        await loop.pulse(COUNT_CLEAR)
        polls = LOCK_WINDOW_WORDS // POLL_WORDS
        locked = again = 0
        for _ in range(polls):
            await loop.run(POLL_WORDS)
            status = await loop.read(STATUS)
            locked += bool(status & LOCK)
            again += bool(status & LOSS_OF_LOCK)
        errors, bits = await loop.counters()
        slipped = loop.slip_half
        loop.watching = False
        words = None if seen is None or slipped is None else seen - slipped // 2
        record.check(slipped is not None, f"{label}: the model's data samples never crossed a bit edge")
        record.check(words is not None and words <= SLIP_LIMIT_WORDS,
                     f"{label}: LOSS_OF_LOCK read {words} word clocks after the slip, "
                     f"limit {SLIP_LIMIT_WORDS}")
        # Slip pairs arise as the samples near the edge, so a read before it counts as 0.
        record.extra[name] = None if words is None else max(words, 0)
        record.check(locked == 0, f"{label}: LOCK read in {locked} of {polls} polls while slipping")
        record.check(again > 0, f"{label}: LOSS_OF_LOCK not set again in {polls} polls")
        record.check(errors > 0, f"{label}: no checker errors in {bits} bits while slipping")
        dut._log.info("%s: first slip of the model %s words after CDR_ENABLE, LOSS_OF_LOCK read "
                      "%s words after it, then in %d of %d polls, LOCK in %d, %d errors in %d "
                      "bits", label, None if slipped is None else slipped // 2 - enabled, words,
                      again, polls, locked, errors, bits)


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
async def silent_far_end(dut, record):
    model_params = params()
    offsets = drawn_offsets(model_params, OFFSET_SEED)
    right = [right_trim(model_params, value) for value in offsets]
    loop = Loop(dut, slice_model(model_params, MODEL_SEED, offsets_mv=offsets, far_end_on=False))
    await loop.start()
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)

    # Trimmed samplers follow the noise, and the checker counts the random bits.
    for address, code in zip(TRIMS, right):
        await loop.write(address, code)
    await loop.pulse(COUNT_CLEAR)
    await loop.read(STATUS)
    await loop.run(SLIP_LIMIT_WORDS)
    status = await loop.read(STATUS)
    errors, bits = await loop.counters()
    record.check(status & NO_TRANSITIONS or errors >= bits // 8,
                 f"trimmed, silent: {errors} errors in {bits} bits and no flag (status {status:#06x})")
    record.check(not status & LOCK, "trimmed, silent: LOCK set")
    dut._log.info("trims %s, far end silent: status %#06x, %d errors in %d bits",
                  right, status, errors, bits)

    # Data samplers held at 0 by a residual offset send zeros, which the checker passes.
    for index in (SAMPLERS.index("d0"), SAMPLERS.index("d1")):
        await loop.write(TRIMS[index], right[index] + QUIET_OFFSET_CODES)
    await loop.pulse(COUNT_CLEAR)
    await loop.read(STATUS)
    waited, status = await wait_status(loop, NO_TRANSITIONS, SLIP_LIMIT_WORDS + POLL_WORDS)
    errors, bits = await loop.counters()
    record.check(waited is not None,
                 f"data samplers at 0: NO_TRANSITIONS not set in {SLIP_LIMIT_WORDS} word clocks")
    record.check(errors == 0, f"data samplers at 0: {errors} checker errors, expected a clean "
                              f"stream of zeros")
    record.check(not status & LOCK, "data samplers at 0: LOCK set")
    dut._log.info("data samplers %d codes above their trims: NO_TRANSITIONS after %s words, "
                  "%d errors in %d bits", QUIET_OFFSET_CODES, waited, errors, bits)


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
    # The pins load on the rising edge, so each word is read there and again at the falling
    # edge, where it must not have moved.
    await loop.set_control(GENERATE)
    await loop.run(2)
    bits = []
    held = True
    for _ in range(16):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        loaded = dut.word.value.to_unsigned()
        await FallingEdge(dut.clk125)
        await ReadOnly()
        word = dut.word.value.to_unsigned()
        held = held and word == loaded
        bits += [(word >> index) & 1 for index in range(16)]
    record.check(prbs7_errors(bits) == 0 and any(bits), "word does not carry PRBS7 with GENERATE")
    record.check(held, "word changed on the falling edge of clk125")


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


async def settling_polls(loop, start, polls):
    """(words after start, STATUS, STATUS again, INTEGRAL) in the middle of each of the
    next windows.

    The lock window starts with the loop's first running word, within a word clock of
    start, so reads 128 word clocks into a window never see it end between them.
    """
    readings = []
    first = (loop.words - start) // LOCK_WINDOW_WORDS + 1
    for window in range(first, first + polls):
        await loop.run(start + window * LOCK_WINDOW_WORDS + LOCK_WINDOW_WORDS // 2 - loop.words)
        status = await loop.read(STATUS)
        again = await loop.read(STATUS)
        integral = signed(await loop.read(INTEGRAL))
        readings.append((loop.words - start, status, again, integral))
    return readings


def check_settling(record, label, readings, predicted, offset, since=0):
    """INTEGRAL against the tracking loop's answer, and SETTLED against the balance of the
    last whole window, where that lies clear of the threshold and began after since."""
    for words, status, again, integral in readings:
        expected = predicted(words)
        record.check(abs(integral - expected) <= INTEGRAL_TOLERANCE,
                     f"{label}: INTEGRAL {integral} {words} words on, expected {expected:.0f}")
        record.check(bool(status & SETTLED) == bool(again & SETTLED),
                     f"{label}: SETTLED changed between two reads {words} words on")
        residual = abs(offset - predicted(words - LOCK_WINDOW_WORDS - LOCK_WINDOW_WORDS // 2))
        if words - 2 * LOCK_WINDOW_WORDS < since:
            continue
        if residual >= SETTLED_RESIDUAL + INTEGRAL_TOLERANCE:
            record.check(not status & SETTLED, f"{label}: SETTLED read {words} words on, with "
                                               f"the integral {residual:.0f} from the offset")
        elif residual <= SETTLED_RESIDUAL - INTEGRAL_TOLERANCE:
            record.check(status & SETTLED, f"{label}: SETTLED not read {words} words on, with "
                                           f"the integral {residual:.0f} from the offset")


@case
async def settled(dut, record):
    # The integral starts from zero, so at +300 ppm the votes lean one way at first and
    # SETTLED must follow LOCK. A step of the far end to -300 ppm must then clear it with
    # LOCK held, until the integral has moved to the new offset. A faster far end needs an
    # ever earlier clock, and the clock moves earlier as the code falls.
    model = slice_model(params(), MODEL_SEED, ppm=SETTLED_PPM)
    loop = Loop(dut, model)
    await loop.start()
    offset = -SETTLED_PPM * INTEGRAL_PER_PPM
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    start = loop.words
    readings = await settling_polls(loop, start, SETTLED_POLLS)
    check_settling(record, "+300 ppm", readings, lambda words: integral_after(words, 0, offset),
                   offset)
    first_lock = next((index for index, row in enumerate(readings) if row[1] & LOCK), None)
    first_settled = next((row[0] for row in readings if row[1] & SETTLED), None)
    record.check(first_lock is not None, "+300 ppm: no LOCK")
    record.check(first_settled is not None, f"+300 ppm: SETTLED not read in {SETTLED_POLLS} windows")
    if first_lock is not None:
        locked = readings[first_lock:]
        record.check(not locked[0][1] & SETTLED, "+300 ppm: SETTLED read with the first LOCK")
        record.check(all(status & LOCK and not status & LOSS_OF_LOCK for _, status, _, _ in locked[1:]),
                     "+300 ppm: LOCK lost or LOSS_OF_LOCK set after the first LOCK")
    record.extra["settled_words"] = first_settled
    for words, status, again, integral in readings:
        dut._log.info("+300 ppm, %d words after CDR_ENABLE: STATUS %#06x then %#06x, INTEGRAL %d "
                      "(tracking loop %.0f)", words, status, again, integral,
                      integral_after(words, 0, offset))

    # STEP TO -300 PPM
    change_offset(model, -SETTLED_PPM)
    step = loop.words - start
    held = integral_after(step, 0, offset)
    readings = await settling_polls(loop, start, SETTLED_STEP_POLLS)
    check_settling(record, "-300 ppm step", readings,
                   lambda words: (integral_after(words, 0, offset) if words < step
                                  else integral_after(words - step, held, -offset)), -offset,
                   since=step)
    cleared = next((row[0] for row in readings if not row[1] & SETTLED), None)
    back = next((row[0] for row in readings
                 if cleared is not None and row[0] > cleared and row[1] & SETTLED), None)
    record.check(cleared is not None and cleared - step <= 2 * LOCK_WINDOW_WORDS,
                 f"-300 ppm step: SETTLED not cleared within {2 * LOCK_WINDOW_WORDS} word clocks")
    record.check(back is not None, f"-300 ppm step: SETTLED not back in {SETTLED_STEP_POLLS} windows")
    record.check(all(status & LOCK and not status & LOSS_OF_LOCK for _, status, _, _ in readings),
                 "-300 ppm step: LOCK lost or LOSS_OF_LOCK set")
    record.extra["settled_words_step"] = None if back is None else back - step
    for words, status, again, integral in readings:
        dut._log.info("-300 ppm, %d words after the step: STATUS %#06x then %#06x, INTEGRAL %d "
                      "(tracking loop %.0f)", words - step, status, again, integral,
                      integral_after(words - step, held, -offset))


async def jittered_errors(loop, record, amplitude, frequency, label):
    """Lock at JTOL_PPM, switch the jitter on, then run JTOL_WORDS word clocks while the
    checker and the slip count stay clean; returns the verdict, the bits counted and
    whether the loop locked."""
    await loop.reset(slice_model(params(), MODEL_SEED, ppm=JTOL_PPM))
    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    waited = await wait_lock(loop)
    if not record.check(waited is not None,
                        f"{label}: no LOCK within {LOCK_LIMIT_WORDS} word clocks before the jitter"):
        return False, 0, False

    # The read that showed LOCK cleared the sticky bits. A failure ends the run early.
    start_jitter(loop.model, amplitude, frequency)
    await loop.pulse(COUNT_CLEAR)
    loop.slip_pairs = 0
    first = loop.words
    errors = bits = 0
    while loop.words - first < JTOL_WORDS and errors == 0 and loop.slip_pairs == 0:
        await loop.run(min(JTOL_POLL_WORDS, JTOL_WORDS - (loop.words - first)))
        errors, bits = await loop.counters()
    status = await loop.read(STATUS)
    pairs, loop.slip_pairs = loop.slip_pairs, None
    slipped = pairs > 0 or bool(status & LOSS_OF_LOCK)
    passed = errors == 0 and not slipped
    if passed:
        passed = record.check(bits >= 16 * (JTOL_WORDS - 4),
                              f"{label}: checker counted only {bits} bits")
    loop.dut._log.info("%s: %s, %d errors in %d bits, %d slip pairs, LOSS_OF_LOCK %d", label,
                       "pass" if passed else "fail", errors, bits, pairs,
                       bool(status & LOSS_OF_LOCK))
    return passed, bits, True


@case
async def jitter_tolerance(dut, record):
    # Bisection on the amplitude at each frequency, at +300 ppm, from a lock without jitter.
    # A pass is no checker error and no slip in JTOL_WORDS word clocks. A loop that does not
    # lock without jitter ends the sweep, and every figure not yet found is written as 0.
    loop = Loop(dut, slice_model(params(), MODEL_SEED, ppm=JTOL_PPM))
    await loop.start()
    counted = []
    locked = True
    for frequency in JTOL_FREQUENCIES_HZ:
        name = frequency_name(frequency)
        if not locked:
            record.extra[name] = 0.0
            continue
        search = Bisection(JTOL_BOUND_UIPP, JTOL_STEPS)
        while (amplitude := search.next()) is not None:
            label = f"{amplitude:g} UIpp at {frequency / 1e6:g} MHz"
            passed, bits, locked = await jittered_errors(loop, record, amplitude, frequency, label)
            if not locked:
                break
            search.record(passed)
            if passed:
                counted.append(bits)
        if not locked:
            record.extra[name] = 0.0
            continue
        tolerance = search.result()
        record.extra[name] = tolerance.amplitude_uipp
        if tolerance.at_bound:
            record.extra.setdefault("jtol_at_bound", []).append(name)
        dut._log.info("%s = %g (bisection of %d runs, bound %g UIpp)", name,
                      tolerance.amplitude_uipp, tolerance.evaluations, JTOL_BOUND_UIPP)
    # fewest bits behind a pass, 0 when nothing passed
    record.extra["jtol_bits"] = min(counted, default=0)
    record.extra.setdefault("jtol_at_bound", [])
