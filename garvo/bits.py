"""Received bit stream from the data demultiplexers, and its alignment with the sent bits.

Each data demultiplexer presents a 4-bit word (q0 oldest, q3 newest) on every rising
edge of clk250. The words are read in the middle of their 4 ns hold and interleaved
into a serial stream of 8 bits per word. The demultiplexer fed by the 0 deg sampler
(data0) holds the even bits and comes first, as in the logic's half-word. The other
order is never tried, so a slice that delivers its bits swapped shows errors.

Every received bit carries the time of the clk250 edge that presented its word. The
latency of a bit is that time less the start of the same bit at the source, in UI, and
the reported latency is the worst bit of the word (its oldest). PRBS7 repeats every 127
bits, so latencies L and L + 127 can match equally well. The search therefore covers at
most 127 consecutive offsets, starting at a minimum physical latency. The default
minimum of 8 UI holds because a word cannot be presented before its eight bits have
arrived. A latency below the minimum shows up 127 UI later.
"""

from dataclasses import dataclass

import numpy as np

UI = 500e-12
PRBS7_PERIOD = 127


class AlignmentError(ValueError):
    """No usable stream, or no offset matches the sent bits well enough."""


@dataclass
class Stream:
    bits: np.ndarray        # serial order, oldest first, uint8
    times: np.ndarray       # clk250 edge that presented each bit's word (s)
    order: str = "serial"


@dataclass
class Alignment:
    bits_compared: int
    bit_errors: int
    latency_ui: float       # worst bit, source bit start to word edge
    offset: int             # received[j] is compared with sent[j - offset]
    order: str
    error_positions: np.ndarray   # sent indices of the errors


def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or clock.shape != time.shape or time.size < 2:
        raise AlignmentError("clock and time must be 1-D arrays of equal length")
    if not np.all(np.isfinite(clock)) or not np.all(np.isfinite(time)):
        raise AlignmentError("clock or time holds non-finite values")
    index = np.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _word_samples(time, demux, name, sample_times, threshold):
    keys = ("q0", "q1", "q2", "q3")
    missing = [key for key in keys if key not in demux]
    if missing:
        raise AlignmentError(f"{name} demux lacks {', '.join(missing)}")
    columns = []
    for key in keys:
        wave = np.asarray(demux[key], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise AlignmentError(f"{name} {key} must be finite and as long as time")
        columns.append(np.interp(sample_times, time, wave) > threshold)
    return np.array(columns, dtype=np.uint8).T


def _word_edges(time, clk250, threshold):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise AlignmentError("time must be a monotonic 1-D array")
    edges = rising_edges(time, clk250, threshold)
    if edges.size < 2:
        raise AlignmentError(f"clk250 has {edges.size} rising edges through {threshold} V")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + period / 2 <= time[-1]]
    return time, edges, edges + period / 2


def _interleave(first, second):
    words = np.empty((len(first), 8), dtype=np.uint8)
    words[:, 0::2] = first
    words[:, 1::2] = second
    return words


def half_words(time, demuxes, clk250, threshold):
    """Rows (clk250 edge time, data_half, edge_half), one a clk250 rising edge.

    demuxes maps data0, data1, edge0 and edge1 to {"q0".."q3": waveform}. Bit 2k of
    data_half is data0 q{k} and bit 2k+1 is data1 q{k}; edge_half takes edge0 and edge1
    the same way. Bit 0 is the oldest.
    """
    time, edges, sample_times = _word_edges(time, clk250, threshold)
    samples = {name: _word_samples(time, demuxes.get(name, {}), name, sample_times, threshold)
               for name in ("data0", "data1", "edge0", "edge1")}
    weights = 1 << np.arange(8)
    data = _interleave(samples["data0"], samples["data1"]) @ weights
    edge = _interleave(samples["edge0"], samples["edge1"]) @ weights
    return [(float(at), int(d), int(e)) for at, d, e in zip(edges, data, edge)]


def recover_stream(time, data0, data1, clk250, threshold):
    """The serial Stream of the data demultiplexer words, data0 at even positions.

    data0 and data1 map "q0".."q3" to waveforms of the demultiplexers fed by the 0 deg
    and the 180 deg data samplers. Words are read half a clk250 period after each
    rising edge; an edge whose hold runs past the data is dropped.
    """
    time, edges, sample_times = _word_edges(time, clk250, threshold)
    words = _interleave(_word_samples(time, data0, "data0", sample_times, threshold),
                        _word_samples(time, data1, "data1", sample_times, threshold))
    return Stream(words.reshape(-1), np.repeat(edges, 8), "data0 first")


