"""Known answers for the demultiplexer read-back and the alignment with the sent bits."""

import numpy as np
import pytest

from garvo.bits import (AlignmentError, alexander_votes, align, half_words, recover_stream,
                        rising_edges, serial_stream)
from garvo.prbs import prbs7

UI = 500e-12
START = 2e-9
SENT = prbs7(381)


def delayed(latency, count=381, seed=5):
    """Received serial bits: random before the first bit arrives, then the sent bits."""
    noise = np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)
    received = noise.copy()
    arrived = min(count - latency, len(SENT))
    received[latency:latency + arrived] = SENT[:arrived]
    return received


def demux_waves(serial, word_start, clock_start, vdd=1.2, step=50e-12, hold_delay=80e-12):
    """clk250 and the q waveforms of both demuxes presenting serial from word_start.

    Word w holds serial[word_start + 8w .. +8]; the even demux gets even positions of
    that word, the odd demux the odd ones. Outputs change hold_delay after each edge.
    """
    period = 8 * UI
    words = (len(serial) - word_start) // 8
    stop = clock_start + (words + 1) * period
    time = np.arange(0, stop, step)
    phase = (time - clock_start) % period
    clock = np.where((time >= clock_start) & (phase < period / 2), vdd, 0.0)
    word_index = np.floor((time - clock_start - hold_delay) / period).astype(int)
    valid = (word_index >= 0) & (word_index < words)
    even, odd = {}, {}
    for q in range(4):
        for target, position in ((even, 2 * q), (odd, 2 * q + 1)):
            bits = serial[word_start + 8 * np.clip(word_index, 0, words - 1) + position]
            target[f"q{q}"] = np.where(valid, bits * vdd, 0.0)
    return time, clock, even, odd


def test_prbs_delayed_with_planted_errors():
    received = delayed(23)
    planted = [100, 211, 300]
    for position in planted:
        received[position + 23] ^= 1
    received[40 + 23] ^= 1    # inside the settling prefix, not counted

    result = align(serial_stream(received, START), SENT, START, min_latency_ui=1.0,
                   settle_bits=64)
    assert result.bit_errors == 3
    assert list(result.error_positions) == planted
    assert result.latency_ui == pytest.approx(23.0)
    assert result.offset == 23
    assert result.bits_compared == 381 - 23 - 64


def test_latency_twice_as_long():
    for latency in (23, 46):
        result = align(serial_stream(delayed(latency), START), SENT, START, min_latency_ui=1.0)
        assert result.bit_errors == 0
        assert result.latency_ui == pytest.approx(latency)


def test_latency_below_minimum_aliases_one_period_later():
    result = align(serial_stream(delayed(5), START), SENT, START, min_latency_ui=10.0)
    assert result.latency_ui == pytest.approx(5 + 127)
    assert result.bit_errors == 0


