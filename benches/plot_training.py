#!/usr/bin/env python3
# Training trace for the README: code and trims against word clocks, from logic.py train.

import argparse
import json
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SAMPLERS = ("d0", "d1", "e0", "e1")


def read_trace(path):
    data = json.loads(pathlib.Path(path).read_text())
    trace = data.get("trace")
    if not trace or any(len(row) != 6 for row in trace):
        raise ValueError(f"{path}: no trace of [word, code, four trims]")
    columns = list(zip(*trace))
    return data, columns[0], columns[1], columns[2:]


def plot(path, out):
    data, words, codes, trims = read_trace(path)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(words, codes, lw=0.8, color="k")
    top.set_ylabel("code (binary)")
    top.set_ylim(-2, 65)
    top.axvline(data["lock_word"], color="0.6", lw=0.8, ls="--", label="LOCK read")
    top.legend(fontsize=8, loc="lower right")
    top.set_title(f"Training on the model, {data['ppm']:+.0f} ppm, seed {data['seed']}", fontsize=10)
    for name, values in zip(SAMPLERS, trims):
        bottom.step(words, values, where="post", lw=0.9, label=f"trim_{name}")
    bottom.set_ylabel("trim code")
    if all(values == trims[0] for values in trims):
        bottom.set_title("the four trims coincide", fontsize=9)
    bottom.set_xlabel("word clocks (clk125)")
    bottom.legend(fontsize=8, ncol=4, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.json"))
    parser.add_argument("--trace", help="a train result to plot instead of running train")
    parser.add_argument("--out", default=str(ROOT / "doc" / "training_tt.png"))
    arguments = parser.parse_args()
    trace = arguments.trace
    if trace is None:
        trace = ROOT / "build" / "logic" / "training_tt.json"
        trace.parent.mkdir(parents=True, exist_ok=True)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "train",
                                 arguments.params, str(trace)], cwd=ROOT)
        if result.returncode != 0:
            return result.returncode
    plot(trace, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
