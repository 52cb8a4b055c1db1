import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"

spec = importlib.util.spec_from_file_location("corners_table", ROOT / "corners" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def run(tmp_path, corners="sscold,ssbcs,ffwcs", benches=("la_ac",), runs=CASES / "runs", extra=()):
    out = tmp_path / "figures.csv"
    status = table.main(["config.toml", str(runs), corners, *benches, "--csv", str(out),
                         "--rst", str(tmp_path / "table.rst"), "--root", str(CASES), *extra])
    with open(out, newline="") as handle:
        records = {(r["row"], r["corner"]): r for r in csv.DictReader(handle)}
    return status, records


def test_rows_judged_against_their_limits(tmp_path):
    status, records = run(tmp_path)
    assert records[("gain", "sscold")]["status"] == "missed"
    assert records[("gain", "ssbcs")]["status"] == "met"
    assert records[("peaking", "sscold")]["status"] == "met"
    assert records[("peaking", "ssbcs")]["status"] == "missed"
    assert records[("vote", "sscold")]["status"] == "met"
    assert records[("vote", "ssbcs")]["status"] == "missed"
    assert records[("bandwidth_stretch", "sscold")]["status"] == "printed"
    assert records[("gain", "sscold")]["value"] == "16.74"
    assert status == 1


def test_range_figure_judged_at_both_ends(tmp_path):
    _, records = run(tmp_path)
    assert records[("spacing", "sscold")]["status"] == "missed"
    assert records[("spacing", "sscold")]["value"] == "488.1..505"
    assert records[("spacing", "ssbcs")]["status"] == "met"
    assert records[("spacing", "ssbcs")]["value"] == "495..509.5"


def test_range_missed_at_the_high_end(tmp_path):
    runs = tmp_path / "runs"
    folder = runs / "la_ac" / "spec"
    (folder / "la_ac" / "sscold").mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "spacing,sscold,495,ps,schematic\n"
                                       "spacing,sscold,514.7,ps,schematic\n")
    _, records = run(tmp_path, corners="sscold", runs=runs)
    assert records[("spacing", "sscold")]["status"] == "missed"
    assert records[("spacing", "sscold")]["value"] == "495..514.7"


def test_figures_from_the_run_line_when_values_csv_leaves_them_out(tmp_path):
    _, records = run(tmp_path, corners="ffhotlow")
    assert records[("gain", "ffhotlow")]["status"] == "met"
    assert records[("gain", "ffhotlow")]["value"] == "18.3"
    assert records[("spacing", "ffhotlow")]["status"] == "missed"
    assert records[("spacing", "ffhotlow")]["value"] == "495..512.5"
    assert records[("vote", "ffhotlow")]["status"] == "met"
    # cut off by "and 10 more": no figure, so failed
    assert records[("peaking", "ffhotlow")]["status"] == "failed"


def test_rows_of_other_benches_left_out(tmp_path):
    _, records = run(tmp_path)
    assert not any(row == "other_bench" for row, _ in records)


def test_failed_run_is_failed_not_a_figure(tmp_path):
    _, records = run(tmp_path)
    for row in ("gain", "peaking", "vote"):
        record = records[(row, "ffwcs")]
        assert record["status"] == "failed"
        assert record["value"] == ""
        assert "could not find a valid modelname" in record["reason"]


def test_garbled_value_fails(tmp_path):
    _, records = run(tmp_path)
    record = records[("bandwidth_stretch", "ssbcs")]
    assert record["status"] == "failed"
    assert "abc" in record["reason"]


def test_corner_never_run_fails(tmp_path):
    _, records = run(tmp_path, corners="sscold,ffcold")
    assert records[("gain", "ffcold")]["status"] == "failed"
    assert "not run" in records[("gain", "ffcold")]["reason"]


def test_missing_bench_folder_fails(tmp_path):
    status, records = run(tmp_path, runs=tmp_path / "nothing")
    assert status == 1
    assert all(r["status"] == "failed" for r in records.values())


def test_all_met_exits_zero(tmp_path):
    runs = tmp_path / "runs"
    folder = runs / "la_ac" / "spec"
    (folder / "la_ac" / "sscold").mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "gain,sscold,18.2,dB,schematic\n"
                                       "peaking,sscold,1.5,dB,schematic\n"
                                       "vote,sscold,1,votes,schematic\n"
                                       "bandwidth_stretch,sscold,1.2,GHz,schematic\n"
                                       "spacing,sscold,490,ps,schematic\n"
                                       "spacing,sscold,510,ps,schematic\n")
    status, records = run(tmp_path, corners="sscold", runs=runs)
    assert status == 0
    assert records[("peaking", "sscold")]["status"] == "met"


def test_bench_without_rows_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, benches=("nobench",))


def test_table_puts_locked_columns_first(tmp_path):
    run(tmp_path, corners="sscold", extra=("--beside", str(CASES / "runs"), "--beside-corners", "ssbcs"))
    lines = (tmp_path / "table.rst").read_text().splitlines()
    header = lines[1].split()
    assert header[-2:] == ["ssbcs", "sscold"]
    gain = next(line for line in lines if " gain " in line)
    assert gain.split()[-3:] == ["18.5", "16.74", "(missed)"]
