#!/usr/bin/env python3
# Jitter tolerance plot for the docs, from the jtol.json that the model bench writes in its run folder.

import argparse
import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC_POINT = (1e6, 0.4)         # Hz, UIpp


def read_tolerance(path):
    """Frequencies, amplitudes and bound flags of a model bench's sweep, with its header."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        rows = data["rows"]
        frequencies = [float(row["frequency_hz"]) for row in rows]
        amplitudes = [float(row["amplitude_uipp"]) for row in rows]
        at_bound = [row["at_bound"] for row in rows]
        for key in ("source", "corner", "commit", "ppm", "bound_uipp", "resolution_uipp",
                    "track_words"):
            data[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a jitter tolerance sweep ({error})") from error
    if not rows:
        raise ValueError(f"{path}: no rows")
    if any(not isinstance(flag, bool) for flag in at_bound):
        raise ValueError(f"{path}: at_bound is not true or false")
    if any(not (math.isfinite(value) and value > 0) for value in frequencies) \
            or any(not (math.isfinite(value) and value >= 0) for value in amplitudes):
        raise ValueError(f"{path}: a frequency or amplitude out of range")
    return data, frequencies, amplitudes, at_bound


def plot(path, out, run):
    data, frequencies, amplitudes, at_bound = read_tolerance(path)
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    floor = data["resolution_uipp"]
    shown = [max(value, floor) for value in amplitudes]
    axes.loglog(frequencies, shown, "o-", color="k", lw=0.9, ms=4,
                label=f"tolerated, +-{data['ppm']:g} ppm, 1e-12 estimated")
    for frequency, value, flag in zip(frequencies, shown, at_bound):
        if flag:
            axes.annotate("bound", (frequency, value), textcoords="offset points", xytext=(4, 4),
                          fontsize=8)
    axes.plot(*SPEC_POINT, "x", color="tab:red", ms=9, mew=2, label="0.4 UIpp at 1 MHz required")
    axes.set_xlabel("sinusoidal jitter frequency (Hz)")
    axes.set_ylabel("amplitude (UIpp)")
    axes.grid(True, which="both", lw=0.3, color="0.8")
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(f"Jitter tolerance, {data['source']} at {data['corner']}\n{run}, "
                   f"commit {data['commit']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", help="jtol.json from a model bench run folder")
    parser.add_argument("--run", default="signoff sim signoff/garvo.toml model --corner tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "jtol_tt.png"))
    arguments = parser.parse_args()
    plot(arguments.sweep, arguments.out, arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
