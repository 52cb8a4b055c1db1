#!/usr/bin/env python3

import importlib.util
import json
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from garvo import bathtub  # noqa: E402
from model import eye  # noqa: E402
from model.blocks import source_commit  # noqa: E402
from model.params import CornerParams  # noqa: E402
from model.slice import I_CROSSING, Slice, trim_threshold_mv  # noqa: E402

# benches/ is not a package, so the logic bench is loaded by its path
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)
BenchError = logic.BenchError

PARAMS_TT = ROOT / "model" / "params_tt.json"
TARGET_RATE = 1e-3
BITS_PER_POINT = 10000              # ten errors a point at the target rate
SCENARIOS = ("normal", "outside_map", "calibration_timeout", "lock_timeout", "dead_input",
             "far_end_0p1_ppm", "far_end_1_ppm", "far_end_100_ppm")
STATUS_FIGURES = {
    "normal": "status",
    "outside_map": "outside_map_status",
    "calibration_timeout": "calibration_timeout_status",
    "lock_timeout": "lock_timeout_status",
    "dead_input": "dead_input_status",
    "far_end_0p1_ppm": "far_end_0p1_ppm_status",
    "far_end_1_ppm": "far_end_1_ppm_status",
    "far_end_100_ppm": "far_end_100_ppm_status",
}
SWEEPS = ("normal", "far_end_0p1_ppm", "far_end_1_ppm")


# RECORDS

def read_records(path):
    """The record that each scenario writes as one JSON line: {scenario: record}."""
    records = {}
    for number, record in logic.json_lines(path, "scenario records"):
        name = record.get("scenario")
        if name not in SCENARIOS:
            raise BenchError(f"{path}:{number}: unknown scenario {name!r}")
        if name in records:
            raise BenchError(f"{path}:{number}: scenario {name} recorded twice")
        if record.get("complete") is not True:
            raise BenchError(f"{name}: the bench stopped before the firmware ended")
        status = record.get("status")
        if not isinstance(status, int) or isinstance(status, bool):
            raise BenchError(f"{name}: no exit status")
        if record.get("problems"):
            raise BenchError(f"{name}: {'; '.join(record['problems'])}")
        records[name] = record
    missing = [name for name in SCENARIOS if name not in records]
    if missing:
        raise BenchError(f"scenarios not run: {', '.join(missing)}")
    return records


def firmware_log(record):
    path = pathlib.Path(record["log"])
    if not path.is_file():
        raise BenchError(f"{record['scenario']}: firmware log not found: {path}")
    try:
        log = bathtub.parse_firmware_log(path.read_text())
    except bathtub.BathtubError as error:
        raise BenchError(f"{record['scenario']}: {error}") from error
    status = record["status"]
    if status != 0 and (log.error is None or log.error[0] != status):
        raise BenchError(f"{record['scenario']}: exit {status} without its own error line")
    if status == 0 and log.error is not None:
        raise BenchError(f"{record['scenario']}: exit 0 after an error line")
    return log


# STATISTICAL EYE

def data_phases_ui(model, code):
    """Eye phases of d0 and d1 at a code, as the model's slice places them."""
    start = I_CROSSING + model.phase_ps[code] * 1e-12 + model.aperture_s
    times = np.array([start, start + model.params.clk_d_to_db_ps * 1e-12])
    return (model.far_end_ui(times) - model.origin_ui) % 1.0


def eye_curve(corner, record):
    """(log10 rate of the two data samplers on the eye's phase grid of d0, d0's phase at each code)."""
    statistical, path = eye.from_params(corner)
    model = Slice(corner, record["seed"], path=path, offsets_mv=record["offsets_mv"],
                  start_phase_ui=record["start_phase_ui"])
    thresholds = [(record["offsets_mv"][index] + trim_threshold_mv(corner, record["trims"][index])) * 1e-3
                  for index in (0, 1)]
    count = statistical.per_ui
    grids = [statistical.log_ber_grid(threshold) / eye.LN10 for threshold in thresholds]

    # d1 decides the next bit one clk_d to clk_db spacing later
    first, second = data_phases_ui(model, 0)
    shift = int(round(((second - first) % 1.0) * count)) % count
    with np.errstate(divide="ignore"):
        combined = np.log10(0.5 * (10.0 ** grids[0] + 10.0 ** np.roll(grids[1], -shift)))
    phases = np.array([data_phases_ui(model, code)[0] for code in range(len(model.phase_ps))])
    return combined, phases, thresholds


# FIGURES