def test_fractional_start_and_word_times():
    received = delayed(30)
    words = np.repeat(START + 0.3 * UI + 8 * UI * np.arange(len(received) // 8 + 1), 8)
    stream = serial_stream(received, START)
    stream.times = words[:len(received)] + 7 * UI
    result = align(stream, SENT, START, min_latency_ui=1.0)
    assert result.bit_errors == 0
    assert result.latency_ui == pytest.approx(30 + 7.3)


def test_inverted_stream_is_not_aligned():
    with pytest.raises(AlignmentError):
        align(serial_stream(1 - delayed(23), START), SENT, START, min_latency_ui=1.0)


@pytest.mark.parametrize("bits", [np.array([], dtype=np.uint8), np.zeros(381, np.uint8),
                                  np.ones(381, np.uint8)])
def test_empty_or_constant_stream_fails(bits):
    with pytest.raises(AlignmentError):
        align(serial_stream(bits, START), SENT, START, min_latency_ui=1.0)


def test_random_stream_fails():
    noise = np.random.default_rng(9).integers(0, 2, 381).astype(np.uint8)
    with pytest.raises(AlignmentError):
        align(serial_stream(noise, START), SENT, START, min_latency_ui=1.0)


def test_window_wider_than_period_fails():
    with pytest.raises(AlignmentError):
        align(serial_stream(delayed(23), START), SENT, START, min_latency_ui=1.0,
              max_latency_ui=200.0)


def test_rising_edges():
    time = np.linspace(0, 10e-9, 1001)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * (time - 0.123e-9) / 4e-9)
    edges = rising_edges(time, clock, 0.6)
    assert np.allclose(edges, [0.123e-9, 4.123e-9, 8.123e-9], rtol=0, atol=1e-14)


def test_demux_read_back_and_interleaving():
    serial = delayed(40, count=440, seed=3)
    clock_start = 1e-9
    time, clock, even, odd = demux_waves(serial, word_start=8, clock_start=clock_start)
    stream = recover_stream(time, even, odd, clock, 0.6)
    assert stream.order == "data0 first"
    assert np.array_equal(stream.bits[:64], serial[8:72])

    # word w is presented at clock_start + 4 ns * w and holds serial bits 8 + 8w ...
    result = align(stream, SENT, clock_start - 8 * UI, min_latency_ui=1.0)
    assert result.bit_errors == 0
    assert result.latency_ui == pytest.approx(40.0, abs=0.1)    # one 50 ps time step


def test_swapped_demultiplexers_show_errors():
    # data1 wired where data0 belongs: every pair of bits arrives swapped, which is an
    # error wherever the two bits differ, and no other interleaving rescues it
    serial = delayed(40, count=440, seed=3)
    clock_start = 1e-9
    time, clock, even, odd = demux_waves(serial, word_start=8, clock_start=clock_start)
    stream = recover_stream(time, odd, even, clock, 0.6)
    with pytest.raises(AlignmentError):
        align(stream, SENT, clock_start - 8 * UI, min_latency_ui=1.0)
    result = align(stream, SENT, clock_start - 8 * UI, min_latency_ui=1.0,
                   max_error_ratio=1.0)
    assert result.bit_errors > 0.25 * result.bits_compared


def test_align_takes_one_stream():
    stream = serial_stream(delayed(23), START)
    with pytest.raises(AlignmentError):
        align((stream, stream), SENT, START, min_latency_ui=1.0)


def test_demux_missing_output_fails():
    serial = delayed(40, count=200)
    time, clock, even, odd = demux_waves(serial, 8, 1e-9)
    del odd["q2"]
    with pytest.raises(AlignmentError):
        recover_stream(time, even, odd, clock, 0.6)


def test_demux_without_clock_fails():
    serial = delayed(40, count=200)
    time, clock, even, odd = demux_waves(serial, 8, 1e-9)
    with pytest.raises(AlignmentError):
        recover_stream(time, even, odd, np.zeros_like(clock), 0.6)


# HALF-WORDS AND VOTES

def test_half_words_interleave_data_and_edges():
    data = delayed(40, count=440, seed=3)
    edges = delayed(40, count=440, seed=8)
    time, clock, data0, data1 = demux_waves(data, word_start=8, clock_start=1e-9)
    _, _, edge0, edge1 = demux_waves(edges, word_start=8, clock_start=1e-9)
    rows = half_words(time, {"data0": data0, "data1": data1, "edge0": edge0, "edge1": edge1},
                      clock, 0.6)
    assert rows[0][0] == pytest.approx(1e-9, abs=60e-12)
    assert rows[1][0] - rows[0][0] == pytest.approx(4e-9, abs=60e-12)
    for index in (0, 1, 17):
        expected_data = sum(int(bit) << k for k, bit in enumerate(data[8 + 8 * index:16 + 8 * index]))
        expected_edge = sum(int(bit) << k for k, bit in enumerate(edges[8 + 8 * index:16 + 8 * index]))
        assert rows[index][1:] == (expected_data, expected_edge)


def test_half_words_missing_demux_fails():
    data = delayed(40, count=200)
    time, clock, data0, data1 = demux_waves(data, 8, 1e-9)
    with pytest.raises(AlignmentError, match="edge1"):
        half_words(time, {"data0": data0, "data1": data1, "edge0": data0}, clock, 0.6)


def test_votes_early_late_and_none():
    # data 0 1 1 0 with edge bits after each: e0 = 0 (matches the older bit: early),
    # e1 between equal bits (no vote), e2 = 0 (matches the newer bit: late)
    rows = [(0.0, 0b0110, 0b0000)]
    votes = alexander_votes(rows)
    assert list(votes[:3]) == [1, 0, -1]
    assert len(votes) == 7

    # the vote across two rows pairs the last bit with the next row's first
    rows = [(0.0, 0b10000000, 0b10000000), (4e-9, 0b0, 0b0)]
    votes = alexander_votes(rows)
    assert votes[7] == 1
    rows = [(0.0, 0b10000000, 0b0), (4e-9, 0b0, 0b0)]
    assert alexander_votes(rows)[7] == -1


def test_votes_of_an_empty_run_fail():
    with pytest.raises(AlignmentError):
        alexander_votes([])
