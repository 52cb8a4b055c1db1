#!/usr/bin/env python3
# Negative-Miller margin of the limiting amplifier, on whichever netlist of la signoff gives.

import os

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import pathlib  # noqa: E402
import sys  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from garvo import miller  # noqa: E402
from garvo.waveform import read_wrdata  # noqa: E402
from model.blocks import cpu_seconds, printed, run_ngspice, spiceinit  # noqa: E402

GRID = [round(1 + 0.1 * step, 2) for step in range(71)]   # k from 1 to 8
STRIDE = 5                  # AC at every 0.5 of k first, then at 0.1 inside
STEP_EMF = 2e-3             # differential far-end step, small enough to stay linear
STEP_TIME = 0.2e-9
AC = "ac dec 100 10meg 20g"
TRAN = "tran 2p 4n 0 5p"
PARAMETER = "kmiller"
CLOCKS = ("vclkd", "vclkdb", "vclke", "vclkeb")
ROUTE_CAP = 30e-15          # top-level route to the samplers a side, drawn by no layout

# Static clocks as in the slice: all samplers in reset, or two of them evaluating. The four
# load the same nodes alike, so one pair stands for both halves of the clocking.
STATES = {
    "reset": (),
    "d_eb": ("vclkd", "vclkeb"),
}


# DECK PIECES

def slice_deck(title, header, netlist, k, control, high=()):
    step = STEP_EMF / 2
    rise = STEP_TIME + 20e-12
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param {PARAMETER}={k}",
        "",
        "* SUPPLY AND REFERENCE",
        "vdd vdd 0 {vdd}",
        "iiref vdd iref 50u",
        "",
        "* FAR END",
        f"vsp emfp 0 dc 0 ac 0.5 pwl(0 0 {STEP_TIME:g} 0 {rise:g} {step:g})",
        f"vsn emfn 0 dc 0 ac -0.5 pwl(0 0 {STEP_TIME:g} 0 {rise:g} {-step:g})",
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
        "* SAMPLER LOAD",
        "vtrim5 trimhi 0 {vdd}",
        *[f"{clock} {clock[1:]} 0 {{vdd}}" if clock in high else f"{clock} {clock[1:]} 0 0"
          for clock in CLOCKS],
        *[f"xs{index} outp outn {clock[1:]} 0 trimhi 0 0 0 0 0 q{index} qb{index} ibias_dac "
          "vcm_ref vdd 0 sampler" for index, clock in enumerate(CLOCKS)],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


# OPERATING POINT

PORTS = {"inp": "corep", "inn": "coren", "outp": "outp", "outn": "outn"}


def deck_node(name):
    return PORTS.get(name, f"xla.{name}")


def capacitances(folder, header, netlist, sides):
    """Gate capacitances of each side's input devices, its Miller cap and each stage's gain."""
    cgs = {}
    cgd = {}
    cmim = {}
    for side in sides.values():
        for device in side["devices"]:
            instance = f"@n.xla.{device}.nsg13_lv_nmos"
            cgs[device] = (f"{instance}[cgs]", f"{instance}[cgsol]")
            cgd[device] = (f"{instance}[cgd]", f"{instance}[cgdol]")
        cmim[side["miller"]] = f"@c.xla.{side['miller']}.c1[capacitance]"
    names = ([name for pair in list(cgs.values()) + list(cgd.values()) for name in pair]
             + list(cmim.values()))

    # Differential gain of each stage at 100 MHz, above the offset loop and below the poles.
    # Every print comes after the last analysis, so that no note on stderr splits a number.
    control = [f"let stage_gains = vector({len(miller.STAGES)})",
               f"ac lin 1 {miller.REFERENCE_HZ:g} {miller.REFERENCE_HZ:g}"]
    for index, (first, second) in enumerate(miller.STAGES.values()):
        gate = f"v({deck_node(first[0])}) - v({deck_node(second[0])})"
        drain = f"v({deck_node(second[1])}) - v({deck_node(first[1])})"
        control.append(f"let stage_gains[{index}] = mag({drain}) / mag({gate})")
    control += ["op"] + [f"print {name}" for name in names]
    for index, stage in enumerate(miller.STAGES):
        control += [f"let stage_gain_{stage} = stage_gains[{index}]", f"print stage_gain_{stage}"]
    log = run_ngspice(folder, "miller_op", slice_deck("la_miller: operating point", header,
                                                       netlist, 1, control))
    values = {name: printed(log, name) for name in names}
    gains = {stage: printed(log, f"stage_gain_{stage}") for stage in miller.STAGES}

    # PSP gives the intrinsic and overlap parts apart, and names the drain by its bias
    # whichever way the netlist lists it
    result = {}
    for name, side in sides.items():
        gate_drain = side["wire_gd"] + sum(values[part] for device in side["devices"]
                                           for part in cgd[device])
        gate_source = sum(values[part] for device in side["devices"] for part in cgs[device])
        result[name] = {"cgd": gate_drain, "cgs": gate_source,
                        "cmim": values[cmim[side["miller"]]]}
    return result, gains


# SEARCH

