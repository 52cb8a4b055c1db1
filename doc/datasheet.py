import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
MARKER = re.compile(r"^\.\. generated:: (\S+)\s*$")
FIGURE = re.compile(r"^(\s*\.\. (?:figure|image):: )(\S+)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured)\b")
PASSIVES = (("res", "rsil"), ("cap", "cap_cmim"), ("hbt", "HBT"))
DOCUMENT = re.compile(r"doc/[\w/.-]+?\.rst((?:, _\d+\.rst)*)")


class DatasheetError(RuntimeError):
    pass


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable TOML ({error})")


class Config:
    """A sign-off configuration with its included limits file."""

    def __init__(self, path, root):
        self.path = path
        text = read_toml(root / path)
        self.name = text.get("name", Path(path).stem)
        self.locked_path = text.get("include")
        locked = read_toml(root / self.locked_path) if self.locked_path else {}
        self.corners = locked.get("corner", []) + text.get("corner", [])
        self.locked_rows = locked.get("spec", [])
        self.own_rows = text.get("spec", [])
        self.benches = {bench["name"]: bench for bench in text.get("bench", [])}
        self.library = text.get("library", {})
        self.extra_cells = [Path(item).stem for item in text.get("spice", {}).get("include", [])]
        if not self.corners:
            raise DatasheetError(f"{path}: no [[corner]] in it or its include")
        for row in self.locked_rows + self.own_rows:
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    @property
    def rows(self):
        return {row["name"]: row for row in self.locked_rows + self.own_rows}


def parse_where(where, corners):
    match = re.match(r"^([A-Za-z0-9_]+)(.*)$", where)
    if not match or match.group(1) not in corners:
        return None
    corner, rest = match.group(1), match.group(2)
    place = {"corner": corner, "sample": None, "statistic": None, "at": ()}
    rest = rest.lstrip(", ")
    statistic = re.search(r"(\w+) of (\d+) samples", rest)
    if statistic:
        place["statistic"] = statistic.group(1)
        rest = rest.replace(statistic.group(0), "")
    sample = re.search(r"sample (\d+)", rest)
    if sample:
        place["sample"] = int(sample.group(1))
        rest = rest.replace(sample.group(0), "")
    pairs = re.findall(r"(\w+)=(\S+)", rest)
    place["at"] = tuple(pairs)
    rest = re.sub(r"\w+=\S+", "", rest)
    if rest.strip(" ,"):
        return None
    return place


def read_values(path, config):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = config.rows
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_FIELDS:
            raise DatasheetError(f"{path}: header {header} is not {','.join(VALUE_FIELDS)}")
        for number, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(VALUE_FIELDS):
                raise DatasheetError(f"{path}, line {number}: {len(record)} fields, not 5")
            name, where, text, unit, netlist = record
            if name not in rows:
                raise DatasheetError(f"{path}, line {number}: row {name!r} is in no [[spec]] of {config.path}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {text!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value {text!r} is not finite")
            place = parse_where(where, config.corner_names)
            if place is None:
                raise DatasheetError(f"{path}, line {number}: where {where!r} names no corner of {config.path}")
            expected = rows[name].get("unit", "")
            if unit != expected:
                raise DatasheetError(f"{path}, line {number}: unit {unit!r} of {name}, "
                                     f"{config.path} gives {expected!r}")
            values.setdefault(name, []).append(dict(place, value=value, netlist=netlist))
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not readable JSON ({error})")
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path}: no verdict among {', '.join(VERDICTS)}")
    if report["verdict"] in ("PARTIAL", "ERROR"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}, so the run is not a whole sign-off run")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise DatasheetError(f"{path}: no spec check")
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items", []), list):
            raise DatasheetError(f"{path}: check {name} has no status or items")
    return report


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    pending = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, separator, reason = line.partition("  ")
        if not separator or not key.strip() or " " in key or not reason.strip():
            raise DatasheetError(f"{path}, line {number}: not 'key, two spaces, reason'")
        pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, config_name, row_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2].split("/")[0]):
                return reason
    return None


def cell_list(path):
    lines = path.read_text().splitlines()
    cells = {}
    for line, following in zip(lines, lines[1:] + [""]):
        if line.startswith("* ") and following.lower().startswith(".subckt"):
            name, _, rest = line[2:].partition(",")
            cells[name.strip()] = "extracted" in rest
    return cells


def bench_cells(folder):
    lists = sorted(folder.glob("*/cells.spice"))
    if not lists:
        raise DatasheetError(f"{folder}: no run folder with a cells.spice")
    cells = cell_list(lists[0])
    for path in lists[1:]:
        if cell_list(path) != cells:
            raise DatasheetError(f"{path}: its cells differ from those of {lists[0]}")
    return cells


# FIGURES

def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        return "printed"
    return text + " (stretch)" if row.get("stretch") else text