def bathtub_figures(record, corner):
    log = firmware_log(record)
    points = bathtub.check_sweep(log)
    drift = bathtub.drift_figures(log)
    if log.calibration["trims"] != record["trims"]:
        raise BenchError(f"firmware read trims {log.calibration['trims']}, pins {record['trims']}")
    locked = log.done["locked"]

    combined, phases, thresholds = eye_curve(corner, record)
    count = len(combined)
    centre = int(round(phases[locked] * count)) % count
    measured, left, right = bathtub.bathtub_width(points, TARGET_RATE)
    statistical = bathtub.eye_width(combined, centre, TARGET_RATE)

    rows = []
    for point in points:
        rate, bound = bathtub.bit_error_rate(point.errors, point.bits)
        nominal = point.phase * bathtub.CODE_UI
        moved = phases[point.code] - phases[point.locked] + (point.phase - point.offset) * bathtub.CODE_UI
        rows.append({"offset": point.offset, "code": point.code, "locked": point.locked,
                     "moved": point.moved, "errors": point.errors,
                     "bits": point.bits, "rate": rate, "upper_bound": bound,
                     "phase_ui": nominal,
                     "interpolator_phase_ui": nominal + (moved - nominal + 0.5) % 1.0 - 0.5})
    values = {
        "locked_code": locked,
        "bits_per_point": min(point.bits for point in points),
        "target_rate_log10": math.log10(TARGET_RATE),
        "bathtub_width_ui": measured,
        "eye_width_ui": statistical,
        "width_error_ui": measured - statistical,
        "clean_codes": sum(point.errors == 0 for point in points),
        "probe_ppm": log.probe["ppm"],
        "drift_ppm": drift["ppm"],
        "drift_codes_per_point": drift["codes_per_point"],
        "drift_largest_codes": drift["largest_codes"],
    }
    output = {
        "target_rate": TARGET_RATE,
        "bits_wanted": BITS_PER_POINT,
        "thresholds_mv": [value * 1e3 for value in thresholds],
        "trims": record["trims"],
        "edges_codes": [left, right],
        "points": rows,
        "eye_phase_ui": (((np.arange(count) - centre) / count + 0.5) % 1.0 - 0.5).tolist(),
        "eye_log10_rate": combined.tolist(),
        **values,
    }
    return values, output


# COMMANDS

def build_firmware(folder):
    target = folder / "firmware"
    result = subprocess.run(["make", "-s", "firmware", f"FIRMWARE_DIR={target}"], cwd=ROOT,
                            capture_output=True, text=True)
    binary = target / "bringup"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"firmware build failed:\n{result.stdout}{result.stderr}")
    return binary


def run_bench():
    start = time.process_time()
    if not PARAMS_TT.is_file():
        raise BenchError(f"model parameters not found: {PARAMS_TT}")
    folder = logic.work_folder("bringup")
    firmware = build_firmware(folder)
    records_path = folder / "scenarios.jsonl"
    env = {"LOGIC_PARAMS": PARAMS_TT, "BRINGUP_FIRMWARE": firmware, "BRINGUP_BITS": BITS_PER_POINT,
           "BRINGUP_FOLDER": folder, "BRINGUP_RECORDS": records_path}
    results = logic.simulate(folder, "bringup_tb", env)
    status = logic.read_results(results)
    records = read_records(records_path)
    for name in SCENARIOS:
        if status.get(name) != "passed":
            raise BenchError(f"{name}: cocotb case {status.get(name, 'not run')}:\n"
                             f"{logic.tail(folder / 'sim.log')}")
        log = firmware_log(records[name])
        print(f"{STATUS_FIGURES[name]} = {records[name]['status']}")
        print(f"{name}_slowest_reply_ms = {records[name]['slowest_reply_ms']:.1f}")
        if log.probe is not None:
            print(f"{name}_probe_ppm = {log.probe['ppm']:.2f}")

    corner = CornerParams.from_json(PARAMS_TT)
    for name in SWEEPS:
        values, output = bathtub_figures(records[name], corner)
        prefix = "" if name == "normal" else f"{name}_"
        for key, value in values.items():
            print(f"{prefix}{key} = {value:.4f}" if isinstance(value, float) else f"{prefix}{key} = {value}")
        output["run"] = (f"bringup bench of signoff/garvo.toml at tt on commit {source_commit()}, "
                         f"RTL in Icarus around the model, far end at {records[name]['options'].get('ppm', 0.0)} ppm")
        (folder / f"bathtub_{name}.json" if prefix else folder / "bathtub.json").write_text(
            json.dumps(output, indent=1) + "\n")
    children = os.times()
    print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")


def main():
    try:
        run_bench()
    except (BenchError, bathtub.BathtubError) as error:
        print(f"bringup bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
