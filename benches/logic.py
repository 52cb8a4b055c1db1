#!/usr/bin/env python3
# Logic bench: rx_logic in Icarus under cocotb, closed around the model of the slice.
#
#   python3 benches/logic.py                                   every case and the reset test
#   python3 benches/logic.py train PARAMS_JSON OUT_JSON [--ppm X] [--seed N]
#   python3 benches/logic.py replay HALFWORDS_CSV OUT_JSON

import argparse
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
RTL = ROOT / "rtl"
PARAMS_TT = ROOT / "model" / "params_tt.json"
TOP = "rx_logic"

# Every case of tests/logic/test_rx_logic.py, in the order cocotb runs them
CASES = (
    "reset_values",
    "calibration",
    "calibration_beyond_trim",
    "calibration_with_prbs",
    "calibration_random_sampler",
    "lock",
    "sinusoidal_jitter",
    "slow_jitter_100khz",
    "slow_jitter_300khz",
    "loss_of_lock",
    "phase_step",
    "checker_counts_errors",
    "silent_far_end",
    "register_access",
    "override_walk",
    "freeze",
    "settled",
    "jitter_tolerance",
)

# Cases that count slip pairs while locked, and the figures that single cases record
LOCKED_CASES = (
    "calibration_with_prbs",
    "lock",
    "sinusoidal_jitter",
    "slow_jitter_100khz",
    "slow_jitter_300khz",
    "phase_step",
    "checker_counts_errors",
    "freeze",
)
RECORDED = (
    ("cal_words", "calibration"),
    ("slip_words_jitter", "loss_of_lock"),
    ("slip_words_offset", "loss_of_lock"),
    ("settled_words", "settled"),
    ("settled_words_step", "settled"),
)
# STATUS polls that read LOCK under slow jitter, and the polls made
POLLS = (
    ("lock_polls_100khz", "polls_100khz", "slow_jitter_100khz"),
    ("lock_polls_300khz", "polls_300khz", "slow_jitter_300khz"),
)
JTOL_CASE = "jitter_tolerance"
JTOL_FIGURES = ("jtol_uipp_0p1mhz", "jtol_uipp_0p3mhz", "jtol_uipp_1mhz", "jtol_uipp_3mhz",
                "jtol_uipp_10mhz")


class BenchError(RuntimeError):
    """A simulation that failed, a case that crashed or a result that can't be read."""


# RESULTS

def read_results(path):
    """Status of each case in a cocotb results file: {name: passed | failed | error | skipped}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"results file not found: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: not XML: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"{path}: no test cases")
    status = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        if name in status:
            raise BenchError(f"{path}: case {name} appears twice")
        if case.find("error") is not None:
            status[name] = "error"
        elif case.find("failure") is not None:
            status[name] = "failed"
        elif case.find("skipped") is not None:
            status[name] = "skipped"
        else:
            status[name] = "passed"
    return status


def json_lines(path, what):
    """(line number, record) of each non-empty line of a file of one JSON object a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{what} not found: {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}:{number}: not JSON: {error}") from error
        if not isinstance(record, dict):
            raise BenchError(f"{path}:{number}: not a record")
        yield number, record


def read_records(path):
    """The check record that each case writes as one JSON line: {name: record}."""
    records = {}
    for number, record in json_lines(path, "check records"):
        for key, kind in (("case", str), ("checks", int), ("failed", int), ("complete", bool)):
            value = record.get(key)
            if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
                raise BenchError(f"{path}:{number}: {key} missing or not {kind.__name__}")
        if record["checks"] < 0 or not 0 <= record["failed"] <= record["checks"]:
            raise BenchError(f"{path}:{number}: impossible counts {record['failed']} of {record['checks']}")
        if record["case"] in records:
            raise BenchError(f"{path}:{number}: case {record['case']} recorded twice")
        records[record["case"]] = record
    return records


