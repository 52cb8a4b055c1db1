import json
import os
from collections import Counter

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge

from harness import (
    CAL_DONE, CAL_FAIL_SHIFT, CAL_START, CDR_ENABLE, CHECK_ENABLE, COUNT_CLEAR, FREEZE, LOCK,
    SAMPLERS, STATUS, Loop, binary, code_distance, gray, params, slice_model)

CAL_LIMIT_WORDS = 2600
LOCK_LIMIT_WORDS = 4096
SETTLED_WORDS = 256
POLL_WORDS = 16
TAIL_WORDS = 4


async def poll(loop, mask, limit):
    """Word clocks until a STATUS bit in mask is set, or None within limit."""
    waited = 0
    while waited < limit:
        await loop.run(POLL_WORDS)
        waited += POLL_WORDS
        status = await loop.read(STATUS)
        if status & mask:
            return waited, status
    return None, await loop.read(STATUS)


@cocotb.test()
async def train(dut):
    ppm = float(os.environ["LOGIC_PPM"])
    seed = int(os.environ["LOGIC_SEED"])
    loop = Loop(dut, slice_model(params(), seed, ppm=ppm))
    await loop.start()
    loop.trace = []

    await loop.pulse(CAL_START)
    calibrated, status = await poll(loop, CAL_DONE, CAL_LIMIT_WORDS)
    assert calibrated is not None, f"calibration not done within {CAL_LIMIT_WORDS} word clocks"
    failed = [name for index, name in enumerate(SAMPLERS) if status >> (CAL_FAIL_SHIFT + index) & 1]

    await loop.set_control(CDR_ENABLE | CHECK_ENABLE)
    locked, _ = await poll(loop, LOCK, LOCK_LIMIT_WORDS)
    assert locked is not None, f"no LOCK within {LOCK_LIMIT_WORDS} word clocks"
    locked_at = loop.words
    await loop.pulse(COUNT_CLEAR)
    await loop.run(SETTLED_WORDS)
    errors, bits = await loop.counters()

    # At 0 ppm the code handed on is the commonest of the settled words, not one dither
    # sample. With a frequency offset the code keeps sliding, so the last one is given.
    settled = [row[1] for row in loop.trace[-SETTLED_WORDS:]]
    code = Counter(settled).most_common(1)[0][0] if ppm == 0 else settled[-1]
    _, trims, _ = loop.outputs()
    result = {
        "code": code,
        "code_gray": gray(code),
        "trims": dict(zip(SAMPLERS, trims)),
        "cal_failed": failed,
        "word_clocks": loop.words,
        "lock_word": locked_at,
        "dither_codes": max(abs(code_distance(code, value)) for value in settled),
        "errors_after_lock": errors,
        "bits_after_lock": bits,
        "ppm": ppm,
        "seed": seed,
        "params": os.environ["LOGIC_PARAMS"],
        "trace": loop.trace,
    }
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(result, handle)


class Recorded:
    """Half-words from a recorded run, in place of the model.

    Before it is armed it sends its own call count as data, so that the bench can see
    which clk125 edge changes the word pins, which halves pair, and how many halves the
    word at the pins lags the last one driven. After the rows it sends zeros.
    """

    def __init__(self, rows):
        self.rows = rows
        self.calls = 0
        self.parity = None
        self.first_half = None

    def half_word(self, code_gray, trims, cal):
        if self.parity is not None and self.first_half is None and self.calls % 2 == self.parity:
            self.first_half = self.calls
        self.calls += 1
        if self.first_half is None:
            return [((self.calls - 1) >> bit) & 1 for bit in range(8)], [0] * 8
        index = self.calls - 1 - self.first_half
        if index >= len(self.rows):
            return [0] * 8, [0] * 8
        _, data, edge = self.rows[index]
        return [(data >> bit) & 1 for bit in range(8)], [(edge >> bit) & 1 for bit in range(8)]


