"""Known answers for the flow's report parsing and for flow/run.py around a stand-in flow."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

_spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reports)


def case(name):
    return (CASES / name).read_text()


# SLACK
@pytest.mark.parametrize("name, corner, slack", [
    ("setup_slow.rpt", "slow", 0.1224),
    ("hold_slow.rpt", "slow", 0.0591),
    ("setup_fast.rpt", "fast", 1.3390),
    ("hold_fast.rpt", "fast", 0.0718),
])
def test_worst_slack_of_flow_reports(name, corner, slack):
    assert reports.worst_slack(case(name), corner) == pytest.approx(slack, abs=1e-9)


@pytest.mark.parametrize("name", ["slack_worst_first.rpt", "slack_worst_last.rpt"])
def test_worst_slack_is_the_least_in_either_order(name):
    assert reports.worst_slack(case(name), "slow") == pytest.approx(-0.0310, abs=1e-9)


@pytest.mark.parametrize("name", [
    "slack_garbled.rpt", "slack_mismarked.rpt", "slack_none.rpt", "antenna.log",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.worst_slack(case(name), "slow")


def test_slack_of_another_corner_fails():
    with pytest.raises(reports.ReportError, match="corner fast"):
        reports.worst_slack(case("setup_fast.rpt"), "slow")


# DERATE
@pytest.mark.parametrize("name, percent", [
    ("final.sdc", 5.0),
    ("derate_early_tight.sdc", 3.0),
    ("derate_late_tight.sdc", 3.0),
    ("derate_split.sdc", 2.0),
])
def test_derate_is_the_least_over_every_kind(name, percent):
    assert reports.derate_pct(case(name)) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_cell_only.sdc", "derate_none.sdc", "derate_garbled.sdc"])
def test_incomplete_or_garbled_derate_fails(name):
    with pytest.raises(reports.ReportError):
        reports.derate_pct(case(name))


# OUTPUT DELAYS
CASE_OUTPUTS = {"word": 16, "code": 6, "cal": 1}


def test_output_ports_of_a_module():
    assert reports.output_ports(case("outputs_module.sv")) == CASE_OUTPUTS


def test_module_without_outputs_fails():
    with pytest.raises(reports.ReportError):
        reports.output_ports(case("route.log"))


@pytest.mark.parametrize("name", ["outputs_good.sdc", "outputs_min_first.sdc"])
def test_output_delays_in_either_order(name):
    assert reports.output_delays(case(name), CASE_OUTPUTS) == {
        "word": (5.0, 0.3), "code": (1.6, 0.1), "cal": (1.6, 0.1)}


@pytest.mark.parametrize("name, message", [
    ("outputs_blanket.sdc", "not on named ports"),
    ("outputs_missing.sdc", "cal max, cal min"),
    ("outputs_twice.sdc", "word has a second max"),
    ("outputs_garbled.sdc", "unparsed delay"),
    ("outputs_one_bit.sdc", "not named whole"),
])
def test_blanket_missing_or_garbled_output_delays_fail(name, message):
    with pytest.raises(reports.ReportError, match=message):
        reports.output_delays(case(name), CASE_OUTPUTS)


def test_every_output_of_the_logic_has_its_own_delays():
    outputs = reports.output_ports((ROOT / "rtl" / "rx_logic.sv").read_text())
    delays = reports.output_delays((ROOT / "flow" / "constraint.sdc").read_text(), outputs)
    assert set(delays) == {"rdata", "word", "code", "trim_d0", "trim_d1", "trim_e0", "trim_e1",
                           "cal"}
    assert delays["word"] == delays["rdata"] == (5.0, 0.0)
    assert all(delays[port] == (1.6, 0.0) for port in set(delays) - {"word", "rdata"})


# ROUTING AND ANTENNAS
def test_route_violations_clean():
    assert reports.route_violations(case("route.log"), case("route_clean.drc")) == 0


def test_route_violations_counted():
    assert reports.route_violations(case("route_two.log"), case("route_two.drc")) == 2


@pytest.mark.parametrize("log, drc", [
    ("route.log", "route_two.drc"),
    ("route_two.log", "route_clean.drc"),
    ("route_cut.log", "route_clean.drc"),
    ("antenna.log", "route_clean.drc"),
    ("route.log", "slack_none.rpt"),
])
def test_route_violations_disagreeing_or_missing_fail(log, drc):
    with pytest.raises(reports.ReportError):
        reports.route_violations(case(log), case(drc))


def test_antenna_violations():
    assert reports.antenna_violations(case("antenna.log")) == 0
    assert reports.antenna_violations(case("antenna_three.log")) == 3


@pytest.mark.parametrize("name", ["antenna_no_pins.log", "route_cut.log"])
def test_antenna_check_missing_fails(name):
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(case(name))


# SIZE
def test_size():
    assert reports.size(case("report.json")) == {
        "cell_count": 4915, "core_area_um2": 153805, "die_area_um2": 189412}


@pytest.mark.parametrize("name", ["report_cut.json", "report_no_core.json"])
def test_bad_size_fails(name):
    with pytest.raises(reports.ReportError):
        reports.size(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.read(tmp_path / "garvo_setup_slow.rpt")


# RUN SCRIPT AROUND A STAND-IN FLOW
PLACES = {
    "setup_slow.rpt": "reports/garvo_setup_slow.rpt",
    "hold_slow.rpt": "reports/garvo_hold_slow.rpt",
    "setup_fast.rpt": "reports/garvo_setup_fast.rpt",
    "hold_fast.rpt": "reports/garvo_hold_fast.rpt",
    "final.sdc": "reports/garvo_final.sdc",
    "route_clean.drc": "reports/5_route_drc.rpt",
    "route.log": "logs/5_2_route.log",
    "antenna.log": "logs/6_report.log",
    "report.json": "logs/6_report.json",
}


def stand_in_flow(folder, status=0, leave_out=()):
    design = "ihp-sg13g2/rx_logic/base"
    lines = ["all:"]
    for where in ("reports", "logs", "results"):
        lines.append(f"\tmkdir -p $(WORK_HOME)/{where}/{design}")
    for name, place in PLACES.items():
        if name not in leave_out:
            where, target = place.split("/")
            lines.append(f"\tcp {CASES / name} $(WORK_HOME)/{where}/{design}/{target}")
    lines.append(f"\ttouch $(WORK_HOME)/results/{design}/6_final.gds")
    lines.append(f"\texit {status}")
    folder.mkdir()
    (folder / "Makefile").write_text("\n".join(lines) + "\n")
    return folder


def run_script(tmp_path, flow_home):
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_run_prints_every_figure(tmp_path):
    stale = tmp_path / "run" / "orfs" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("from an earlier run")
    result = run_script(tmp_path, stand_in_flow(tmp_path / "flow"))
    assert result.returncode == 0, result.stderr
    assert not stale.exists()
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["setup_slack_slow_ns"] == "0.1224"
    assert figures["hold_slack_slow_ns"] == "0.0591"
    assert figures["setup_slack_fast_ns"] == "1.3390"
    assert figures["hold_slack_fast_ns"] == "0.0718"
    assert figures["derate_pct"] == "5.0000"
    assert figures["route_violations"] == "0"
    assert figures["antenna_violations"] == "0"
    assert figures["cell_count"] == "4915"
    assert figures["core_area_um2"] == "153805"
    assert figures["die_area_um2"] == "189412"
    assert float(figures["flow_wall_s"]) >= 0
    assert float(figures["cpu_s"]) >= 0
    assert len(figures) == 12


def test_run_fails_when_the_flow_fails(tmp_path):
    result = run_script(tmp_path, stand_in_flow(tmp_path / "flow", status=2))
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert "slack" not in result.stdout


def test_run_fails_on_a_missing_report(tmp_path):
    result = run_script(tmp_path, stand_in_flow(tmp_path / "flow", leave_out=("hold_fast.rpt",)))
    assert result.returncode != 0
    assert "garvo_hold_fast.rpt: missing report" in result.stderr