def figures(status, records, expected=CASES):
    """failures, cases, beyond_trim_reported and the margins from the results and the check records.

    A case that crashed (failed in cocotb without a failed check of its own, or never
    finished its record) and a case that did not run raise BenchError.
    """
    problems = []
    for name in expected:
        if name not in status:
            problems.append(f"{name}: not run")
            continue
        if status[name] in ("error", "skipped"):
            problems.append(f"{name}: {status[name]}")
            continue
        record = records.get(name)
        if record is None or not record["complete"]:
            problems.append(f"{name}: crashed before its checks were recorded")
            continue
        if record["checks"] == 0:
            problems.append(f"{name}: made no check")
        if status[name] == "failed" and record["failed"] == 0:
            problems.append(f"{name}: failed with no failed check, so it crashed")
        if status[name] == "passed" and record["failed"] > 0:
            problems.append(f"{name}: passed with {record['failed']} failed checks")
    unknown = sorted(set(status) - set(expected))
    if unknown:
        problems.append(f"cases outside the list: {', '.join(unknown)}")
    if problems:
        raise BenchError("; ".join(problems))

    beyond = records["calibration_beyond_trim"].get("beyond_trim_reported")
    if not is_count(beyond):
        raise BenchError("calibration_beyond_trim: beyond_trim_reported missing")
    values = {
        "failures": sum(records[name]["failed"] for name in expected),
        "cases": len(expected),
        "beyond_trim_reported": beyond,
        **margins(records),
        **polls(records),
    }
    if JTOL_CASE in expected:
        values.update(tolerances(records[JTOL_CASE]))
    return values


def tolerances(record):
    """Tolerated amplitudes (UIpp), the fewest bits counted in a passing run, and the
    frequencies whose tolerance lies beyond the sweep's bound."""
    values = {}
    for name in JTOL_FIGURES:
        value = record.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise BenchError(f"{JTOL_CASE}: {name} is {value!r}, not an amplitude")
        values[name] = float(value)
    bits = record.get("jtol_bits")
    if not is_count(bits):
        raise BenchError(f"{JTOL_CASE}: jtol_bits is {bits!r}, not a count")
    values["jtol_bits"] = bits
    at_bound = record.get("jtol_at_bound")
    if not isinstance(at_bound, list) or not set(at_bound) <= set(JTOL_FIGURES):
        raise BenchError(f"{JTOL_CASE}: jtol_at_bound is {at_bound!r}, not a list of figures")
    values["jtol_at_bound"] = list(at_bound)
    return values


def margins(records):
    """Slip pairs counted while locked (worst case), and the word clocks that calibration and
    the slip detector took. A slip time that a case could not measure is left out, as that
    case has failed a check of its own."""
    values = {}
    pairs = []
    for name in LOCKED_CASES:
        value = records.get(name, {}).get("slip_pairs_locked")
        if not is_count(value):
            raise BenchError(f"{name}: slip_pairs_locked missing")
        pairs.append(value)
    values["slip_pairs_locked"] = max(pairs)
    for key, name in RECORDED:
        record = records.get(name, {})
        if key not in record:
            raise BenchError(f"{name}: {key} missing")
        if record[key] is None:
            continue
        if not is_count(record[key]):
            raise BenchError(f"{name}: {key} is {record[key]!r}, not a count")
        values[key] = record[key]
    return values


def polls(records):
    """STATUS polls with LOCK and the polls made in each slow-jitter case."""
    values = {}
    for locked_key, polls_key, name in POLLS:
        record = records.get(name, {})
        locked, made = record.get(locked_key), record.get(polls_key)
        if not is_count(locked) or not is_count(made):
            raise BenchError(f"{name}: {locked_key} is {locked!r} and {polls_key} is {made!r}, "
                             f"not counts")
        if made == 0 or locked > made:
            raise BenchError(f"{name}: LOCK in {locked} of {made} polls")
        values[locked_key], values[polls_key] = locked, made
    return values


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def read_halfwords(path):
    """Rows [time_s, data_half, edge_half] of a recorded run, one a clk250 period."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"half-word file not found: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [field.strip() for field in lines[0].split(",")]
    if header != ["time_s", "data_half", "edge_half"]:
        raise BenchError(f"{path}: header {lines[0]!r}, expected time_s,data_half,edge_half")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: expected 3 fields, found {len(fields)}")
        try:
            time_s, data, edge = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: unreadable row {line!r}") from error
        if not math.isfinite(time_s) or (rows and time_s <= rows[-1][0]):
            raise BenchError(f"{path}:{number}: time {fields[0]} does not rise")
        if not (0 <= data <= 255 and 0 <= edge <= 255):
            raise BenchError(f"{path}:{number}: half-words are 8 bits")
        rows.append([time_s, data, edge])
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two half-words")
    return rows


# SIMULATION

def work_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) if base else ROOT / "build" / "logic"
    folder = folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def rtl_sources():
    listing = RTL / "files.f"
    if listing.is_file():
        names = [line.split("//")[0].strip() for line in listing.read_text().splitlines()]
        sources = [RTL / name for name in names if name]
    else:
        sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL under {RTL}")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"RTL files missing: {', '.join(missing)}")
    return sources


def simulate(folder, module, env, testcase=None):
    """Build rx_logic and run one cocotb module in folder; returns the results file."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}):\n{tail(folder / 'build.log')}") from error

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    # Both go first even when already listed, so that no script folder ahead of them
    # can shadow the project's packages there.
    for path in (str(ROOT), str(TESTS)):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    environment = {
        "COCOTB_ANSI_OUTPUT": "0",
        **{key: str(value) for key, value in env.items()},
    }
    results = folder / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), extra_env=environment, testcase=testcase,
                    seed=1, log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulation failed ({error}):\n{tail(folder / 'sim.log')}") from error
    return results


