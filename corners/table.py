import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

BLOCKS = {
    "la_ac": "amplifier, pad, bias",
    "sampler_codes": "sampler, trim DAC",
    "divider_states": "clkdiv, demux14",
    "pi": "pi, c2c",
    "pi_step": "pi, c2c",
}

FIELDS = ["bench", "row", "figure", "limit", "corner", "value", "unit", "status", "reason"]


def load_config(path, root):
    with open(root / path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    if "include" in config:
        specs += load_config(config["include"], root)
    specs += config.get("spec", [])
    return specs


def limit_text(spec):
    if spec.get("stretch") and "min" not in spec and "max" not in spec:
        return "printed"
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}" if low != high else f"{low:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def judge(spec, value):
    if not math.isfinite(value):
        return "failed"
    if spec.get("stretch"):
        return "printed"
    if "min" in spec and value < spec["min"]:
        return "missed"
    if "max" in spec and value > spec["max"]:
        return "missed"
    return "met"


def read_log(log_path, bench):
    # "pi ffhotlow: a=1, b=2..3 and 55 more" gives a run's figures, and a line such as
    # "pi sscold: ngspice: Error: ..." names a run that gave none
    figures, reasons, last = {}, {}, "no log"
    if not log_path.exists():
        return figures, reasons, last
    pattern = re.compile(rf"^{re.escape(bench)} (\S+): (.*)$")
    for line in log_path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match and re.match(r"^[\w.]+=", match.group(2)):
            body = re.sub(r" and \d+ more$", "", match.group(2))
            pairs = (item.split("=", 1) for item in body.split(", ") if "=" in item)
            figures[match.group(1)] = {name: value for name, value in pairs}
        elif match:
            reasons[match.group(1)] = match.group(2)
        if line.strip():
            last = line.strip()
    return figures, reasons, last


def read_values(folder):
    values = {}
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return values
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # a range figure (lowest..highest) gives two records under one row and corner
            values.setdefault((record["row"], record["where"]), []).append(record["value"])
    return values


def collect(specs, runs, benches, corners):
    records = []
    for bench in benches:
        folder = runs / bench
        values = read_values(folder)
        printed, reasons, last_line = read_log(runs / f"{bench}.log", bench)
        rows = [spec for spec in specs if spec["figure"].split(".")[0] == bench]
        if not rows:
            raise SystemExit(f"no row of the configuration reads bench {bench}")
        for spec in rows:
            for corner in corners:
                record = {
                    "bench": bench, "row": spec["name"], "figure": spec["figure"].split(".", 1)[1],
                    "limit": limit_text(spec), "corner": corner, "value": "",
                    "unit": spec.get("unit", ""), "status": "failed", "reason": "",
                }
                found = values.get((spec["name"], corner))
                figure = record["figure"]
                if found is None and figure in printed.get(corner, {}):
                    # signoff leaves a row out of values.csv at every corner once one corner
                    # gives it no value, so the figure is taken from the run's own line
                    found = printed[corner][figure].split("..")
                if found is None:
                    if not (folder / "spec" / bench / corner).exists():
                        record["reason"] = reasons.get(corner, f"not run ({last_line})")
                    else:
                        record["reason"] = reasons.get(corner, "the run gave no value")
                else:
                    try:
                        numbers = [float(text) for text in found]
                    except ValueError:
                        record["reason"] = f"unreadable value in {found!r}"
                    else:
                        record["value"] = "..".join(f"{value:.6g}" for value in sorted(numbers))
                        statuses = [judge(spec, value) for value in numbers]
                        for status in ("failed", "missed", "printed", "met"):
                            if status in statuses:
                                record["status"] = status
                                break
                        if record["status"] == "failed":
                            record["reason"] = "a value is not a finite number"
                records.append(record)
    return records


def cell(record):
    if record is None:
        return ""
    if record["status"] == "failed":
        return "failed"
    text = "..".join(f"{float(value):.4g}" for value in record["value"].split(".."))
    return text + " (missed)" if record["status"] == "missed" else text


def limit_with_unit(record):
    limit, stretch = record["limit"], ""
    if limit.endswith(" (stretch)"):
        limit, stretch = limit[:-len(" (stretch)")], " (stretch)"
    if record["unit"] and limit != "printed":
        limit += " " + record["unit"]
    return limit + stretch


def write_rst(path, records, beside, corners, beside_corners):
    columns = beside_corners + corners
    keyed = {(r["bench"], r["row"], r["corner"]): r for r in beside + records}
    header = ["Block", "Bench", "Figure", "Row", "Limit"] + columns
    lines = []
    seen = []
    for record in records:
        key = (record["bench"], record["row"])
        if key in seen:
            continue
        seen.append(key)
        lines.append([BLOCKS.get(record["bench"], record["bench"]), record["bench"], record["figure"],
                      record["row"], limit_with_unit(record)]
                     + [cell(keyed.get(key + (corner,))) for corner in columns])
    widths = [max(len(str(row[i])) for row in [header] + lines) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in lines]
    text.append(rule)
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the crossed-corner runs as a CSV and a table")
    parser.add_argument("config")
    parser.add_argument("runs", type=Path, help="folder with one signoff sim output folder and log a bench")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--rst", type=Path)
    parser.add_argument("--beside", type=Path, help="runs of other corners to print beside them")
    parser.add_argument("--beside-corners", default="tt,slow,fast")
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)

    specs = load_config(args.config, args.root)
    corners = [c for c in args.corners.split(",") if c]
    records = collect(specs, args.runs, args.benches, corners)

    beside, beside_corners = [], []
    if args.beside:
        beside_corners = [c for c in args.beside_corners.split(",") if c]
        benches = [b for b in args.benches if (args.beside / b).exists()]
        beside = collect(specs, args.beside, benches, beside_corners) if benches else []

    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(beside + records)
    if args.rst:
        write_rst(args.rst, records, beside, corners, beside_corners)

    failed = [r for r in records if r["status"] == "failed"]
    missed = [r for r in records if r["status"] == "missed"]
    for record in failed:
        print(f"failed: {record['bench']} {record['row']} at {record['corner']}: {record['reason']}")
    for record in missed:
        print(f"missed: {record['bench']} {record['row']} at {record['corner']}: "
              f"{record['value']} {record['unit']} ({record['limit']})")
    print(f"{len(records)} figures, {len(failed)} failed, {len(missed)} missed; {args.csv}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