def serial_stream(bits, start, ui=UI):
    """A Stream whose bit j is presented at start + j*ui, for bit-level cases."""
    bits = np.asarray(bits, dtype=np.uint8)
    return Stream(bits, start + ui * np.arange(len(bits)), "serial")


def _check_bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise AlignmentError(f"{what} stream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise AlignmentError(f"{what} stream holds values other than 0 and 1")
    if np.all(bits == bits[0]):
        raise AlignmentError(f"{what} stream is constant {bits[0]}")
    return bits.astype(np.uint8)


def _best_offset(stream, sent, sent_start, ui, min_latency_ui, max_latency_ui, settle_bits,
                 min_compared):
    received = _check_bits(stream.bits, "received")
    times = np.asarray(stream.times, dtype=float)
    if times.shape != received.shape or not np.all(np.isfinite(times)):
        raise AlignmentError("received times must be finite and one per bit")

    base = (times - sent_start) / ui - np.arange(len(received))
    worst = float(np.max(base))
    first = int(np.ceil(min_latency_ui - worst - 1e-9))
    last = int(np.floor(max_latency_ui - worst + 1e-9))

    best = None
    for offset in range(first, last + 1):
        low = max(0, settle_bits + offset)
        high = min(len(received), len(sent) + offset)
        if high - low < min_compared:
            continue
        wrong = received[low:high] != sent[low - offset:high - offset]
        compared = high - low
        errors = int(np.count_nonzero(wrong))
        if best is None or errors * best[1] < best[0] * compared:
            positions = np.nonzero(wrong)[0] + low - offset
            best = (errors, compared, offset, positions)
    if best is None:
        return None
    errors, compared, offset, positions = best
    low = max(0, settle_bits + offset)
    high = min(len(received), len(sent) + offset)
    latency = float(np.max(base[low:high])) + offset
    return Alignment(compared, errors, latency, offset, stream.order, positions)


def align(stream, sent, sent_start, ui=UI, min_latency_ui=8.0, max_latency_ui=None,
          settle_bits=64, max_error_ratio=0.1, min_compared=1, period=PRBS7_PERIOD):
    """Best alignment of a received Stream with the sent bits.

    Every integer offset whose worst-bit latency lies in [min_latency_ui, max_latency_ui]
    is tried (default maximum: 126 UI above the minimum, one PRBS7 period). Sent bits
    before settle_bits are not compared, nor are sent bits still in flight at the end.
    The lowest error ratio wins, and on a tie the smaller latency.
    Raises AlignmentError on an empty or constant stream, a window wider than period,
    or a best error ratio above max_error_ratio.
    """
    if not isinstance(stream, Stream):
        raise AlignmentError("align takes one Stream")
    sent = _check_bits(sent, "sent")
    if max_latency_ui is None:
        max_latency_ui = min_latency_ui + (period - 1 if period else 0)
    if max_latency_ui < min_latency_ui:
        raise AlignmentError("max_latency_ui is below min_latency_ui")
    if period and max_latency_ui - min_latency_ui > period - 1 + 1e-9:
        raise AlignmentError(f"latency window wider than the {period}-bit pattern period")
    if settle_bits < 0 or min_compared < 1:
        raise AlignmentError("settle_bits must be >= 0 and min_compared >= 1")

    best = _best_offset(stream, sent, sent_start, ui, min_latency_ui, max_latency_ui,
                        settle_bits, min_compared)
    if best is None:
        raise AlignmentError(f"no offset with latency {min_latency_ui}..{max_latency_ui} UI"
                             f" leaves {min_compared} bits to compare")
    ratio = best.bit_errors / best.bits_compared
    if ratio > max_error_ratio:
        raise AlignmentError(f"best alignment ({best.order}, latency {best.latency_ui:.2f} UI)"
                             f" has {best.bit_errors} errors in {best.bits_compared} bits")
    return best


def alexander_votes(rows):
    """Vote of every data pair of a run of half-word rows: +1 early, -1 late, 0 none.

    Vote j pairs data bits j and j+1 of the run with edge bit j, so a run of n rows
    gives 8n - 1 votes.
    """
    if len(rows) == 0:
        raise AlignmentError("no half-words")
    data = np.array([[(row[1] >> bit) & 1 for bit in range(8)] for row in rows]).reshape(-1)
    edge = np.array([[(row[2] >> bit) & 1 for bit in range(8)] for row in rows]).reshape(-1)
    before, after, between = data[:-1], data[1:], edge[:-1]
    return np.where(before == after, 0, np.where(between == before, 1, -1))
