#!/usr/bin/env python3
"""Plot of the channel model's |S21dd| from its equations and from an ngspice AC run.

Run `python3 channel/plot_loss.py` from the repository root to rewrite doc/channel_loss.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import make_channel  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(HERE), "doc", "channel_loss.png")


def main():
    params = make_channel.design()
    freq, s21 = make_channel.simulate_s21(make_channel.NETLIST, "dec 40 10meg 5g")
    line = make_channel.line_s21(freq, params)
    marker = make_channel.simulate_s21(make_channel.NETLIST, "lin 1 1g 1g")[1][0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq, 20 * np.log10(np.abs(line)), color="tab:blue", lw=2.5,
                  label="uniform RLGC line (equations)")
    axes.semilogx(freq, 20 * np.log10(np.abs(s21)), color="tab:orange", lw=1.2, ls="--",
                  label=f"{make_channel.SECTIONS}-section ladder (ngspice AC)")
    level = 20 * np.log10(abs(marker))
    axes.plot([1e9], [level], "ko", ms=5)
    axes.annotate(f"{level:.2f} dB at 1 GHz", (1e9, level), xytext=(12, 10),
                  textcoords="offset points")
    axes.set_xlim(1e7, 5e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|S21dd| in 100 ohm (dB)")
    axes.set_title("Channel model insertion loss (equations and ngspice AC, not measured)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
