"""Known answers for the logic bench's parsing and its own measurements."""

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import harness  # noqa: E402
from model.params import CornerParams  # noqa: E402
from model.slice import Slice  # noqa: E402

# benches/ holds a model.py of its own, so the bench script is loaded by its path
_spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

_spec = importlib.util.spec_from_file_location("replay_train", ROOT / "tests" / "logic" / "train.py")
train = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(train)

CASES = ROOT / "tests" / "cases" / "logic"


# RESULTS AND RECORDS

def test_figures_from_good_files():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    assert status["lock"] == "failed"
    assert status["freeze"] == "passed"
    values = logic.figures(status, records)
    assert values == {"failures": 3, "cases": 18, "beyond_trim_reported": 1, "slip_pairs_locked": 1,
                      "cal_words": 1816, "slip_words_jitter": 320, "slip_words_offset": 32,
                      "settled_words": 904, "settled_words_step": 2048,
                      "lock_polls_100khz": 48, "polls_100khz": 48, "lock_polls_300khz": 47,
                      "polls_300khz": 48,
                      "jtol_uipp_0p1mhz": 8.0, "jtol_uipp_0p3mhz": 2.25, "jtol_uipp_1mhz": 0.875,
                      "jtol_uipp_3mhz": 0.625, "jtol_uipp_10mhz": 0.5, "jtol_bits": 39984,
                      "jtol_at_bound": ["jtol_uipp_0p1mhz"]}


# JITTER TOLERANCE SWEEP

def test_tolerance_names_follow_the_model():
    from model import cdr
    names = tuple(cdr.frequency_name(frequency) for frequency in cdr.JTOL_FREQUENCIES_HZ)
    assert logic.JTOL_FIGURES == names
    assert logic.CASES[-1] == logic.JTOL_CASE


def test_tolerance_printed(tmp_path, monkeypatch, capsys):
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    monkeypatch.setattr(logic, "PARAMS_TT", CASES / "params_small.json")
    monkeypatch.setattr(logic, "work_folder", lambda name: tmp_path)
    monkeypatch.setattr(logic, "simulate", lambda *arguments: CASES / "results_good.xml")
    monkeypatch.setattr(logic, "read_results", lambda path: status)
    monkeypatch.setattr(logic, "read_records", lambda path: records)
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    logic.run_bench()
    printed = capsys.readouterr().out.splitlines()
    assert "jtol_uipp_1mhz = 0.875" in printed
    assert "jtol_uipp_10mhz = 0.5" in printed
    assert "jtol_bits = 39984" in printed
    assert "lock_polls_300khz = 47" in printed and "polls_300khz = 48" in printed
    assert "settled_words = 904" in printed
    assert "jtol_uipp_0p1mhz passes at the sweep's bound, so the bound is printed" in printed


@pytest.mark.parametrize("key, value", [
    ("jtol_uipp_1mhz", None),
    ("jtol_uipp_1mhz", "0.9"),
    ("jtol_uipp_3mhz", float("nan")),
    ("jtol_uipp_10mhz", -0.5),
    ("jtol_uipp_0p3mhz", True),
    ("jtol_bits", -1),
    ("jtol_bits", 4e4),
    ("jtol_bits", None),
    ("jtol_at_bound", "jtol_uipp_0p1mhz"),
    ("jtol_at_bound", ["jtol_uipp_2mhz"]),
])
def test_garbled_tolerance_fails(key, value):
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    records[logic.JTOL_CASE][key] = value
    with pytest.raises(logic.BenchError, match=key):
        logic.figures(status, records)


def test_missing_tolerance_fails():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    del records[logic.JTOL_CASE]["jtol_uipp_0p1mhz"]
    with pytest.raises(logic.BenchError, match="jtol_uipp_0p1mhz"):
        logic.figures(status, records)
    del records[logic.JTOL_CASE]
    with pytest.raises(logic.BenchError, match=logic.JTOL_CASE):
        logic.figures(status, records)


@pytest.mark.parametrize("first, last", [(3, 0), (0, 3)])
def test_worst_slip_pairs_in_either_order(first, last):
    records = logic.read_records(CASES / "checks_good.jsonl")
    for name in logic.LOCKED_CASES:
        records[name]["slip_pairs_locked"] = 0
    records[logic.LOCKED_CASES[0]]["slip_pairs_locked"] = first
    records[logic.LOCKED_CASES[-1]]["slip_pairs_locked"] = last
    assert logic.margins(records)["slip_pairs_locked"] == 3


