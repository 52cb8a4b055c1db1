import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\b(.*)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing report")
    return path.read_text(errors="replace")


# TIMING
def worst_slack(text, corner, name="report"):
    """Least slack of an OpenSTA report_checks listing, whose every path names the corner."""
    slacks = []
    corners = []
    for line in text.splitlines():
        found = PATH_CORNER.match(line)
        if found:
            corners.append(found.group(1))
            continue
        found = SLACK.match(line)
        if not found:
            if "slack" in line:
                raise ReportError(f"{name}: unparsed slack line {line.strip()!r}")
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise ReportError(f"{name}: unparsed slack {found.group(1)!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{name}: slack {value} is not finite")
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise ReportError(f"{name}: slack {value} marked {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no timed path")
    if len(corners) != len(slacks):
        raise ReportError(f"{name}: {len(slacks)} paths but {len(corners)} corner lines")
    others = sorted(set(corners) - {corner})
    if others:
        raise ReportError(f"{name}: paths of corner {', '.join(others)} in a {corner} report")
    return min(slacks)


def derate_pct(text, name="sdc"):
    """Least derate, in percent, over early and late, cell and net, data and clock delays."""
    factors = {}
    for line in text.replace("\\\n", " ").splitlines():
        found = DERATE.match(line.strip())
        if not found:
            continue
        words = found.group(1).split()
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1:
            # a derate on named instances or cells leaves the global figure alone
            continue
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{name}: unparsed derate {line.strip()!r}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise ReportError(f"{name}: derate without -early or -late: {line.strip()!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        paths = [path for path in ("data", "clock") if f"-{path}" in flags]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags]
        for kind in kinds or ("cell_delay", "net_delay"):
            for path in paths or ("data", "clock"):
                for edge in edges or ("rise", "fall"):
                    factors[(sides[0], kind, path, edge)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                for edge in ("rise", "fall"):
                    if (side, kind, path, edge) not in factors:
                        raise ReportError(
                            f"{name}: no {side} derate on {edge} {path} {kind.replace('_', ' ')}s")
                    value = factors[(side, kind, path, edge)]
                    margins.append(100 * (1 - value) if side == "early" else 100 * (value - 1))
    return min(margins)


# OUTPUT DELAYS
OUTPUT_PORT = re.compile(r"^\s*output\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*,?\s*(?://.*)?$")
PORT_LIST = re.compile(r"^set\s+(\w+)\s+\[get_ports\s+\{([^}]*)\}\]\s*$")
OUTPUT_DELAY = re.compile(r"^set_output_delay\s+(.*?)\s*(\$\w+|\[get_ports\s+\{[^}]*\}\]|\[.*\])\s*$")


def output_ports(verilog_text, name="rtl"):
    """Output ports of a module header, {name: width}."""
    ports = {}
    for line in verilog_text.splitlines():
        found = OUTPUT_PORT.match(line)
        if found:
            high, low, port = found.groups()
            ports[port] = abs(int(high) - int(low)) + 1 if high is not None else 1
    if not ports:
        raise ReportError(f"{name}: no output port")
    return ports


def output_delays(sdc_text, outputs, name="sdc"):
    """Max and min output delay (ns) of each output, {port: (max, min)}.

    Every output must be named, as port[*] for a bus, in a get_ports list of its own
    set_output_delay or of a variable set to one, and get exactly one max and one min.
    """
    lists = {}
    delays = {port: {} for port in outputs}
    for line in sdc_text.replace("\\\n", " ").splitlines():
        line = line.strip()
        found = PORT_LIST.match(line)
        if found:
            lists[found.group(1)] = found.group(2).split()
            continue
        if not line.startswith("set_output_delay"):
            continue
        found = OUTPUT_DELAY.match(line)
        if not found:
            raise ReportError(f"{name}: unparsed output delay {line!r}")
        options, target = found.groups()
        if target.startswith("$"):
            if target[1:] not in lists:
                raise ReportError(f"{name}: {target} is no get_ports list")
            patterns = lists[target[1:]]
        elif target.startswith("[get_ports"):
            patterns = PORT_LIST.match(f"set x {target}").group(2).split()
        else:
            raise ReportError(f"{name}: output delay on {target}, not on named ports")
        words = options.split()
        values = [word for index, word in enumerate(words)
                  if not word.startswith("-") and (index == 0 or words[index - 1] != "-clock")]
        if len(values) != 1:
            raise ReportError(f"{name}: no single delay in {line!r}")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{name}: unparsed delay {values[0]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{name}: delay {value} is not finite")
        sides = [side for side in ("max", "min") if f"-{side}" in words] or ["max", "min"]
        for pattern in patterns:
            port = pattern[:-3] if pattern.endswith("[*]") else pattern
            if port not in outputs or (outputs[port] > 1) != pattern.endswith("[*]"):
                raise ReportError(f"{name}: {pattern} is not an output, or not named whole")
            for side in sides:
                if side in delays[port]:
                    raise ReportError(f"{name}: {port} has a second {side} output delay")
                delays[port][side] = value
    missing = [f"{port} {side}" for port, given in delays.items() for side in ("max", "min")
               if side not in given]
    if missing:
        raise ReportError(f"{name}: no output delay for {', '.join(missing)}")
    return {port: (given["max"], given["min"]) for port, given in delays.items()}


# ROUTING AND ANTENNAS
def route_violations(log_text, drc_text, name="route"):
    """Detailed routing's last count, which its DRC report must repeat."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError(f"{name}: the router log has no violation count")
    logged = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if drc_text.strip() and not listed:
        raise ReportError(f"{name}: the DRC report lists no violation type")
    if listed != logged:
        raise ReportError(f"{name}: the log counts {logged} violations and the DRC report {listed}")
    return logged


def antenna_violations(log_text, name="antennas"):
    """Nets that break the antenna rule in the last check of the log."""
    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if not nets or not pins:
        raise ReportError(f"{name}: no antenna check in the log")
    nets, pins = int(nets[-1]), int(pins[-1])
    if (nets == 0) != (pins == 0):
        raise ReportError(f"{name}: {nets} nets but {pins} pins violate")
    return nets


# SIZE
def size(metrics_text, name="metrics"):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: {error}") from None
    keys = {
        "cell_count": "finish__design__instance__count",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
    }
    figures = {}
    for figure, key in keys.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ReportError(f"{name}: no positive {key}")
        figures[figure] = value
    return figures


# WHOLE RUN
def gather(reports_dir, logs_dir):
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            path = reports_dir / f"garvo_{check}_{corner}.rpt"
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(read(path), corner, path.name)
    figures["derate_pct"] = derate_pct(read(reports_dir / "garvo_final.sdc"), "garvo_final.sdc")
    figures["route_violations"] = route_violations(
        read(logs_dir / "5_2_route.log"), read(reports_dir / "5_route_drc.rpt"))
    figures["antenna_violations"] = antenna_violations(read(logs_dir / "6_report.log"), "6_report.log")
    figures.update(size(read(logs_dir / "6_report.json"), "6_report.json"))
    return figures
