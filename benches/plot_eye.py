#!/usr/bin/env python3
# Eye diagram at the data-sampler input from a lane run folder (lane.dat).
# Usage: python3 benches/plot_eye.py RUN_FOLDER OUTPUT.png "caption"

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from garvo import eye, prbs, waveform  # noqa: E402
from lane import BITS_SENT, MIN_EYE_BITS, SETTLE_BITS, UI, eye_centre  # noqa: E402


def main(folder, output, caption):
    table = waveform.read_wrdata(pathlib.Path(folder) / "lane.dat", ["v(xs.sin_p)", "v(xs.sin_n)"])
    time = table["time"]
    vdiff = table["v(xs.sin_p)"] - table["v(xs.sin_n)"]
    sent = prbs.prbs7(BITS_SENT)
    opening = eye.measure_eye(time, vdiff, sent, 0.0, settle_bits=SETTLE_BITS,
                              min_bits=MIN_EYE_BITS)

    # FOLD TWO UI ABOUT THE EYE CENTRE
    step = UI / 64
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, vdiff)
    start = eye_centre(opening) + SETTLE_BITS * UI - UI
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for first in np.arange(start, time[-1] - 2 * UI, UI):
        window = (grid >= first) & (grid < first + 2 * UI)
        axes.plot((grid[window] - first) / UI - 1.0, values[window] * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(f"{caption}\nheight {opening.height_mv:.0f} mV, width {opening.width_ui:.2f} UI",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUTPUT.png CAPTION")
    main(*sys.argv[1:])