def worst(row, values):
    low, high = row.get("min"), row.get("max")
    if len(values) == 1:
        return number(values[0])
    if low is not None and high is None:
        return number(min(values))
    if high is not None and low is None:
        return number(max(values))
    return f"{number(min(values))} to {number(max(values))}"


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def at_text(pairs):
    words = []
    for key, value in pairs:
        if key == "temp":
            words.append(f"{value} C")
        elif key == "vdd":
            words.append(f"{value} V")
        else:
            words.append(f"{key} {value}")
    return ", ".join(words)


def corner_cells(row, values, corners):
    cells = {}
    for corner in corners:
        groups = {}
        for entry in values:
            if entry["corner"] == corner:
                groups.setdefault(entry["at"], []).append(entry["value"])
        texts = []
        for pairs, numbers in groups.items():
            text = worst(row, numbers)
            texts.append(f"{text} at {at_text(pairs)}" if pairs else text)
        cells[corner] = "; ".join(texts)
    return cells


def expected_corners(row, config):
    if "corners" in row:
        return row["corners"]
    if row.get("samples"):
        # Mismatch rows run at the typical corner alone unless they name their corners
        typical = [corner["name"] for corner in config.corners if corner.get("process") == "tt"]
        return typical[:1] or config.corner_names[:1]
    return config.corner_names


def row_status(row, item, stretch_notes, pending):
    if row.get("stretch"):
        outcome = stretch_notes.get(row["name"])
        if outcome is None:
            return "open" if pending else None
        return {"met": "met (stretch)", "missed": "missed (stretch)", "measured": "printed"}[outcome]
    if item is None:
        return "open" if pending else None
    if item["status"] == "pass":
        return "met"
    if row.get("out_of_reach"):
        return "not met, out of reach"
    if pending or item.get("pending"):
        return "not met, open"
    return "not met"


# VIEWS

class Views:
    """The view of each bench's figures, from its cells in the run and the settings."""

    def __init__(self, settings, config, run_folder):
        self.config = config
        self.benches = {}
        bench_settings = settings.get("bench", {})
        for name in config.benches:
            folder = run_folder / "spec" / name
            if not folder.is_dir():
                self.benches[name] = {"view": "not run", "holds": "not run", "cells": None}
                continue
            cells = bench_cells(folder)
            override = bench_settings.get(name, {})
            if "view" in override:
                self.benches[name] = self.from_settings(name, override, cells, folder)
            elif cells:
                self.benches[name] = self.from_cells(cells)
                if "note" in override:
                    self.benches[name]["holds"] += ". " + override["note"]
            else:
                raise DatasheetError(f"bench {name} of {config.path} holds no cells in {folder} "
                                     f"and the datasheet settings give it no view")
        self.rows = settings.get("row", {})

    def from_settings(self, name, override, cells, folder):
        for key in ("view", "holds"):
            if key not in override:
                raise DatasheetError(f"datasheet settings: bench {name} has no {key}")
        extracted = sorted(cell for cell, drawn in cells.items() if drawn)
        if sorted(override.get("extracted", [])) != extracted:
            raise DatasheetError(f"datasheet settings: bench {name} gives extracted cells "
                                 f"{override.get('extracted', [])}, the run's cell list in {folder} {extracted}")
        return {"view": override["view"], "holds": override["holds"], "cells": cells}

    def from_cells(self, cells):
        own = set(self.config.library.get("cells", []))
        extracted = [cell for cell, drawn in cells.items() if drawn]
        schematic = [cell for cell, drawn in cells.items() if not drawn] + self.config.extra_cells
        if extracted and own and own <= set(extracted):
            view = "extracted"
        elif extracted:
            view = f"schematic ({', '.join(extracted)} extracted)"
        else:
            view = "schematic"
        parts = []
        if extracted:
            parts.append(f"{joined(extracted)} extracted by Magic")
        if schematic:
            parts.append(f"{joined(schematic)} as schematic")
        return {"view": view, "holds": "; ".join(parts), "cells": cells}

    def of_row(self, row):
        bench = row["figure"].split(".")[0]
        if bench not in self.benches:
            if bench in self.config.library.get("cells", []):
                return "layout", bench
            raise DatasheetError(f"row {row['name']} of {self.config.path}: bench {bench} is not configured")
        view = self.benches[bench]["view"]
        override = self.rows.get(row["name"])
        if override:
            view = override.replace("{bench}", view)
        return view, bench


# DOCUMENT TITLES

def document_title(path, root):
    target = root / path
    if not target.is_file():
        return None
    lines = target.read_text().splitlines()
    return lines[0].strip() if lines else None