def gain_states(folder, header, netlist, vdd, index):
    """Peaking and 100 MHz gain at GRID[index] in each clock state."""
    control = ["save outp outn emfp emfn"]
    for state, high in STATES.items():
        control += [f"alter @{clock}[dc] = {vdd if clock in high else 0}" for clock in CLOCKS]
        control += [AC, "let gain = vdb(outp, outn) - vdb(emfp, emfn) + 6.0206",
                    f"wrdata ac_{index}_{state}.txt gain"]
    run_ngspice(folder, f"miller_ac_{index}",
                slice_deck(f"la_miller: gain at k {GRID[index]}", header, netlist, GRID[index],
                           control))
    result = {}
    for state in STATES:
        table = read_wrdata(folder / f"ac_{index}_{state}.txt", ["gain"])
        result[state] = (miller.peaking_db(table["frequency"], table["gain"]),
                         miller.gain_at(table["frequency"], table["gain"]))
    return result


def ringing(folder, header, netlist, index, state, gain_db):
    control = ["save outp outn", TRAN, "let vdiff = v(outp) - v(outn)",
               f"wrdata tran_{index}.txt vdiff"]
    run_ngspice(folder, f"miller_tran_{index}",
                slice_deck(f"la_miller: step at k {GRID[index]}", header, netlist, GRID[index],
                           control, STATES[state]))
    table = read_wrdata(folder / f"tran_{index}.txt", ["vdiff"])
    output_step = 10 ** (gain_db / 20) * STEP_EMF / 2
    return miller.sustained(table["time"], table["vdiff"], STEP_TIME, output_step)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    spiceinit(folder)

    # RATIOS AT THE DRAWN SIZE
    sides = miller.find_sides(text)
    drawn, stage_gains = capacitances(folder, header, os.environ["SIGNOFF_NETLIST"], sides)
    ratios = {name: (drawn[name]["cmim"] + side["wire_miller"]) / drawn[name]["cgd"]
              for name, side in sides.items()}
    stages = {stage: miller.largest({name: ratio for name, ratio in ratios.items()
                                     if sides[name]["stage"] == stage})[1]
              for stage in miller.STAGES}
    worst_stage, worst = miller.largest(stages)
    inputs = miller.stage_inputs(
        sides, {name: {"cgs": drawn[name]["cgs"], "cgd": drawn[name]["cgd"],
                       "cmim": drawn[name]["cmim"] + side["wire_miller"]}
                for name, side in sides.items()}, stage_gains)

    # SCALED COPY
    scaled = {side["miller"]: (side["gate"], side["opposite"], drawn[name]["cmim"])
              for name, side in sides.items()}
    netlist = folder / "la_scaled.spice"
    netlist.write_text(miller.scaled_netlist(text, scaled))

    # FIRST K THAT PEAKS OR RINGS
    vdd = float(os.environ["SIGNOFF_VDD"])
    gains = {}
    verdicts = {}

    def worst_state(index):
        if index not in gains:
            gains[index] = gain_states(folder, header, netlist, vdd, index)
        return miller.largest({state: peaking for state, (peaking, _) in gains[index].items()})

    def peaks(index):
        return worst_state(index)[1] >= miller.PEAKING_LIMIT_DB

    def peaks_past_spec(index):
        return worst_state(index)[1] >= miller.SPEC_PEAKING_DB

    def rings(index):
        state = worst_state(index)[0]
        verdicts[index] = ringing(folder, header, netlist, index, state, gains[index][state][1])
        return verdicts[index]

    limit = miller.first_limit(len(GRID), peaks, rings, STRIDE)

    spec_limit = miller.spec_limit(len(GRID), peaks_past_spec, limit, STRIDE)

    for stage, ratio in stages.items():
        print(f"miller_ratio_{stage} = {ratio:.4g}")
    print(f"miller_ratio_drawn = {worst:.4g}")
    print(f"miller_peaking_drawn_db = {worst_state(0)[1]:.3f}")
    for number, stage in enumerate(miller.STAGES, 1):
        print(f"stage{number}_gain = {stage_gains[stage]:.4g}")
        print(f"stage{number}_cin_ff = {inputs[stage] * 1e15:.3f}")
    for name in sorted(sides):
        print(f"miller_cgs_{name}_ff = {drawn[name]['cgs'] * 1e15:.3f}")
        print(f"miller_cgd_{name}_ff = {drawn[name]['cgd'] * 1e15:.3f}")
        print(f"miller_cmim_{name}_ff = {drawn[name]['cmim'] * 1e15:.3f}")
    if limit is None:
        print(f"la_miller: no 3 dB peaking and no sustained ringing up to k of {GRID[-1]}, "
              "so the margin printed is a lower bound")
        margin = GRID[-1]
    else:
        cause = "rings on" if verdicts.get(limit) else "peaks by 3 dB"
        print(f"la_miller: first k that {cause} is {GRID[limit]}, largest drawn ratio in stage "
              f"{worst_stage}")
        margin = GRID[limit]
    print(f"miller_margin_bound = {int(limit is None)}")
    if spec_limit is None:
        print(f"la_miller: no {miller.SPEC_PEAKING_DB} dB peaking up to k of {GRID[-1]}, so the "
              "margin printed for it is a lower bound")
    print(f"miller_margin_1p5db_bound = {int(spec_limit is None)}")
    print(f"miller_margin_1p5db = {GRID[-1] if spec_limit is None else GRID[spec_limit]:.2f}")
    print(f"miller_margin = {margin:.2f}")
    print(f"miller_ratio_limit = {margin * worst:.4g}")
    print(f"miller_ac_runs = {len(gains)}")
    print(f"miller_transients = {len(verdicts)}")
    print(f"miller_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
