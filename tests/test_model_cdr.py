import numpy as np
import pytest

from model import cdr
from model.cdr import LoopFilter, votes


def ideal_loop(latency, kp, ki, drift_codes, words, start=0.5):
    """Loop on a detector that gives the sign of the far end's phase less the code."""
    loop = LoopFilter(kp, ki, latency)
    far = start
    errors = []
    for _ in range(words):
        error = (far - loop.applied() + 32) % 64 - 32
        errors.append(error)
        loop.word(np.sign(error))
        far = (far + drift_codes) % 64
    return np.array(errors[words // 2:]), loop


# VOTES
def test_votes_early_late_and_none():
    data = [0, 1, 1, 0, 0, 1, 0, 1]
    early = [0, 1, 1, 0, 0, 1, 0, 1]         # each edge repeats the bit before it
    late = [1, 1, 0, 0, 1, 0, 1, 0]          # each edge repeats the bit after it
    assert votes(data, early, 0) == [1, 0, 1, 0, 1, 1, 1, 1]
    assert votes(data, late, 0) == [-1, 0, -1, 0, -1, -1, -1, -1]
    assert votes(data, early, 1) == [1, 0, 1, 0, 1, 1, 1, 0]


def test_word_votes_pair_across_words():
    data = [0, 1] * 8
    edges = [0, 1] * 8                       # early at every transition
    found = cdr.word_votes((1, 0), data, edges)
    # the previous word's last bit (1, edge 0 = late) meets data bit 0 (0)
    assert found[0] == -1 and found[1:] == [1] * 15
    assert cdr.word_votes((0, 0), data, edges)[0] == 0


# ONE WORD OF THE FILTER
def test_filter_word_equations():
    loop = LoopFilter(latency=1)
    loop.word(5)
    assert (loop.integral, loop.phase) == (16, 410)
    loop = LoopFilter(latency=1)
    loop.word(-3)
    # -16 >>> 6 is -1, and the accumulator wraps below zero
    assert (loop.integral, loop.phase) == (-16, 65536 - 410 - 1)
    loop = LoopFilter(latency=1)
    loop.word(0)
    assert (loop.integral, loop.phase) == (0, 0)


def test_integral_saturates_both_ways():
    for sign, limit in ((1, (1 << 21) - 1), (-1, -(1 << 21))):
        loop = LoopFilter(kp=0, ki=1 << 19, latency=1)
        for _ in range(10):
            loop.word(sign)
        assert loop.integral == limit


def test_latency_holds_the_code():
    loop = LoopFilter(kp=1 << 10, ki=0, latency=3)
    applied = []
    for _ in range(5):
        applied.append(loop.applied())
        loop.word(1)
    assert applied == [0, 0, 0, 1, 2]


# CLOSED LOOP
def test_dither_is_kp_times_latency():
    kp = 4 << 10                             # 4 codes a word, clear of the code step
    for latency in (1, 3):
        errors, _ = ideal_loop(latency, kp, 0, 0.0, 4000)
        assert np.ptp(errors) == pytest.approx((2 * latency - 1) * 4)


def test_integral_takes_out_a_frequency_ramp():
    drift = 0.154                            # codes a word, 300 ppm
    for sign in (1, -1):
        errors, loop = ideal_loop(3, cdr.KP, cdr.KI, sign * drift, 20000)
        assert abs(errors.mean()) < 0.05
        assert (loop.integral >> 6) / 1024 == pytest.approx(sign * drift, rel=0.05)
        proportional, _ = ideal_loop(3, cdr.KP, 0, sign * drift, 20000)
        assert sign * proportional.mean() > 0.2


def test_lock_word_and_rate():
    phases = np.full((100, 16), 0.5)
    phases[:40] = 0.1
    run = cdr.Run(np.zeros(100, dtype=int), phases, np.zeros(100, dtype=int))
    assert cdr.lock_word(run) == 40
    phases[99] = 0.1
    assert cdr.lock_word(run) == 100