def cite_documents(text, root):
    def replace(match):
        first = match.group(0).split(",")[0]
        paths = [first]
        stem = re.sub(r"_\d+\.rst$", "", first)
        for extra in re.findall(r"_(\d+)\.rst", match.group(1)):
            paths.append(f"{stem}_{extra}.rst")
        titles = [document_title(path, root) for path in paths]
        if None in titles:
            return match.group(0)
        return "; ".join(f"*{title}*" for title in titles)
    return DOCUMENT.sub(replace, text)


# RST PIECES

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + rows:
        for index, cell in enumerate(record):
            text = str(cell).replace("\n", " ") if cell not in (None, "") else ""
            lines.append(("   * - " if index == 0 else "     - ") + text if text else
                         ("   * -" if index == 0 else "     -"))
    return "\n".join(lines)


def escape(text):
    return text.replace("*", r"\*").replace("`", r"\`").replace("|", r"\|")


class Datasheet:
    def __init__(self, root, build, run, settings, config_paths):
        self.root, self.build, self.run = root, build, run
        self.settings = settings
        self.pending = read_pending(root / "signoff" / "pending")
        self.configs, self.values, self.reports, self.views = [], {}, {}, {}
        for path in config_paths:
            config = Config(path, root)
            folder = build / "signoff" / config.name
            self.configs.append(config)
            self.values[config.name] = read_values(folder / "spec" / "values.csv", config)
            self.reports[config.name] = read_report(folder / "report.json")
            self.views[config.name] = Views(settings, config, folder)

    def results(self, config, rows):
        values = self.values[config.name]
        report = self.reports[config.name]
        spec = report["checks"]["spec"]
        items = {item.get("name"): item for item in spec.get("items", [])}
        stretch = {}
        for note in spec.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                stretch[match.group(1)] = match.group(2)
        corners = config.corner_names
        table = []
        for row in rows:
            name = row["name"]
            reason = pending_reason(self.pending, config.name, name)
            found = values.get(name, [])
            absent = [corner for corner in expected_corners(row, config)
                      if not any(entry["corner"] == corner for entry in found)]
            if absent and reason is None:
                raise DatasheetError(f"row {name} of {config.path} has no value at {', '.join(absent)} "
                                     f"in {self.build / 'signoff' / config.name / 'spec' / 'values.csv'}, "
                                     f"and signoff/pending does not list it")
            status = "open" if absent else row_status(row, items.get(name), stretch, reason)
            if status is None:
                raise DatasheetError(f"{self.build / 'signoff' / config.name / 'report.json'}: "
                                     f"no verdict on row {name}")
            cells = corner_cells(row, found, corners)
            for corner in absent:
                cells[corner] = "open"
            view, bench = self.views[config.name].of_row(row)
            figure = escape(row.get("about", name))
            samples = row.get("samples")
            if samples and not row.get("statistic"):
                figure += f", {'worst' if limit_text(row) != 'printed' else 'range'} of {samples} samples a corner"
            table.append([f"``{name}``", figure, limit_text(row)] + [cells[corner] for corner in corners]
                         + [row.get("unit", ""), status, view, bench])
        header = ["Row", "Figure", "Limit"] + corners + ["Unit", "Met", "View", "Bench"]
        widths = [12, 30, 9] + [7] * len(corners) + [6, 9, 12, 7]
        return list_table(header, table, widths)

    # GENERATED SECTIONS

    def section_corners(self):
        names, records = [], []
        for config in self.configs:
            for corner in config.corners:
                if corner["name"] in names:
                    continue
                names.append(corner["name"])
                passives = ", ".join(f"{device} {corner[key]}" for key, device in PASSIVES if key in corner)
                used = ", ".join(other.path for other in self.configs if corner["name"] in other.corner_names)
                records.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                                f"{corner.get('temp', '')} C", passives or "typical", used])
        return list_table(["Corner", "Process", "Supply", "Temperature", "Passives and HBT", "Configurations"],
                          records, [10, 8, 8, 10, 22, 30])

    def section_verdicts(self):
        lines = []
        for config in self.configs:
            report = self.reports[config.name]
            line = f"- ``signoff run {config.path}`` printed SIGNOFF {report['verdict']}."
            if report.get("not_run"):
                line += f" It did not run {', '.join(str(item) for item in report['not_run'])}."
            lines.append(line)
        return "\n".join(lines)

    def section_checks(self):
        records = []
        for config in self.configs:
            for name, check in self.reports[config.name]["checks"].items():
                if name == "spec" or check["status"] == "n/a":
                    continue
                for item in check.get("items", []):
                    records.append([config.name, name, item.get("name", ""), item.get("status", ""),
                                    escape(item.get("text", ""))])
        return list_table(["Configuration", "Check", "Item", "Status", "Result"], records, [10, 8, 22, 8, 52])

    def section_views(self):
        records = []
        for config in self.configs:
            for name, bench in self.views[config.name].benches.items():
                records.append([config.name, name, bench["view"], bench["holds"]])
        return list_table(["Configuration", "Bench", "View", "What the run simulated"], records, [12, 14, 20, 54])

    def section_extraction(self):
        lines = []
        netlists = {}
        for config in self.configs:
            for path in sorted((self.build / "signoff" / config.name / "netlists").glob("*.spice")):
                if not path.name.endswith(".schematic.spice"):
                    netlists.setdefault(path.name, []).append((config.name, path.read_bytes()))
            pex = self.reports[config.name]["checks"].get("pex")
            if pex:
                for item in pex.get("items", []):
                    text = re.sub(r" in \S+$", "", item.get("text", ""))
                    lines.append(f"- The extraction of ``{item.get('name')}`` in the {config.name} run holds "
                                 f"{text}.")
        for config in self.configs:
            labels = {}
            for entries in self.values[config.name].values():
                for entry in entries:
                    labels[entry["netlist"]] = labels.get(entry["netlist"], 0) + 1
            counts = ", ".join(f'"{label or "none"}" for {count} values' for label, count in sorted(labels.items()))
            lines.append(f"- In the {config.name} run's ``values.csv``, signoff gives the netlist as {counts}.")
        for name, copies in netlists.items():
            if len(copies) > 1:
                same = all(content == copies[0][1] for _, content in copies)
                runs = " and ".join(config for config, _ in copies)
                lines.append(f"- The {runs} runs extracted {'the same' if same else 'different'} ``{name}``.")
        return "\n".join(lines) if lines else "- No extracted netlist is in the run."

    def section_open(self):
        records = []
        for key, reason in self.pending:
            figure = ""
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                for config in self.configs:
                    if not fnmatch.fnmatchcase(config.name, parts[0]):
                        continue
                    spec = self.reports[config.name]["checks"]["spec"]
                    for item in spec.get("items", []):
                        if fnmatch.fnmatchcase(item.get("name", ""), parts[2]):
                            figure = escape(item.get("text", ""))
            records.append([f"``{key}``", figure, cite_documents(escape(reason), self.root)])
        if not records:
            return "No row is open."
        return list_table(["Item", "Figure in this run", "Reason"], records, [16, 24, 60])

    def generated(self, marker):
        if marker == "corners":
            return self.section_corners()
        if marker == "verdicts":
            return self.section_verdicts()
        if marker == "checks":
            return self.section_checks()
        if marker == "views":
            return self.section_views()
        if marker == "extraction":
            return self.section_extraction()
        if marker == "open":
            return self.section_open()
        kind, _, name = marker.partition(":")
        config = next((item for item in self.configs if item.name == name), None)
        if kind in ("locked", "own") and config is not None:
            rows = config.locked_rows if kind == "locked" else config.own_rows
            return self.results(config, rows) if rows else "This configuration has no own rows."
        raise DatasheetError(f"template: unknown section {marker!r}")

    def render(self, template, output, sources):
        lines = []
        for number, line in enumerate(template.splitlines(), start=1):
            match = MARKER.match(line)
            if match:
                lines.append(self.generated(match.group(1)))
                continue
            figure = FIGURE.match(line)
            if figure:
                plot = self.root / figure.group(2)
                if not plot.is_file():
                    raise DatasheetError(f"plot {figure.group(2)} (template line {number}) is missing")
                line = figure.group(1) + os.path.relpath(plot, output.parent)
            lines.append(line.replace("@RUN@", self.run))
        names = ", ".join(f"signoff/{config.name}" for config in self.configs)
        head = [f".. Generated by doc/datasheet.py from the sign-off outputs ({names}) of {self.run}.",
                f"   Edit the generator, {sources[0]} or {sources[1]}, not this file.", ""]
        return "\n".join(head + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run")
    parser.add_argument("build", type=Path, help="build folder holding signoff/NAME of each configuration")
    parser.add_argument("--run", required=True, help="the run that made the outputs, as the datasheet names it")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--template", default="doc/datasheet_template.rst")
    parser.add_argument("--settings", default="doc/datasheet.toml")
    parser.add_argument("--output", type=Path, default=None)
    args = parser.parse_args(argv)

    root = args.root.resolve()
    output = (args.output or root / "doc" / "datasheet.rst").resolve()
    try:
        if not args.run.strip():
            raise DatasheetError("--run is empty")
        settings = read_toml(root / args.settings)
        configs = settings.get("configurations")
        if not configs:
            raise DatasheetError(f"{args.settings}: no configurations")
        template_path = root / args.template
        if not template_path.is_file():
            raise DatasheetError(f"{template_path}: missing")
        sheet = Datasheet(root, args.build.resolve(), args.run.strip(), settings, configs)
        text = sheet.render(template_path.read_text(), output, (args.template, args.settings))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"datasheet: {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