@pytest.mark.parametrize("name, key, value", [
    ("slow_jitter_100khz", "lock_polls_100khz", None),
    ("slow_jitter_100khz", "lock_polls_100khz", 49),
    ("slow_jitter_300khz", "polls_300khz", 0),
    ("slow_jitter_300khz", "polls_300khz", "48"),
    ("slow_jitter_300khz", "lock_polls_300khz", -1),
    ("slow_jitter_100khz", "polls_100khz", True),
])
def test_bad_poll_counts_fail(name, key, value):
    records = logic.read_records(CASES / "checks_good.jsonl")
    records[name][key] = value
    with pytest.raises(logic.BenchError, match=name):
        logic.polls(records)


@pytest.mark.parametrize("name, key", [("slow_jitter_100khz", "polls_100khz"),
                                       ("slow_jitter_300khz", "lock_polls_300khz")])
def test_missing_poll_counts_fail(name, key):
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    del records[name][key]
    with pytest.raises(logic.BenchError, match=key):
        logic.figures(status, records)


def test_slip_time_not_measured_is_left_out():
    records = logic.read_records(CASES / "checks_good.jsonl")
    records["loss_of_lock"]["slip_words_offset"] = None
    values = logic.margins(records)
    assert "slip_words_offset" not in values and values["slip_words_jitter"] == 320


@pytest.mark.parametrize("name, key, value", [
    ("freeze", "slip_pairs_locked", None),
    ("lock", "slip_pairs_locked", "0"),
    ("calibration", "cal_words", -1),
    ("loss_of_lock", "slip_words_jitter", True),
])
def test_bad_margin_figures_fail(name, key, value):
    records = logic.read_records(CASES / "checks_good.jsonl")
    records[name][key] = value
    with pytest.raises(logic.BenchError, match=name):
        logic.margins(records)


@pytest.mark.parametrize("name, key", [("sinusoidal_jitter", "slip_pairs_locked"),
                                       ("calibration", "cal_words"),
                                       ("loss_of_lock", "slip_words_offset"),
                                       ("settled", "settled_words")])
def test_missing_margin_figures_fail(name, key):
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    del records[name][key]
    with pytest.raises(logic.BenchError, match=key):
        logic.figures(status, records)


