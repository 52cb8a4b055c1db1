#!/usr/bin/env python3
# Differential output of the limiting amplifier after a common-mode step and a supply step,
# with one stage-1 load 1% high, on whichever netlist of la signoff gives.

import os

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import pathlib  # noqa: E402
import sys  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import common_mode  # noqa: E402
from garvo.waveform import read_wrdata  # noqa: E402
from model.blocks import cpu_seconds, run_ngspice, spiceinit  # noqa: E402

RAISED_NODE = "o1n"         # stage 1 load, whose error stages 2 and 3 amplify
RAISED_FACTOR = 1.01
COMMON_STEP = 50e-3         # far-end common mode, both sides at once
SUPPLY_STEP = -50e-3        # a droop of the slice's supply, bias block included
EDGE = 100e-12
COMMON_AT = 2e-9
SUPPLY_AT = 8e-9
SETTLE = 2e-9               # the common-mode response settles within it, the supply's is read by its peak
WINDOW = 2e-9
ROUTE_CAP = 30e-15          # top-level route to the samplers a side, drawn by no layout
CLOCKS = ("vclkd", "vclkdb", "vclke", "vclkeb")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def step_deck(header, netlist, vdd, stop):
    common = pwl([(0, 0), (COMMON_AT, 0), (COMMON_AT + EDGE, COMMON_STEP)])
    supply = pwl([(0, vdd), (SUPPLY_AT, vdd), (SUPPLY_AT + EDGE, vdd + SUPPLY_STEP)])
    return "\n".join([
        "la_common_mode: common-mode and supply steps, one stage-1 load 1% high",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND REFERENCE",
        f"vdd vdd 0 {supply}",
        "iiref vdd iref 50u",
        "",
        "* FAR END",
        f"vsp emfp 0 {common}",
        f"vsn emfn 0 {common}",
        "rsp emfp farp 50",
        "rsn emfn farn 50",
        "ccp farp padp 10n",
        "ccn farn padn 10n",
        "",
        "* PADS, AMPLIFIER AND BIAS",
        "xpadp padp corep vdd 0 rx_pad",
        "xpadn padn coren vdd 0 rx_pad",
        "xla corep coren outp outn vcm_ref ibias_la vdd 0 la",
        "xbias iref ibias_la ibias_pi ibias_c2c ibias_dac vcm_ref vdd 0 bias",
        "",
        "* ROUTE TO THE SAMPLERS",
        *[f"cw{side} out{side} 0 {ROUTE_CAP:g}" for side in "pn"],
        "",
        "* SAMPLER LOAD, ALL IN RESET",
        "vtrim5 trimhi 0 {vdd}",
        *[f"{clock} {clock[1:]} 0 0" for clock in CLOCKS],
        *[f"xs{index} outp outn {clock[1:]} 0 trimhi 0 0 0 0 0 q{index} qb{index} ibias_dac "
          "vcm_ref vdd 0 sampler" for index, clock in enumerate(CLOCKS)],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
        f"tran 5p {stop:.6g} 0 20p",
        "let vdiff = v(outp) - v(outn)",
        "wrdata steps.txt vdiff",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    load = common_mode.load_resistor(text, RAISED_NODE)
    netlist = folder / "la_raised.spice"
    netlist.write_text(common_mode.raised_netlist(text, load, RAISED_FACTOR))

    stop = SUPPLY_AT + SETTLE + WINDOW + 0.5e-9
    run_ngspice(folder, "common_mode", step_deck(header, netlist, vdd, stop))
    table = read_wrdata(folder / "steps.txt", ["vdiff"])
    common_out, common_peak = common_mode.step_response(table["time"], table["vdiff"],
                                                        COMMON_AT, SETTLE, WINDOW)
    supply_out, supply_peak = common_mode.step_response(table["time"], table["vdiff"],
                                                        SUPPLY_AT, SETTLE, WINDOW)

    print(f"la_common_mode: {load} from vdd to {RAISED_NODE} raised {RAISED_FACTOR:g} times, "
          f"far-end common mode stepped {COMMON_STEP * 1e3:g} mV, supply {SUPPLY_STEP * 1e3:g} mV")
    print(f"common_step_out_mv = {common_out * 1e3:.4f}")
    print(f"common_step_peak_mv = {common_peak * 1e3:.4f}")
    print(f"supply_step_out_mv = {supply_out * 1e3:.4f}")
    print(f"supply_step_peak_mv = {supply_peak * 1e3:.4f}")
    print(f"common_mode_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