def tail(path, lines=30):
    path = pathlib.Path(path)
    if not path.is_file():
        return f"({path} not written)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


# RESET TEST

def reset_test(folder):
    """Unknown outputs after reset, from the reset test in tests/logic/."""
    script = TESTS / "reset_test.py"
    if not script.is_file():
        raise BenchError(f"reset test not found: {script}")
    log = folder / "reset.log"
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, str(script), str(folder / "reset")],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return parse_unknown_outputs(log.read_text(errors="replace"), result.returncode, log)


def parse_unknown_outputs(text, returncode, source="reset test"):
    values = []
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "unknown_outputs":
            try:
                values.append(int(value.strip()))
            except ValueError as error:
                raise BenchError(f"{source}: unreadable line {line!r}") from error
    if len(values) != 1:
        raise BenchError(f"{source}: expected one unknown_outputs line, found {len(values)}")
    if values[0] < 0:
        raise BenchError(f"{source}: negative unknown_outputs")
    if returncode != 0 and values[0] == 0:
        raise BenchError(f"{source}: exit {returncode} with no unknown output, so it crashed")
    return values[0]


# COMMANDS

def run_bench():
    start = time.process_time()
    if not PARAMS_TT.is_file():
        raise BenchError(f"model parameters not found: {PARAMS_TT}")
    folder = work_folder("cases")
    records = folder / "checks.jsonl"
    results = simulate(folder, "test_rx_logic",
                       {"LOGIC_PARAMS": PARAMS_TT, "LOGIC_RECORDS": records})
    values = figures(read_results(results), read_records(records))
    values["unknown_outputs"] = reset_test(folder)
    for name in ("failures", "cases", "beyond_trim_reported", "unknown_outputs", "slip_pairs_locked",
                 *(key for key, _ in RECORDED), *(key for row in POLLS for key in row[:2]),
                 *JTOL_FIGURES, "jtol_bits"):
        if name in values:
            print(f"{name} = {values[name]}")
    for name in values.get("jtol_at_bound", []):
        print(f"{name} passes at the sweep's bound, so the bound is printed")
    children = os.times()
    print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")


def run_train(arguments):
    if not pathlib.Path(arguments.params).is_file():
        raise BenchError(f"model parameters not found: {arguments.params}")
    folder = work_folder("train")
    out = pathlib.Path(arguments.out).resolve()
    if out.exists():
        out.unlink()
    env = {"LOGIC_PARAMS": pathlib.Path(arguments.params).resolve(), "LOGIC_OUT": out,
           "LOGIC_PPM": arguments.ppm, "LOGIC_SEED": arguments.seed}
    results = simulate(folder, "train", env, testcase="train")
    finished(results, "train", out)


def run_replay(arguments):
    folder = work_folder("replay")
    out = pathlib.Path(arguments.out).resolve()
    if out.exists():
        out.unlink()
    rows = read_halfwords(arguments.halfwords)
    halfwords = folder / "halfwords.json"
    halfwords.write_text(json.dumps(rows))
    env = {"LOGIC_HALFWORDS": halfwords, "LOGIC_SOURCE": pathlib.Path(arguments.halfwords).resolve(),
           "LOGIC_OUT": out}
    results = simulate(folder, "train", env, testcase="replay")
    finished(results, "replay", out)


def finished(results, name, out):
    status = read_results(results)
    if status.get(name) != "passed":
        raise BenchError(f"{name} {status.get(name, 'not run')}:\n{tail(results.parent / 'sim.log')}")
    if not out.is_file():
        raise BenchError(f"{name} wrote no {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic.py")
    commands = parser.add_subparsers(dest="command")
    train = commands.add_parser("train")
    train.add_argument("params")
    train.add_argument("out")
    train.add_argument("--ppm", type=float, default=0.0)
    train.add_argument("--seed", type=int, default=1)
    replay = commands.add_parser("replay")
    replay.add_argument("halfwords")
    replay.add_argument("out")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "train":
            run_train(arguments)
        elif arguments.command == "replay":
            run_replay(arguments)
        else:
            run_bench()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