@pytest.mark.parametrize("name", ["results_garbled.xml", "missing.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_results(CASES / name)


@pytest.mark.parametrize("name", ["checks_garbled.jsonl", "missing.jsonl"])
def test_unreadable_records_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_records(CASES / name)


def test_case_that_errors_is_a_crash():
    status = logic.read_results(CASES / "results_error.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    with pytest.raises(logic.BenchError, match="phase_step"):
        logic.figures(status, records)


def test_unfinished_record_is_a_crash():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_crashed.jsonl")
    with pytest.raises(logic.BenchError, match="freeze"):
        logic.figures(status, records)


def test_failed_case_without_failed_checks_is_a_crash():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    records["lock"]["failed"] = 0
    with pytest.raises(logic.BenchError, match="lock"):
        logic.figures(status, records)


def test_missing_case_fails():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    del status["override_walk"]
    with pytest.raises(logic.BenchError, match="override_walk"):
        logic.figures(status, records)


def test_missing_beyond_trim_figure_fails():
    status = logic.read_results(CASES / "results_good.xml")
    records = logic.read_records(CASES / "checks_good.jsonl")
    del records["calibration_beyond_trim"]["beyond_trim_reported"]
    with pytest.raises(logic.BenchError, match="beyond_trim"):
        logic.figures(status, records)


# RESET TEST OUTPUT

def test_unknown_outputs_parsed():
    assert logic.parse_unknown_outputs("start\nunknown_outputs = 0\n", 0) == 0
    assert logic.parse_unknown_outputs("unknown_outputs = 12\n", 1) == 12


@pytest.mark.parametrize("text, code", [
    ("", 2),
    ("unknown_outputs = 0\nunknown_outputs = 0\n", 0),
    ("unknown_outputs = none\n", 0),
    ("unknown_outputs = 0\n", 2),
])
def test_bad_reset_output_fails(text, code):
    with pytest.raises(logic.BenchError):
        logic.parse_unknown_outputs(text, code)


# RECORDED HALF-WORDS

def test_halfwords_read():
    rows = logic.read_halfwords(CASES / "halfwords_good.csv")
    assert rows == [[1.0e-8, 129, 1], [1.4e-8, 96, 255], [1.8e-8, 0, 7]]


@pytest.mark.parametrize("name", ["halfwords_garbled.csv", "halfwords_wide.csv",
                                  "halfwords_no_header.csv", "halfwords_time_back.csv",
                                  "missing.csv"])
def test_bad_halfwords_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_halfwords(CASES / name)


# REPLAY TIMING

def test_replayed_word_takes_the_edge_after_the_newest_row():
    # uneven rows, so that a wrong row or spacing moves the answer
    rows = [[10e-9, 0, 0], [14e-9, 0, 0], [19e-9, 0, 0]]
    assert train.edge_time(rows, 0) == pytest.approx(12e-9, abs=1e-15)
    assert train.edge_time(rows, 1) == pytest.approx(16e-9, abs=1e-15)
    assert train.edge_time(rows, 2) == pytest.approx(21e-9, abs=1e-15)
    # beyond the recording, at the mean spacing of 4.5 ns
    assert train.edge_time(rows, 3) == pytest.approx(25.5e-9, abs=1e-15)
    assert train.edge_time(rows, 4) == pytest.approx(30e-9, abs=1e-15)


@pytest.mark.parametrize("rows, newest", [([], 0), ([[10e-9, 0, 0]], 1),
                                          ([[10e-9, 0, 0], [14e-9, 0, 0]], -1)])
def test_replayed_word_without_rows_fails(rows, newest):
    with pytest.raises(ValueError):
        train.edge_time(rows, newest)


# BENCH MEASUREMENTS

def test_gray_round_trip_and_single_bit_steps():
    assert [harness.gray(value) for value in range(4)] == [0, 1, 3, 2]
    for value in range(64):
        assert harness.binary(harness.gray(value)) == value
        following = harness.gray((value + 1) % 64)
        assert bin(harness.gray(value) ^ following).count("1") == 1


def test_code_distance_takes_the_shorter_way():
    assert harness.code_distance(60, 2) == 6
    assert harness.code_distance(2, 60) == -6
    assert harness.code_distance(10, 20) == 10
    assert harness.code_distance(20, 10) == -10


def test_opening_middle():
    assert harness.opening_middle([0, 1, 1, 1, 0, 0]) == pytest.approx(2 / 6)
    # the opening wraps round the end of the UI
    assert harness.opening_middle([1, 0, 0, 0, 1, 1, 1]) == pytest.approx(5.5 / 7)
    # the longer of two openings, in either order
    assert harness.opening_middle([1, 1, 1, 1, 0, 1, 0, 0]) == pytest.approx(1.5 / 8)
    assert harness.opening_middle([0, 1, 0, 1, 1, 1, 1, 0]) == pytest.approx(4.5 / 8)
    with pytest.raises(ValueError):
        harness.opening_middle([0, 0, 0])


def test_checker_errors_of_flipped_runs():
    # each flipped bit is seen itself and as taps 6 and 7 of later predictions
    assert harness_checker(range(1)) == 3
    assert harness_checker(range(2)) == 4
    assert harness_checker(range(3)) == 5
    assert harness_checker([0, 20]) == 6


def harness_checker(positions):
    from test_rx_logic import checker_errors
    return checker_errors(positions)


def test_prbs7_errors():
    from test_rx_logic import prbs7_errors
    from garvo.prbs import prbs7
    bits = [int(bit) for bit in prbs7(64)]
    assert prbs7_errors(bits) == 0
    bits[30] ^= 1
    assert prbs7_errors(bits) == 3


def test_signed_integral():
    assert harness.signed(0x0000) == 0
    assert harness.signed(0x7FFF) == 32767
    assert harness.signed(0x8000) == -32768
    assert harness.signed(0xFFB1) == -79


def test_integral_after_closes_on_the_offset():
    # KP 410 and KI 16 give a time constant of 1640 word clocks
    assert harness.integral_after(0, 20.0, -157.0) == pytest.approx(20.0)
    assert harness.integral_after(1640, 0.0, -157.0) == pytest.approx(-157.0 * (1 - math.exp(-1)))
    assert harness.integral_after(1640, 0.0, 157.0) == pytest.approx(157.0 * (1 - math.exp(-1)))
    assert harness.integral_after(820, -110.0, 157.0) == pytest.approx(157.0 - 267.0 * math.exp(-0.5))
    assert harness.integral_after(10**6, -110.0, 157.0) == pytest.approx(157.0)


class FarEnd:
    far_end_ui = Slice.far_end_ui

    def __init__(self, ppm, onset):
        self.ppm, self.delay_ui, self.sj_uipp, self.sj_hz = ppm, 0.3, 0.0, 1e6
        self.onset = onset

    def sample_times(self):
        return np.array([self.onset, self.onset + 1e-9])


def test_offset_change_holds_the_phase():
    far = FarEnd(300.0, 20e-6)
    before = far.far_end_ui(20e-6)
    harness.change_offset(far, -300.0)
    assert far.ppm == -300.0
    assert far.far_end_ui(20e-6) == pytest.approx(before, abs=1e-9)
    # a microsecond later the far end has sent 2000 UI less 300 ppm
    moved = far.far_end_ui(21e-6) - far.far_end_ui(20e-6)
    assert moved == pytest.approx(2000 * (1 - 300e-6), rel=1e-9)


class Samples:
    def __init__(self):
        self.data_phases_ui = []


def first_slip(monkeypatch, phases, per_half=8):
    """Half-word of the first crossing that the loop's watch finds in these data phases."""
    monkeypatch.setattr(harness, "eye_centre_ui", lambda model: 0.5)
    loop = harness.Loop(None, Samples())
    loop.watch_slips()
    for half in range(len(phases) // per_half):
        loop.model.data_phases_ui = [value % 1.0 for value in phases[half * per_half:(half + 1) * per_half]]
        loop.halves = half
        if loop.watching:
            loop.watch()
    return loop.slip_half


def test_model_slip_found_in_either_direction(monkeypatch):
    # the bit edge lies half a UI from the eye centre at 0.5, so at phase 0
    assert first_slip(monkeypatch, [0.80 + 0.02 * index for index in range(40)]) == 1
    assert first_slip(monkeypatch, [0.30 - 0.02 * index for index in range(40)]) == 2
    # dither about the centre crosses no edge, and the same dither on a drift finds it
    assert first_slip(monkeypatch, [0.5 + 0.2 * (-1) ** index for index in range(40)]) is None
    assert first_slip(monkeypatch, [0.6 + 0.01 * index + 0.2 * (-1) ** index
                                    for index in range(40)]) == 2
    # a loop that cannot see garbled phases never finds a slip, which fails its case
    assert first_slip(monkeypatch, [float("nan")] * 40) is None


def trim_corner(thresholds):
    corner = CornerParams.from_json(ROOT / "tests" / "cases" / "logic" / "params_small.json")
    corner.trim_thr_mv = thresholds
    return corner


def test_right_trim_against_the_trim_map():
    corner = trim_corner([-64.0, -1.0, 1.0, 64.0])
    # threshold rises 2 mV a code above 32: +10 mV of offset wants -10 mV, code 27
    assert harness.right_trim(corner, 10.0) == 27
    assert harness.right_trim(corner, -10.0) == 36
    assert harness.right_trim(corner, 0.4) == 31
    # a steeper map gives fewer codes for the same offset
    assert harness.right_trim(trim_corner([-128.0, -2.0, 2.0, 128.0]), -10.0) == 34


# TRAINING PLOT

def test_training_trace_read():
    plot = load_script("plot_training")
    data, words, codes, trims = plot.read_trace(CASES / "train_good.json")
    assert list(words) == [1, 2, 3]
    assert list(codes) == [0, 1, 2]
    assert [list(values) for values in trims] == [[32, 32, 16], [32, 32, 16], [32, 32, 16],
                                                  [32, 31, 16]]


@pytest.mark.parametrize("name", ["train_no_trace.json", "train_short_row.json"])
def test_bad_training_trace_fails(name):
    plot = load_script("plot_training")
    with pytest.raises(ValueError):
        plot.read_trace(CASES / name)


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
