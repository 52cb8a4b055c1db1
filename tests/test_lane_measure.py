"""Known answers for the lane bench's own measurements."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from garvo import eye, prbs, waveform  # noqa: E402

UI = lane.UI


def test_crossings_of_a_sine():
    time = np.linspace(0.1e-9, 1.9e-9, 18001)
    values = np.sin(2 * np.pi * 1e9 * time)
    rising = lane.crossings(time, values, 0.0)
    falling = lane.crossings(time, values, 0.0, rising=False)
    assert rising == pytest.approx([1e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.2, 0.0])
    assert lane.crossings(time, values, 0.6) == pytest.approx([0.5])
    assert lane.crossings(time, values, 0.6, rising=False) == pytest.approx([1.5])


def test_wrap_into_half_a_period():
    assert lane.wrap(0.9, 1.0) == pytest.approx(-0.1)
    assert lane.wrap(0.4, 1.0) == pytest.approx(0.4)
    assert lane.wrap(-0.6, 1.0) == pytest.approx(0.4)


def nrz(bits, delay, rise, step=UI / 64):
    time = np.arange(0, (len(bits) + 4) * UI, step)
    levels = np.where(np.asarray(bits) == 1, 0.15, -0.15)
    index = np.clip(np.floor((time - delay) / UI).astype(int), 0, len(bits) - 1)
    wave = levels[index]
    # linear edges centred on the bit boundaries
    kernel = max(1, int(round(rise / step)))
    wave = np.convolve(wave, np.ones(kernel) / kernel, mode="same")
    return time, wave


def test_eye_centre_half_a_ui_from_the_crossing():
    bits = prbs.prbs7(200)
    delay = 137e-12
    time, wave = nrz(bits, delay, 150e-12)
    opening = eye.measure_eye(time, wave, bits, 0.0, settle_bits=16)
    centre = lane.eye_centre(opening)
    assert lane.wrap(centre - (delay + UI / 2), UI) == pytest.approx(0.0, abs=UI / 32)


def test_eye_centre_follows_a_later_delay():
    bits = prbs.prbs7(200)
    early = lane.eye_centre(eye.measure_eye(*nrz(bits, 100e-12, 150e-12), bits, 0.0,
                                            settle_bits=16))
    late = lane.eye_centre(eye.measure_eye(*nrz(bits, 300e-12, 150e-12), bits, 0.0,
                                           settle_bits=16))
    assert lane.wrap(late - early, UI) == pytest.approx(200e-12, abs=UI / 32)


def test_measure_fails_without_the_supply_current(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text("time v(clk250)\n0 0\n1e-9 1.2\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(clk250)", "i(vdd)"])


# CLOCK CHECKS

def square(start, period=1e-9, duty=0.5, stop=40e-9, step=5e-12, vdd=1.2, edge=40e-12):
    """A clock that is low until start and then runs with the given duty and linear edges."""
    times, levels = [0.0], [0.0]
    for rise in np.arange(start, stop, period):
        times += [rise, rise + edge, rise + duty * period, rise + duty * period + edge]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0, stop, step)
    return time, np.interp(time, times, levels)


def test_clock_cycles_known_duty():
    time, clock = square(2e-9, duty=0.4)
    cycles = lane.clock_cycles(time, clock, 0.6)
    assert cycles[0, 0] == pytest.approx(2.02e-9, abs=1e-13)
    assert np.allclose(cycles[:, 1], 1e-9, atol=1e-13)
    assert np.allclose(cycles[:, 2], 0.4, atol=1e-4)
    later = lane.clock_cycles(time, clock, 0.6, start=10.5e-9)
    assert later[0, 0] == pytest.approx(11.02e-9, abs=1e-13)


def test_glitch_fails_the_settling_check():
    time, clock = square(0.0)
    clock[(time > 20.2e-9) & (time < 20.25e-9)] = 0.0
    lane.check_settled("clk_d", time, clock, 0.6, 21e-9, 40e-9)
    with pytest.raises(lane.ClockError, match="period"):
        lane.check_settled("clk_d", time, clock, 0.6, 5e-9, 40e-9)


def test_running_by_the_release():
    time, clock = square(2e-9)
    lane.check_running(time, clock, 0.6, 8e-9)
    # a clock that starts late gives too few cycles
    time, clock = square(12e-9)
    with pytest.raises(lane.ClockError, match="fewer than"):
        lane.check_running(time, clock, 0.6, 14e-9)


@pytest.mark.parametrize("duty, good", [(0.515, True), (0.53, False), (0.47, False)])
def test_running_needs_duty_within_two_percent(duty, good):
    time, clock = square(2e-9, duty=duty)
    if good:
        lane.check_running(time, clock, 0.6, 10e-9)
    else:
        with pytest.raises(lane.ClockError, match="duty"):
            lane.check_running(time, clock, 0.6, 10e-9)


def settling(late_duty, settle_at, stop=40e-9):
    """A clock at late_duty until settle_at and at 50% after."""
    time, early = square(0.0, duty=late_duty, stop=stop)
    _, good = square(0.0, stop=stop)
    return time, np.where(time < settle_at, early, good)


def test_settled_after_start_returns_worst_duty():
    time, clock = settling(0.4, 10e-9)
    error = lane.check_settled("clk_d", time, clock, 0.6, 10e-9, 40e-9)
    assert error == pytest.approx(0.0, abs=0.01)
    with pytest.raises(lane.ClockError, match="not settled"):
        lane.check_settled("clk_d", time, clock, 0.6, 5e-9, 40e-9)


def test_settled_fails_on_a_stopped_clock():
    time, clock = square(0.0, stop=40e-9)
    clock[time > 25e-9] = 0.0
    with pytest.raises(lane.ClockError, match="fewer than"):
        lane.check_settled("clk_db", time, clock, 0.6, 5e-9, 40e-9)


def test_edge_delays_known_and_swapped():
    first = np.arange(40) * 1e-9
    second = first + 0.25e-9
    delays = lane.edge_delays(first, second, 2e-9, 38e-9)
    assert np.allclose(delays, 0.25e-9)
    # swapped, the other clock leads by a quarter, so the next edge is three quarters on
    delays = lane.edge_delays(second, first, 2e-9, 38e-9)
    assert np.allclose(delays, 0.75e-9)


def test_edge_delays_missing_edge_fails():
    first = np.arange(40) * 1e-9
    second = np.delete(first + 0.5e-9, 20)
    with pytest.raises(lane.ClockError, match="misses"):
        lane.edge_delays(first, second, 2e-9, 38e-9)
    with pytest.raises(lane.ClockError):
        lane.edge_delays(first, second[:5], 2e-9, 38e-9)


@pytest.mark.parametrize("values", [[490e-12, 500e-12, 512e-12], [512e-12, 500e-12, 490e-12]])
def test_worst_in_both_orders(values):
    assert lane.worst(values, 500e-12) == pytest.approx(512e-12)
    assert lane.worst([-v for v in values], -500e-12) == pytest.approx(-512e-12)


# RUSAGE

RUSAGE_LOG = """Total iterations = 2131
Transient iterations = 2128
Transient timepoints = 1065
Accepted timepoints = 1065
Rejected timepoints = 3
Total analysis time (seconds) = 12.5
Transient load time = 10.25
"""


def test_rusage_figures():
    figures = lane.rusage_figures(RUSAGE_LOG)
    assert figures == {"analysis_s": 12.5, "points": 1065, "rejected": 3, "iterations": 2128,
                       "load_s": 10.25}


@pytest.mark.parametrize("text", ["", RUSAGE_LOG.replace("Total analysis", "Total elapsed"),
                                  RUSAGE_LOG.replace("= 12.5", "= 0")])
def test_rusage_missing_or_empty_fails(text):
    with pytest.raises(RuntimeError):
        lane.rusage_figures(text)


def test_trim_pins_offset_binary():
    pins = lane.trim_pins((32, 31, 0, 63)).splitlines()
    assert len(pins) == 24
    assert pins[0] == "vtd05 trim_d0_5 0 {vdd}"
    assert all(line.endswith(" 0") for line in pins[1:6])
    assert all(line.endswith(" {vdd}") == (index > 0) for index, line in enumerate(pins[6:12]))
    assert all(line.endswith(" 0") for line in pins[12:18])
    assert all(line.endswith(" {vdd}") for line in pins[18:24])
    with pytest.raises(ValueError):
        lane.trim_pins((64, 32, 32, 32))


# LOGIC RESULTS

def test_read_trained(tmp_path):
    path = tmp_path / "train.json"
    path.write_text('{"code": 52, "code_gray": 46, "cal_failed": [],'
                    ' "trims": {"d0": 31, "d1": 30, "e0": 33, "e1": 32}}')
    assert lane.read_trained(path) == (52, (31, 30, 33, 32))


@pytest.mark.parametrize("text", ['{"code": 52, "cal_failed": [], "trims": {"d0": 31}}',
                                  '{"code": 64, "cal_failed": [], "trims": {"d0": 1, "d1": 1,'
                                  ' "e0": 1, "e1": 1}}',
                                  '{"code": 5, "cal_failed": ["e1"], "trims": {"d0": 1, "d1": 1,'
                                  ' "e0": 1, "e1": 1}}',
                                  '{"code": 5, "trims"', ""])
def test_bad_training_fails(tmp_path, text):
    path = tmp_path / "train.json"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        lane.read_trained(path)


def test_missing_training_fails(tmp_path):
    with pytest.raises(RuntimeError):
        lane.read_trained(tmp_path / "absent.json")


ROWS = [(4e-9 * index, (17 * index) % 256, (5 * index) % 256) for index in range(10)]


def replayed_words(pairs):
    return {"words": [{"edge": index, "rows": [older, older + 1], "time_s": ROWS[older + 1][0] + 2e-9,
                       "word": ROWS[older][1] | ROWS[older + 1][1] << 8}
                      for index, older in enumerate(pairs)]}


def test_replayed_words_match_their_half_words():
    lane.check_words(replayed_words([0, 2, 4]), ROWS)
    garbled = replayed_words([0, 2, 4])
    garbled["words"][1]["word"] ^= 0x0100
    with pytest.raises(RuntimeError, match="half-words give"):
        lane.check_words(garbled, ROWS)
    swapped = replayed_words([0])
    swapped["words"][0]["word"] = ROWS[1][1] | ROWS[0][1] << 8
    with pytest.raises(RuntimeError):
        lane.check_words(swapped, ROWS)
    with pytest.raises(RuntimeError):
        lane.check_words({"words": []}, ROWS)


def test_word_latency_known_answer():
    # row r holds received bits 8r..8r+7; with offset 3, its bit 0 is sent bit 8r - 3,
    # which left the source at (8r - 3) UI; the word appears 2 ns after its newer row
    words = replayed_words([2, 4, 6])["words"]
    latency, count = lane.word_latency(words, offset=3, sent_count=381, settle_bits=0,
                                       pad_delay_ui=1.5)
    assert count == 3
    # (4 ns (r + 1) + 2 ns) / UI - (8r - 3) - 1.5 = 8r + 8 + 4 - 8r + 3 - 1.5 = 13.5 UI
    assert latency == pytest.approx(13.5)


@pytest.mark.parametrize("late", [0, 2])
def test_word_latency_takes_the_worst_in_either_order(late):
    words = replayed_words([2, 4, 6])["words"]
    words[late]["time_s"] += 1e-9
    latency, _ = lane.word_latency(words, 3, 381, 0, 0.0)
    assert latency == pytest.approx(15.0 + 2.0)


def test_word_latency_skips_settling_and_fails_without_words():
    words = replayed_words([2, 4, 6])["words"]
    _, count = lane.word_latency(words, 3, 381, settle_bits=20, pad_delay_ui=0.0)
    assert count == 2
    with pytest.raises(RuntimeError):
        lane.word_latency(words, 3, 381, settle_bits=200, pad_delay_ui=0.0)


def clock_table(delays, stop=40e-9):
    table = {}
    for name, delay in delays.items():
        time, wave = square(0.5e-9 + delay, stop=stop)
        table["time"] = time
        table[f"v(xs.{name})"] = wave
    return table


def test_clock_figures_known_spacing():
    table = clock_table({"clk_d": 0.0, "clk_db": 0.5e-9, "clk_e": 0.25e-9, "clk_eb": 0.75e-9})
    figures, clk_d = lane.clock_figures(table, 1.2, 20e-9, 40e-9)
    assert figures["clk_d_to_e_ps"] == pytest.approx(250, abs=0.1)
    assert figures["clk_d_to_db_ps"] == pytest.approx(500, abs=0.1)
    assert figures["clk_d_to_db_worst_ps"] == pytest.approx(500, abs=0.1)
    assert figures["clk_duty_error_worst_pct"] < 0.1


def test_clock_figures_swapped_edge_clocks():
    table = clock_table({"clk_d": 0.0, "clk_db": 0.5e-9, "clk_e": 0.75e-9, "clk_eb": 0.25e-9})
    figures, _ = lane.clock_figures(table, 1.2, 20e-9, 40e-9)
    assert figures["clk_d_to_e_ps"] == pytest.approx(750, abs=0.1)


def test_clock_figures_fail_on_a_stopped_clock():
    table = clock_table({"clk_d": 0.0, "clk_db": 0.5e-9, "clk_e": 0.25e-9, "clk_eb": 0.75e-9})
    table["v(xs.clk_eb)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.ClockError):
        lane.clock_figures(table, 1.2, 20e-9, 40e-9)


@pytest.mark.parametrize("corner, asked, wanted", [
    ("tt", None, True), ("slow", None, False), ("fast", None, False),
    ("slow", "1", True), ("fast", "0", False), (None, None, False)])
def test_edge_vote_lanes_at_tt_or_when_asked(monkeypatch, corner, asked, wanted):
    for name, value in (("SIGNOFF_CORNER", corner), ("LANE_EDGE_VOTES", asked)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert lane.edge_votes_wanted() is wanted
