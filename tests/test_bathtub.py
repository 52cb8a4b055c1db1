import importlib.util
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import bathtub, shim  # noqa: E402
from garvo.bathtub import BathtubError, Point  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bringup"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("bringup")
plotter = load("plot_bathtub")

# Checker errors that give a bit error rate of exactly 0.01 in a million bits:
# (1 - 0.98^3) / 2 = 0.029404
ERRORS_AT_1E2 = 29404
MILLION = 1_000_000


def sweep(open_offsets, span=12, errors=ERRORS_AT_1E2, bits=MILLION):
    return [Point(code=offset % 64, offset=offset, errors=0 if offset in open_offsets else errors,
                  bits=bits) for offset in range(-span, span + 1)]


# ERROR RATES

def test_rate_of_checker_counts():
    rate, bound = bathtub.bit_error_rate(ERRORS_AT_1E2, MILLION)
    assert rate == pytest.approx(0.01, rel=1e-4)
    assert not bound
    # three checker errors a bit error at low rates
    assert bathtub.bit_error_rate(300, MILLION)[0] == pytest.approx(1e-4, rel=1e-3)
    assert bathtub.bit_error_rate(MILLION // 2, MILLION)[0] == pytest.approx(0.5)


def test_rate_never_below_one_error_in_the_bits():
    assert bathtub.bit_error_rate(0, 10000) == (1e-4, True)
    assert bathtub.bit_error_rate(1, 10000) == (1e-4, False)


@pytest.mark.parametrize("errors, bits", [(-1, 100), (101, 100), (0, 0)])
def test_impossible_counts_fail(errors, bits):
    with pytest.raises(BathtubError):
        bathtub.bit_error_rate(errors, bits)


# BATHTUB WIDTH

def test_symmetric_width():
    # each edge half way in log10 between 1e-6 (no error in a million) and 1e-2
    width, left, right = bathtub.bathtub_width(sweep(range(-9, 10)), 1e-4)
    assert (left, right) == pytest.approx((-9.5, 9.5), abs=1e-3)
    assert width == pytest.approx(19 / 32, abs=1e-4)


def test_asymmetric_width_both_ways():
    width, left, right = bathtub.bathtub_width(sweep(range(-6, 10)), 1e-4)
    assert (left, right) == pytest.approx((-6.5, 9.5), abs=1e-3)
    mirrored = [Point(point.code, -point.offset, point.errors, point.bits)
                for point in sweep(range(-6, 10))]
    width_mirrored, left, right = bathtub.bathtub_width(mirrored, 1e-4)
    assert (left, right) == pytest.approx((-9.5, 6.5), abs=1e-3)
    assert width == width_mirrored == pytest.approx(16 / 32, abs=1e-4)


def test_edge_interpolated_in_log_rate():
    # 1e-6 to 1e-2 reaches 1e-3 three quarters of the way out
    width, left, right = bathtub.bathtub_width(sweep(range(-9, 10)), 1e-3)
    assert right == pytest.approx(9.75, abs=1e-3)
    assert width == pytest.approx(19.5 / 32, abs=1e-4)


def test_edges_at_the_points_phases():
    # each side's phases lie a quarter code further out than the offsets
    points = [Point(point.code, point.offset, point.errors, point.bits,
                    phase=point.offset + (0.25 if point.offset >= 0 else -0.25))
              for point in sweep(range(-9, 10))]
    width, left, right = bathtub.bathtub_width(points, 1e-4)
    assert (left, right) == pytest.approx((-9.75, 9.75), abs=1e-3)
    assert width == pytest.approx(19.5 / 32, abs=1e-4)
    falling = [Point(point.code, point.offset, point.errors, point.bits,
                     phase=point.offset - 1.2 * (point.offset == 3)) for point in points]
    with pytest.raises(BathtubError):
        bathtub.bathtub_width(falling, 1e-4)


def test_zero_errors_are_an_upper_bound():
    # no error in a hundred bits does not show a rate of 1e-3
    points = sweep(range(-9, 10))
    short = [Point(point.code, point.offset, point.errors, 100 if point.offset == 5 else point.bits)
             for point in points]
    _, _, right = bathtub.bathtub_width(short, 1e-3)
    assert 4 < right < 5
    closed_centre = [Point(point.code, point.offset, point.errors, 100 if point.offset == 0 else point.bits)
                     for point in points]
    assert bathtub.bathtub_width(closed_centre, 1e-3) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("points", [
    [],
    [Point(1, 1, 0, MILLION), Point(2, 2, 0, MILLION)],                  # no offset 0
    [Point(0, 0, 0, MILLION), Point(2, 2, ERRORS_AT_1E2, MILLION)],      # a gap
    sweep(range(-12, 13)),                                               # never closes
])
def test_unusable_sweep_fails(points):
    with pytest.raises(BathtubError):
        bathtub.bathtub_width(points, 1e-4)


# STATISTICAL EYE WIDTH

def test_eye_width_known_answer():
    rates = np.zeros(100)
    rates[30:70] = -10.0
    # -10 to 0 reaches -3 seven tenths of the way out
    assert bathtub.eye_width(rates, 50, 1e-3) == pytest.approx((69.7 - 29.3) / 100)
    assert bathtub.eye_width(np.roll(rates, 60), 10, 1e-3) == pytest.approx(0.404)
    assert bathtub.eye_width(rates, 10, 1e-3) == 0.0


def test_eye_width_asymmetric_and_infinite():
    rates = np.zeros(100)
    rates[40:70] = -np.inf
    rates[30:40] = -5.0
    assert bathtub.eye_width(rates, 50, 1e-3) == pytest.approx((69.5 - 29.6) / 100)


@pytest.mark.parametrize("rates", [np.full(100, -10.0), np.array([np.nan] * 10), np.zeros(1)])
def test_eye_width_unusable_fails(rates):
    with pytest.raises(BathtubError):
        bathtub.eye_width(rates, 0, 1e-3)


# FIRMWARE LINES

def test_firmware_log_parsed():
    log = bathtub.parse_firmware_log((CASES / "normal_good.log").read_text())
    assert log.calibration == {"status": 1, "polls": 606, "trims": [31, 30, 33, 35]}
    assert log.lock == {"polls": 171, "code": 57}
    assert log.probe == {"codes": 1, "bits": 10176, "ppm": -3.07}
    assert log.done == {"locked": 57, "points": 7, "bits_per_point": 10000}
    points = bathtub.check_sweep(log)
    assert [point.offset for point in points] == list(range(-3, 4))
    assert points[0] == Point(54, -3, 4747, 10176, locked=57, moved=0, phase=-3.2)
    width, left, right = bathtub.bathtub_width(points, 1e-3)
    assert -2.25 < left < -1.3 and 2.05 < right < 3


@pytest.mark.parametrize("name", ["normal_garbled.log", "normal_missing_point.log",
                                  "normal_unfinished.log", "normal_no_drift.log",
                                  "drift_refused.log"])
def test_bad_firmware_log_fails(name):
    with pytest.raises(BathtubError):
        bathtub.check_sweep(bathtub.parse_firmware_log((CASES / name).read_text()))


@pytest.mark.parametrize("text", [
    "point code=64 offset=0 phase=0.00 locked=0 moved=0 errors=0 bits=10\n",
    "point code=1 offset=0 phase=0.00 locked=1 moved=0 errors=11 bits=10\n",
    "point code=1 offset=0 phase=1.20 locked=1 moved=0 errors=0 bits=10\n",
    "point code=1 offset=0 errors=0 bits=10\n",
    "lock polls=1 code=2\nlock polls=1 code=2\n",
    "calibration status=0x0001 polls=1 trims=1,2,3\n",
    "drift codes=1 points=0 bits=100 largest=1 per_point=0.000 ppm=-312.50\n",
    "drift codes=1 points=1 bits=100 largest=1 per_point=1.000 ppm=-312\n",
    "probe codes=1 bits=100\n",
    "bringup finished\n",
])
def test_garbled_firmware_lines_fail(text):
    with pytest.raises(BathtubError):
        bathtub.parse_firmware_log(text)


# DRIFT

def test_drift_known_answer():
    log = bathtub.parse_firmware_log((CASES / "normal_good.log").read_text())
    figures = bathtub.drift_figures(log)
    # -1 code in 80000 bits: the loop moved down, so the far end runs fast
    assert figures["ppm"] == pytest.approx(1e6 / (32 * 80000))
    assert figures["codes_per_point"] == pytest.approx(-1 / 7)
    assert figures["largest_codes"] == -2


def drift_log(moved):
    log = bathtub.FirmwareLog()
    log.points = [Point(code, code, 0, 1000, locked=0, moved=value) for code, value in enumerate(moved)]
    codes = sum(moved)
    log.drift = {"codes": codes, "points": len(moved), "bits": 32000, "largest": None,
                 "per_point": round(codes / len(moved), 3), "ppm": round(-1e6 * codes / (32 * 32000), 2)}
    return log


@pytest.mark.parametrize("moved, largest", [([1, 3, -5, 2], -5), ([2, -5, 3, 1], -5),
                                            ([-1, 6, -5], 6), ([-5, 6, -1], 6)])
def test_drift_picks_the_largest_either_way(moved, largest):
    log = drift_log(moved)
    log.drift["largest"] = largest
    assert bathtub.drift_figures(log)["largest_codes"] == largest
    log.drift["largest"] = -largest
    with pytest.raises(BathtubError):
        bathtub.drift_figures(log)


@pytest.mark.parametrize("name", ["normal_no_drift.log", "normal_drift_sign.log",
                                  "normal_drift_largest.log", "normal_missing_point.log"])
def test_bad_drift_fails(name):
    log = bathtub.parse_firmware_log((CASES / name).read_text())
    with pytest.raises(BathtubError):
        bathtub.drift_figures(log)


def test_error_line():
    log = bathtub.parse_firmware_log((CASES / "calibration_timeout.log").read_text())
    assert log.error == (5, "calibration search timed out, failed: d1 (0x0049)")
    log = bathtub.parse_firmware_log((CASES / "drift_refused.log").read_text())
    assert log.error[0] == 12 and log.probe["ppm"] == pytest.approx(98.27)


# SHIM REQUESTS

def test_requests():
    assert shim.parse_request(b"read 0x05\n") == ("read", 5, None)
    assert shim.parse_request("write 0x04 0x001f\n") == ("write", 4, 0x1F)
    assert shim.mapped("read", 0x13) and not shim.mapped("read", 0x07)
    assert shim.mapped("write", 0x0B) and not shim.mapped("write", 0x01)
    assert shim.read_reply(0x25) == "ok 0x0025\n"


@pytest.mark.parametrize("line", [b"read 0x05", b"read 5\n", b"read 0x123\n", b"write 0x04\n",
                                  b"write 0x04 0x12345\n", b"peek 0x05\n", b"read 0x05 \n",
                                  b"\xffread\n"])
def test_garbled_requests_fail(line):
    with pytest.raises(shim.ShimError):
        shim.parse_request(line)


# BENCH RECORDS

def write_records(folder, changes=None, drop=None):
    lines = []
    for name in bench.SCENARIOS:
        if name == drop:
            continue
        log = CASES / ("normal_good.log" if name == "normal" else "calibration_timeout.log")
        record = {"scenario": name, "complete": True, "status": 0 if name == "normal" else 5,
                  "problems": [], "log": str(log)}
        record.update((changes or {}).get(name, {}))
        lines.append(json.dumps(record))
    path = folder / "scenarios.jsonl"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_records_read(tmp_path):
    records = bench.read_records(write_records(tmp_path))
    assert records["lock_timeout"]["status"] == 5
    assert bench.firmware_log(records["calibration_timeout"]).error[0] == 5


@pytest.mark.parametrize("changes, drop", [
    ({"dead_input": {"complete": False}}, None),
    ({"outside_map": {"problems": ["1 accesses outside the map, first read 0x07"]}}, None),
    ({"normal": {"status": None}}, None),
    ({}, "lock_timeout"),
])
def test_bad_records_fail(tmp_path, changes, drop):
    with pytest.raises(bench.BenchError):
        bench.read_records(write_records(tmp_path, changes, drop))


def test_status_without_its_error_line_fails():
    record = {"scenario": "calibration_timeout", "status": 5,
              "log": str(CASES / "calibration_timeout_silent.log")}
    with pytest.raises(bench.BenchError):
        bench.firmware_log(record)
    record["status"] = 6
    record["log"] = str(CASES / "calibration_timeout.log")
    with pytest.raises(bench.BenchError):
        bench.firmware_log(record)


# PLOT

def test_plot_from_bench_output(tmp_path):
    points = [{"offset": offset, "code": offset % 64, "errors": errors, "bits": 10176,
               "rate": bathtub.bit_error_rate(errors, 10176)[0],
               "upper_bound": errors == 0, "phase_ui": offset / 32}
              for offset, errors in ((-2, 900), (-1, 0), (0, 0), (1, 0), (2, 900))]
    output = {"run": "test", "target_rate": 1e-3, "points": points,
              "eye_phase_ui": list(np.linspace(-0.5, 0.49, 100)),
              "eye_log10_rate": list(-10 * np.cos(np.linspace(-np.pi, np.pi, 100)) ** 2),
              "bathtub_width_ui": 0.1, "eye_width_ui": 0.1, "bits_per_point": 10176, "locked_code": 0}
    path = tmp_path / "bathtub.json"
    path.write_text(json.dumps(output))
    plotter.plot(path, tmp_path / "bathtub.png")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    del output["points"]
    path.write_text(json.dumps(output))
    with pytest.raises(ValueError):
        plotter.plot(path, tmp_path / "missing.png")
    with pytest.raises(ValueError):
        plotter.read_output(tmp_path / "absent.json")


# SAMPLE PHASES

def test_data_phases_match_the_slice():
    from model.params import CornerParams
    from model.slice import Slice

    corner = CornerParams.from_json(ROOT / "model" / "params_tt.json")
    pulse = np.zeros(3000)
    pulse[1000:1500] = 0.1
    model = Slice(corner, 1, path=(pulse, np.array([-1.0, 1.0]), np.array([-1.0, 1.0])),
                  start_phase_ui=0.3)
    for code in (0, 21, 57):
        model.half_word(code ^ (code >> 1), [32] * 4)
        assert bench.data_phases_ui(model, code) == pytest.approx(model.data_phases_ui[:2], abs=1e-9)
    first, second = bench.data_phases_ui(model, 5)
    assert (second - first) % 1.0 == pytest.approx(corner.clk_d_to_db_ps / 500 - 1, abs=1e-9)
