"""Alexander votes of the slice's own samplers, and the decision delay that they imply.

Every sampler's decision is read from its output just before its clock's next rising
crossing, when the latch holds the decision of the crossing before. Data and edge
decisions are merged in time, and an edge decision between two unequal data decisions
is a vote: late when it equals the data after it, early when it equals the data before.

A sampler that decides a delay d after its clock crossing votes late when the input
crossed zero before then, so every vote bounds d by the lead of the crossing over the
edge clock. The implied delay is the d that leaves the fewest votes on the wrong side,
the middle of that span of d. When one sign holds more than `split` of the votes, the
span is open or rests on a few votes, and only its bound is given.
"""

from dataclasses import dataclass

import numpy as np

from garvo import waveform
from garvo.pi_phase import crossings

READ_BEFORE = 50e-12        # decision read this long before the clock's next rising crossing
SPLIT = 0.95


class VoteError(ValueError):
    """Waveforms that give no votes, or votes out of order."""


@dataclass
class Votes:
    clock_s: np.ndarray         # edge clock crossing of each vote
    late: np.ndarray            # True where the vote says late
    before_s: np.ndarray        # data clock crossings either side
    after_s: np.ndarray


@dataclass
class Separation:
    votes: int
    late_share: float
    wrong_votes: int            # votes on the wrong side of the separation
    delay_s: float = None       # where the votes split
    minimum_s: float = None     # where nearly every vote says late
    maximum_s: float = None     # where nearly every vote says early


def finite_wave(time, values, what):
    return waveform.trace(time, values, what, VoteError, shortest=2)


def decisions(time, clock, output, level, start=0.0):
    """(rising clock crossings from start, decision at each) of one sampler."""
    time, clock = finite_wave(time, clock, "clock")
    _, output = finite_wave(time, output, "sampler output")
    edges = crossings(time, clock, level)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise VoteError(f"the clock has {edges.size} rising crossings after {start * 1e9:g} ns")
    read = edges[1:] - READ_BEFORE
    if np.any(read <= edges[:-1]):
        raise VoteError("clock crossings closer than the read time")
    return edges[:-1], (np.interp(read, time, output) > level).astype(int)


def alexander(data, edge):
    """Votes from the merged data and edge decisions, each a list of (times, bits)."""
    times, kinds, bits = [], [], []
    for kind, streams in ((0, data), (1, edge)):
        for clock_s, values in streams:
            clock_s = np.asarray(clock_s, dtype=float)
            values = np.asarray(values)
            if clock_s.shape != values.shape or not np.all(np.isin(values, (0, 1))):
                raise VoteError("decisions must be 0 or 1, one a clock crossing")
            times.append(clock_s)
            kinds.append(np.full(clock_s.size, kind))
            bits.append(values)
    times = np.concatenate(times)
    order = np.argsort(times, kind="stable")
    times, kinds, bits = times[order], np.concatenate(kinds)[order], np.concatenate(bits)[order]

    # whole data-edge-data triples only
    data_at = np.nonzero(kinds == 0)[0]
    if data_at.size < 2:
        raise VoteError("fewer than two data decisions")
    times, kinds, bits = (array[data_at[0]:data_at[-1] + 1] for array in (times, kinds, bits))
    if np.any(kinds[0::2] != 0) or np.any(kinds[1::2] != 1):
        bad = int(np.nonzero(kinds != np.arange(kinds.size) % 2)[0][0])
        raise VoteError(f"data and edge decisions do not alternate at {times[bad] * 1e9:.3f} ns")
    before, edge_bits, after = bits[0:-1:2], bits[1::2], bits[2::2]
    voting = before != after
    return Votes(clock_s=times[1::2][voting], late=(edge_bits == after)[voting],
                 before_s=times[0:-1:2][voting], after_s=times[2::2][voting])


def crossing_leads(time, signal, votes):
    """Zero crossing of signal nearest each vote's edge clock, between its data clocks,
    less the edge clock crossing (s)."""
    time, signal = finite_wave(time, signal, "sampler input")
    zeros = np.sort(np.concatenate([crossings(time, signal, 0.0),
                                    crossings(time, signal, 0.0, rising=False)]))
    leads = np.empty(votes.clock_s.size)
    for k, (clock, low, high) in enumerate(zip(votes.clock_s, votes.before_s, votes.after_s)):
        inside = zeros[(zeros > low) & (zeros < high)]
        if inside.size == 0:
            raise VoteError(f"no crossing of the sampler input between the data decisions "
                            f"at {low * 1e9:.3f} and {high * 1e9:.3f} ns")
        leads[k] = inside[np.argmin(np.abs(inside - clock))] - clock
    return leads


def implied_delay(leads, late, split=SPLIT):
    """Separation of late from early votes by a decision delay (see the module's text)."""
    leads = np.asarray(leads, dtype=float)
    late = np.asarray(late)
    if leads.ndim != 1 or leads.size == 0 or leads.shape != late.shape:
        raise VoteError("leads and votes must be non-empty and of equal length")
    if not np.all(np.isfinite(leads)) or late.dtype != bool:
        raise VoteError("leads must be finite and votes True (late) or False (early)")
    order = np.argsort(leads, kind="stable")
    x, wrong_late = leads[order], late[order]

    # gap i lies between x[i-1] and x[i]; a delay there leaves late votes at or after
    # i and early votes before i on the wrong side
    late_after = np.concatenate([np.cumsum(wrong_late[::-1])[::-1], [0]])
    early_before = np.concatenate([[0], np.cumsum(~wrong_late)])
    errors = late_after + early_before
    best = np.nonzero(errors == errors.min())[0]
    low = x[best[0] - 1] if best[0] > 0 else -np.inf
    high = x[best[-1]] if best[-1] < x.size else np.inf

    share = float(np.mean(late))
    result = Separation(votes=int(x.size), late_share=share, wrong_votes=int(errors.min()))
    if share > split or (np.isinf(high) and np.isfinite(low)):
        result.minimum_s = float(low)
    elif 1 - share > split or (np.isinf(low) and np.isfinite(high)):
        result.maximum_s = float(high)
    else:
        result.delay_s = float((low + high) / 2)
    if not all(value is None or np.isfinite(value)
               for value in (result.delay_s, result.minimum_s, result.maximum_s)):
        raise VoteError("the votes bound the delay on neither side")
    return result
