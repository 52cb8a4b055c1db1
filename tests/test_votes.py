"""Known answers for the Alexander votes and the decision delay that they imply."""

import numpy as np
import pytest

from garvo import votes

PS = 1e-12


def separation_of(delay, leads, flip=()):
    leads = np.asarray(leads, dtype=float)
    late = leads < delay
    late[list(flip)] = ~late[list(flip)]
    return votes.implied_delay(leads, late)


# IMPLIED DELAY

@pytest.mark.parametrize("delay", [12 * PS, -4 * PS])
def test_delay_between_the_votes(delay):
    leads = np.linspace(-20, 20, 81) * PS + delay / 2
    result = separation_of(delay, leads)
    assert result.delay_s == pytest.approx(delay, abs=0.5 * PS)
    assert result.minimum_s is None and result.maximum_s is None
    assert result.wrong_votes == 0


def test_delay_in_either_order():
    leads = np.linspace(-20, 20, 81) * PS
    late = leads < 7 * PS
    order = np.random.default_rng(3).permutation(leads.size)
    forward = votes.implied_delay(leads, late)
    shuffled = votes.implied_delay(leads[order], late[order])
    backward = votes.implied_delay(leads[::-1], late[::-1])
    assert forward.delay_s == shuffled.delay_s == backward.delay_s
    assert forward.delay_s == pytest.approx(7 * PS, abs=0.5 * PS)


def test_a_wrong_vote_is_outvoted():
    leads = np.linspace(-20, 20, 81) * PS
    result = separation_of(5 * PS, leads, flip=[10, 70])
    assert result.delay_s == pytest.approx(5 * PS, abs=0.5 * PS)
    assert result.wrong_votes == 2


def test_late_votes_give_a_lower_bound():
    leads = np.linspace(-20, 10, 61) * PS
    result = separation_of(15 * PS, leads)
    assert result.delay_s is None and result.maximum_s is None
    assert result.minimum_s == pytest.approx(10 * PS)
    assert result.late_share == 1.0


def test_early_votes_give_an_upper_bound():
    leads = np.linspace(-20, 10, 61) * PS
    result = separation_of(-30 * PS, leads)
    assert result.delay_s is None and result.minimum_s is None
    assert result.maximum_s == pytest.approx(-20 * PS)
    assert result.late_share == 0.0


def test_ninety_seven_percent_late_gives_only_a_bound():
    leads = np.linspace(-20, 20, 100) * PS
    result = separation_of(19 * PS, leads)
    assert result.late_share == pytest.approx(0.97)
    assert result.delay_s is None
    assert result.minimum_s == pytest.approx(leads[96])


@pytest.mark.parametrize("leads, late", [
    ([], []),
    ([1e-12, np.nan], [True, False]),
    ([1e-12, 2e-12], [True]),
    ([1e-12, 2e-12], [1, 0]),
])
def test_garbled_votes_fail(leads, late):
    with pytest.raises(votes.VoteError):
        votes.implied_delay(np.array(leads, dtype=float), np.array(late))


# VOTES FROM WAVEFORMS

def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, 1.2, 0.0)


def test_decisions_read_before_the_next_edge():
    time = np.arange(0, 10e-9, 5 * PS)
    clock = square(time, 1e-9, 0.2e-9)
    output = np.where(time < 3.5e-9, 0.0, 1.2)
    edges, bits = votes.decisions(time, clock, output, 0.6, start=1e-9)
    assert edges[0] == pytest.approx(1.2e-9, abs=5 * PS)
    # the decision of the edge at 3.2 ns is read just before 4.2 ns
    assert list(bits[:4]) == [0, 0, 1, 1]


def test_decisions_fail_on_a_stopped_clock():
    time = np.arange(0, 5e-9, 5 * PS)
    with pytest.raises(votes.VoteError):
        votes.decisions(time, np.zeros_like(time), np.zeros_like(time), 0.6)


def test_alexander_late_and_early():
    data = [(np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9, np.array([0, 1, 1, 0]))]
    edge = [(np.array([0.5, 1.5, 2.5]) * 1e-9, np.array([1, 1, 1]))]
    found = votes.alexander(data, edge)
    # 0 -> 1 with edge 1 is late; 1 -> 1 no vote; 1 -> 0 with edge 1 is early
    assert list(found.late) == [True, False]
    assert found.clock_s == pytest.approx([0.5e-9, 2.5e-9])
    assert found.before_s == pytest.approx([0.0, 2.0e-9])


def test_alexander_fails_out_of_order():
    data = [(np.array([0.0, 1.0, 2.0]) * 1e-9, np.array([0, 1, 0]))]
    edge = [(np.array([0.5, 0.7]) * 1e-9, np.array([1, 1]))]
    with pytest.raises(votes.VoteError):
        votes.alexander(data, edge)


def test_crossing_leads_nearest_crossing():
    time = np.arange(0, 3e-9, 1 * PS)
    signal = np.sin(2 * np.pi * (time - 0.52e-9) / 2e-9)   # zero at 0.52 and 1.52 ns
    found = votes.Votes(clock_s=np.array([0.5e-9, 1.55e-9]), late=np.array([True, False]),
                        before_s=np.array([0.0, 1.0e-9]), after_s=np.array([1.0e-9, 2.0e-9]))
    leads = votes.crossing_leads(time, signal, found)
    assert leads == pytest.approx([20 * PS, -30 * PS], abs=0.1 * PS)


def test_crossing_leads_fail_without_a_crossing():
    time = np.arange(0, 3e-9, 1 * PS)
    found = votes.Votes(clock_s=np.array([0.5e-9]), late=np.array([True]),
                        before_s=np.array([0.0]), after_s=np.array([1.0e-9]))
    with pytest.raises(votes.VoteError):
        votes.crossing_leads(time, np.ones_like(time), found)
