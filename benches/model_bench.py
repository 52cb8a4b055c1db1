#!/usr/bin/env python3
# Model bench: block decks at the corner, then the statistical eye and the bang-bang loop.

import os

# one thread each, because the machine's cores go to the ngspice runs
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import pathlib   # noqa: E402
import sys       # noqa: E402
import time      # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cdr, eye  # noqa: E402
from model.blocks import cpu_seconds  # noqa: E402
from model.corner import check  # noqa: E402


def main():
    from model import blocks

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    start = time.monotonic()

    # BLOCK DECKS
    params = blocks.characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]), corner, blocks.STORE)
    blocks.print_stored()
    check(params)
    params.to_json(folder / "params.json")
    print(f"blocks_cpu_s = {cpu_seconds():.1f}")

    # STATISTICAL EYE
    statistical, path = eye.from_params(params)
    figures = statistical.figures()
    height, width = eye.run_inner_eye(path[0], eye.prbs7(381), 64, path[1], path[2])

    # LOOP
    loop = cdr.characterise_loop(params, statistical, path)

    print(f"noise_mv_rms = {params.noise_mv_rms:.4g}")
    print(f"rj_ps_rms = {params.rj_ps_rms:.4g}")
    print(f"trim_residual_mv = {cdr.trim_residual_v(params) * 1e3:.3g}")
    print(f"target_ber_log10 = {eye.np.log10(eye.TARGET_BER):.0f}")
    print(f"model_eye_height_mv = {figures.height_mv:.2f}")
    print(f"model_eye_width_ui = {figures.width_ui:.3f}")
    print(f"model_inner_height_mv = {figures.inner_height_mv:.2f}")
    print(f"model_inner_width_ui = {figures.inner_width_ui:.3f}")
    print(f"model_run_inner_height_mv = {height:.2f}")
    print(f"model_run_inner_width_ui = {width:.3f}")
    print(f"ber_ppm_log10 = {loop.ber_ppm_log10:.2f}")
    print(f"ber_sj_log10 = {loop.ber_sj_log10:.2f}")
    print(f"lock_word_clocks = {loop.lock_word_clocks}")
    print(f"dither_ui = {loop.dither_ui:.4f}")
    print(f"peak_error_ui = {loop.peak_error_ui:.4f}")
    print(f"loop_latency_words = {cdr.LATENCY_WORDS}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