async def load_edge(dut, recorded):
    """The clk125 edge that changes the word pins, the parity of older halves, and the
    halves by which the word at the pins and the word that votes lag the last half driven
    at that edge."""
    rising, falling = RisingEdge(dut.clk125), FallingEdge(dut.clk125)
    await First(rising, falling)
    await ReadOnly()
    previous = dut.word.value.to_unsigned()
    for _ in range(8):
        edge = await First(rising, falling)
        await ReadOnly()
        word = dut.word.value.to_unsigned()
        if word != previous:
            older, newer = word & 0xFF, word >> 8
            assert newer == (older + 1) & 0xFF, f"word {word:#06x} is not two following halves"
            newest = (recorded.calls - 1) & 0xFF
            voting = dut.u_demux2.word_data.value.to_unsigned()
            assert voting >> 8 == ((voting & 0xFF) + 1) & 0xFF, \
                f"voting word {voting:#06x} is not two following halves"
            lags = ((newest - newer) % 256, (newest - (voting >> 8)) % 256)
            assert max(lags) < 8, f"word pins and votes lag {lags} halves"
            return ("rising" if edge is rising else "falling"), older % 2, lags
        previous = word
    raise AssertionError("the word register never loaded")


def edge_time(rows, newest):
    """Lane time of the clk125 edge that follows half-word row newest, which the lane
    drives 2 ns before that edge. Rows beyond the recording follow at their mean spacing."""
    if len(rows) < 2 or newest < 0:
        raise ValueError(f"no edge after row {newest} of {len(rows)} rows")
    if newest < len(rows):
        return rows[newest][0] + 2e-9
    spacing = (rows[-1][0] - rows[0][0]) / (len(rows) - 1)
    return rows[-1][0] + (newest - len(rows) + 1) * spacing + 2e-9


@cocotb.test()
async def replay(dut):
    with open(os.environ["LOGIC_HALFWORDS"]) as handle:
        rows = json.load(handle)
    recorded = Recorded(rows)
    loop = Loop(dut, recorded)
    await loop.start()
    await loop.set_control(CDR_ENABLE | FREEZE)
    code = binary(loop.outputs()[0])
    edge_name, recorded.parity, (word_lag, vote_lag) = await load_edge(dut, recorded)
    loads = RisingEdge(dut.clk125) if edge_name == "rising" else FallingEdge(dut.clk125)

    # At a loading edge the word pins hold the pair of halves that ends word_lag halves
    # before the last one driven, and the votes count the pair that ends vote_lag before it.
    # The word's time is that edge's, so every register stage on the way counts.
    found = []
    votes = {}
    while recorded.first_half is None or loop.halves < recorded.first_half + len(rows) + 2 * TAIL_WORDS:
        await loads
        await ReadOnly()
        if recorded.first_half is None:
            continue
        newest = loop.halves - 1 - recorded.first_half
        votes[newest - vote_lag] = (dut.u_cdr_filter.early_count.value.to_unsigned()
                                    - dut.u_cdr_filter.late_count.value.to_unsigned())
        newer = newest - word_lag
        older = newer - 1
        if older < 0 or newer >= len(rows):
            continue
        found.append((older, newer, edge_time(rows, newest), dut.word.value.to_unsigned()))
    words = []
    for older, newer, time_s, word in found:
        assert newer in votes, f"no votes recorded for rows {older} and {newer}"
        words.append({
            "edge": len(words),
            "time_s": time_s,
            "rows": [older, newer],
            "word": word,
            "votes": votes[newer],
        })
    assert binary(loop.outputs()[0]) == code, "code moved during the replay"
    result = {
        "source": os.environ["LOGIC_SOURCE"],
        "rows": len(rows),
        "code": code,
        "load_edge": edge_name,
        "word_lag_halves": word_lag,
        "vote_lag_halves": vote_lag,
        "words": words,
    }
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(result, handle)
