#!/usr/bin/env python3

import argparse
import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOOR_LOG10 = -7.0
KEYS = ("run", "target_rate", "points", "eye_phase_ui", "eye_log10_rate", "bathtub_width_ui",
        "eye_width_ui", "bits_per_point", "locked_code")


def read_output(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"bench output not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from error
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if not data["points"] or len(data["eye_phase_ui"]) != len(data["eye_log10_rate"]):
        raise ValueError(f"{path}: no points, or an eye curve of unequal columns")
    return data


def plot(path, out, run=None):
    data = read_output(path)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)

    # STATISTICAL EYE, one UI each side
    order = np.argsort(data["eye_phase_ui"])
    phase = np.asarray(data["eye_phase_ui"])[order]
    rate = np.maximum(np.asarray(data["eye_log10_rate"], dtype=float)[order], FLOOR_LOG10 - 1)
    turns = (-1, 0, 1)
    axes.plot(np.concatenate([phase + turn for turn in turns]), np.tile(rate, len(turns)),
              color="tab:blue", lw=1.0, label="statistical eye")

    # BATHTUB
    counted = [point for point in data["points"] if not point["upper_bound"]]
    bounds = [point for point in data["points"] if point["upper_bound"]]
    if counted:
        values = np.array([point["rate"] for point in counted])
        errors = np.maximum(values * np.array([point["bits"] for point in counted]), 1.0)
        low = np.log10(values) - np.log10(np.maximum(values * (1 - 1 / np.sqrt(errors)), 1e-12))
        high = np.log10(values * (1 + 1 / np.sqrt(errors))) - np.log10(values)
        axes.errorbar([point["phase_ui"] for point in counted], np.log10(values),
                      yerr=[np.minimum(low, 3.0), high], fmt="o", ms=3.5, color="k", capsize=2,
                      label="bathtub, counted errors")
    if bounds:
        axes.plot([point["phase_ui"] for point in bounds],
                  [math.log10(point["rate"]) for point in bounds], "v", ms=3.5, color="0.5",
                  label="bathtub, no error (upper bound)")

    target = math.log10(data["target_rate"])
    axes.axhline(target, color="tab:red", lw=0.8, ls="--",
                 label=f"rate {data['target_rate']:g}")
    axes.set_xlim(-1.05, 1.05)
    axes.set_ylim(FLOOR_LOG10, 0.0)
    axes.set_xlabel(f"phase from the locked code {data['locked_code']} (UI, 1/32 UI a code)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_title(f"Bring-up bathtub and statistical eye, model at tt: width "
                   f"{data['bathtub_width_ui']:.3f} and {data['eye_width_ui']:.3f} UI", fontsize=9)
    figure.text(0.01, 0.01, f"{run or data['run']}, {data['bits_per_point']} bits a point or more",
                fontsize=6, color="0.3")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?",
                        default=str(ROOT / "build" / "bringup_run" / "spec" / "bringup" / "tt" /
                                    "bringup" / "bathtub.json"),
                        help="bathtub.json that the bringup bench wrote")
    parser.add_argument("--out", default=str(ROOT / "doc" / "bathtub_tt.png"))
    parser.add_argument("--run", help="the run that made the file, in place of the one it names")
    arguments = parser.parse_args()
    try:
        plot(arguments.output, arguments.out, arguments.run)
    except ValueError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
