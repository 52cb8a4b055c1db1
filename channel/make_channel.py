#!/usr/bin/env python3
"""Generator of the differential RLGC ladder that models the flex-and-package channel.

The channel is an 80 mm route (70 mm of flex and 10 mm of package) with an effective
permittivity of 3.2, so its phase delay is 477 ps. Each leg is a 50 ohm line over vss,
which gives 100 ohm differential. The coupling between the legs is neglected, so |S21dd|
in a 100 ohm differential reference equals the single-ended |S21| of one leg in 50 ohm.

Per unit length the series impedance is the DC resistance, the external inductance and
a chain of parallel R-L Foster branches with corners spaced three to every two decades.
The branch resistances scale as the square root of their corner frequency, so R(f)
rises as sqrt(f) above about 50 MHz together with the matching internal inductance.
The shunt admittance is the capacitance and series R-C branches with the same corners,
whose conductance rises with f (a constant loss tangent). These Foster forms are the
line's equations: the exact S21 of the uniform line and of the lumped ladder both
follow from them. The skin coefficient is solved so that the uniform line loses exactly
3 dB at 1 GHz. The ladder uses 32 pi sections of 15 ps, and its loss stays within
0.05 dB of the line's up to 2.5 GHz and within 0.2 dB up to 5 GHz. More sections or
branches slow the lane's transient roughly in proportion to the element count.

Run `python3 channel/make_channel.py` to rewrite channel/channel.sp. The ngspice helper
at the end runs the AC analysis that the test and the loss plot use.
"""

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "channel.sp")
COMMAND = "python3 channel/make_channel.py"

# LINE
LENGTH = 0.080                          # m
EPS_EFF = 3.2
Z_LEG = 50.0                            # ohm, each leg to vss
DESIGN_FREQ = 1e9                       # Hz, where Z_LEG and the delay hold
TARGET_LOSS_DB = 3.0                    # at DESIGN_FREQ
R_DC = 30.0                             # ohm/m, signal and return
TAN_DELTA = 0.015                       # at DESIGN_FREQ
BRANCH_FREQS = 10e6 * 10 ** (np.arange(7) / 1.5)   # 10 MHz to 100 GHz, three per two decades
SECTIONS = 32

LIGHT = 299792458.0
DELAY = LENGTH * math.sqrt(EPS_EFF) / LIGHT
L_TOTAL = Z_LEG * DELAY / LENGTH        # H/m at DESIGN_FREQ, with internal inductance
C_TOTAL = DELAY / (Z_LEG * LENGTH)      # F/m at DESIGN_FREQ, with branch capacitance


# PER-LENGTH EQUATIONS
def skin_branches(skin):
    """Foster branch R_k and L_k per metre, R_k = skin * sqrt(f_k), L_k = R_k / (2 pi f_k)."""
    resist = skin * np.sqrt(BRANCH_FREQS)

    # The lowest branch also carries the corners below 10 MHz that the chain leaves out,
    # which all act as plain resistors above 10 MHz. Without them R(f) sags below sqrt(f).
    ratio = BRANCH_FREQS[1] / BRANCH_FREQS[0]
    resist[0] *= 1 + 1 / (math.sqrt(ratio) - 1)
    return resist, resist / (2 * np.pi * BRANCH_FREQS)


def dielectric_branches(lossy):
    """Series R-C branch R_k and C_k per metre, G_k = lossy * f_k, C_k = lossy / (2 pi)."""
    conduct = lossy * BRANCH_FREQS
    return 1 / conduct, lossy / (2 * np.pi) * np.ones_like(BRANCH_FREQS)


def skin_impedance(freq, skin):
    """Series impedance of the Foster chain per metre."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
    resist, induct = skin_branches(skin)
    return np.sum(s * induct * resist / (resist + s * induct), axis=-1)


def dielectric_admittance(freq, lossy):
    """Shunt admittance of the dielectric branches per metre."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
    resist, cap = dielectric_branches(lossy)
    return np.sum(s * cap / (1 + s * resist * cap), axis=-1)


def dielectric_scale():
    """Branch scale that gives G = 2 pi f C tan(delta) at DESIGN_FREQ."""
    unit = dielectric_admittance(DESIGN_FREQ, 1.0).real
    return 2 * np.pi * DESIGN_FREQ * C_TOTAL * TAN_DELTA / unit


def line_parameters(skin):
    """Element values per metre: R_DC, external L, main C and the branch scales."""
    omega = 2 * np.pi * DESIGN_FREQ
    lossy = dielectric_scale()
    l_ext = L_TOTAL - skin_impedance(DESIGN_FREQ, skin).imag / omega
    c_main = C_TOTAL - dielectric_admittance(DESIGN_FREQ, lossy).imag / omega
    return {"r_dc": R_DC, "l_ext": l_ext, "c_main": c_main, "skin": skin, "lossy": lossy}


def series_impedance(freq, params):
    """Z(f) per metre: R_DC + j w L_ext + skin chain."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return params["r_dc"] + 1j * omega * params["l_ext"] + skin_impedance(freq, params["skin"])


def shunt_admittance(freq, params):
    """Y(f) per metre: j w C_main + dielectric branches."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1j * omega * params["c_main"] + dielectric_admittance(freq, params["lossy"])


def resistance(freq, params):
    """R(f) per metre."""
    return series_impedance(freq, params).real


def conductance(freq, params):
    """G(f) per metre."""
    return shunt_admittance(freq, params).real


# S21
def s21_from_abcd(a, b, c, d, reference=Z_LEG):
    return 2.0 / (a + b / reference + c * reference + d)


def line_s21(freq, params):
    """Exact S21 of the uniform line of LENGTH in a 50 ohm reference per leg."""
    z = series_impedance(freq, params)
    y = shunt_admittance(freq, params)
    gamma_l = np.sqrt(z * y) * LENGTH
    z_char = np.sqrt(z / y)
    return s21_from_abcd(np.cosh(gamma_l), z_char * np.sinh(gamma_l),
                         np.sinh(gamma_l) / z_char, np.cosh(gamma_l))


def ladder_s21(freq, params, sections=SECTIONS):
    """Exact S21 of the pi-section ladder that channel.sp contains."""
    step = LENGTH / sections
    z = series_impedance(freq, params) * step
    y = shunt_admittance(freq, params) * step
    a = 1 + z * y / 2
    c = y * (1 + z * y / 4)
    section = np.moveaxis(np.array([[a, z], [c, a]]), [0, 1], [-2, -1])
    total = np.linalg.matrix_power(section, sections)
    return s21_from_abcd(total[..., 0, 0], total[..., 0, 1], total[..., 1, 0], total[..., 1, 1])


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def solve_skin():
    """Skin coefficient of skin_branches (ohm/m) that gives the target loss."""
    low, high = 0.0, 1.0
    if loss_db(line_s21(DESIGN_FREQ, line_parameters(high))) < TARGET_LOSS_DB:
        raise ValueError("skin search range too small for the target loss")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if loss_db(line_s21(DESIGN_FREQ, line_parameters(middle))) < TARGET_LOSS_DB:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def design():
    return line_parameters(solve_skin())


# NETLIST
def netlist_text(params=None):
    if params is None:
        params = design()
    step = LENGTH / SECTIONS
    skin_r, skin_l = skin_branches(params["skin"])
    diel_r, diel_c = dielectric_branches(params["lossy"])
    skin_at_design = resistance(DESIGN_FREQ, params) - R_DC

    def value(number):
        return f"{number:.6e}"

    lines = [
        "* Generated file, do not edit.",
        f"* Written by `{COMMAND}` from the repository root.",
        "*",
        "* Differential flex-and-package channel, RLGC pi-section ladder per leg over vss.",
        f"* length {LENGTH * 1e3:.0f} mm, eps_eff {EPS_EFF}, phase delay {DELAY * 1e12:.1f} ps,"
        f" {Z_LEG:.0f} ohm per leg ({2 * Z_LEG:.0f} ohm differential), legs uncoupled",
        f"* per metre: R_dc {R_DC:g} ohm, L {L_TOTAL * 1e9:.2f} nH and C {C_TOTAL * 1e12:.2f} pF"
        f" at {DESIGN_FREQ / 1e9:g} GHz, tan(delta) {TAN_DELTA:g}",
        f"* per metre: L_ext {params['l_ext'] * 1e9:.3f} nH, C_main {params['c_main'] * 1e12:.3f} pF",
        f"* skin branches R_k = {params['skin']:.6e} ohm/m * sqrt(f_k / 1 Hz)",
        f"* dielectric branches G_k = {params['lossy']:.6e} S/m * f_k / 1 Hz",
        f"* R(f) = R_dc + {skin_at_design:.2f} ohm/m * sqrt(f / 1 GHz) from 50 MHz to 10 GHz within 1%",
        f"* R(1 GHz) {resistance(DESIGN_FREQ, params):.2f} ohm/m,"
        f" G(1 GHz) {conductance(DESIGN_FREQ, params) * 1e3:.4f} mS/m",
        f"* Foster corners {', '.join(f'{f:.4g}' for f in BRANCH_FREQS)} Hz",
        f"* {SECTIONS} sections of {step * 1e3:.1f} mm ({DELAY / SECTIONS * 1e12:.1f} ps)",
        f"* |S21dd| at 1 GHz: {loss_db(line_s21(DESIGN_FREQ, params)):.4f} dB (line),"
        f" {loss_db(ladder_s21(DESIGN_FREQ, params)):.4f} dB (ladder)",
        "",
        "* SERIES ARM OF ONE SECTION",
        ".subckt channel_series a b",
        f"rdc a m0 {value(R_DC * step)}",
        f"lext m0 m1 {value(params['l_ext'] * step)}",
    ]
    last = len(BRANCH_FREQS)
    for index in range(last):
        node_in = f"m{index + 1}"
        node_out = "b" if index == last - 1 else f"m{index + 2}"
        lines.append(f"rs{index} {node_in} {node_out} {value(skin_r[index] * step)}")
        lines.append(f"ls{index} {node_in} {node_out} {value(skin_l[index] * step)}")
    lines.append(".ends channel_series")

    for name, scale in (("channel_shunt", 1.0), ("channel_half_shunt", 0.5)):
        label = "FULL" if scale == 1.0 else "HALF"
        lines += ["", f"* {label} SHUNT ARM", f".subckt {name} a vss",
                  f"cmain a vss {value(params['c_main'] * step * scale)}"]
        for index in range(last):
            lines.append(f"rd{index} a d{index} {value(diel_r[index] / (step * scale))}")
            lines.append(f"cd{index} d{index} vss {value(diel_c[index] * step * scale)}")
        lines.append(f".ends {name}")

    lines += ["", "* CHANNEL", ".subckt channel inp inn outp outn vss"]
    for leg, first, final in (("p", "inp", "outp"), ("n", "inn", "outn")):
        nodes = [first] + [f"{leg}{k}" for k in range(1, SECTIONS)] + [final]
        lines.append(f"xh{leg}0 {nodes[0]} vss channel_half_shunt")
        for k in range(SECTIONS):
            lines.append(f"xs{leg}{k} {nodes[k]} {nodes[k + 1]} channel_series")
            if k < SECTIONS - 1:
                lines.append(f"xy{leg}{k + 1} {nodes[k + 1]} vss channel_shunt")
        lines.append(f"xh{leg}{SECTIONS} {nodes[-1]} vss channel_half_shunt")
    lines += [".ends channel", ""]
    return "\n".join(lines)


# NGSPICE AC RUN
def simulate_s21(netlist, sweep, workdir=None):
    """(freq, S21dd) from an ngspice AC run of netlist between 50 ohm per side.

    sweep is an ngspice AC specification, for example "lin 1 1g 1g" or "dec 50 10meg 5g".
    Raises if the netlist or ngspice is missing, ngspice reports an error or a warning,
    no table with the expected columns comes back, or |S21| is zero or above one.
    """
    netlist = os.path.abspath(netlist)
    if not os.path.isfile(netlist):
        raise FileNotFoundError(f"channel netlist not found: {netlist}")
    own_dir = None
    if workdir is None:
        own_dir = tempfile.TemporaryDirectory(prefix="channel_ac_")
        workdir = own_dir.name
    os.makedirs(workdir, exist_ok=True)
    try:
        return _run_ac(netlist, sweep, workdir)
    finally:
        if own_dir is not None:
            own_dir.cleanup()


def _run_ac(netlist, sweep, workdir):
    sys.path.insert(0, os.path.dirname(HERE))
    from garvo.waveform import read_wrdata

    deck = os.path.join(workdir, "channel_ac.cir")
    data = os.path.join(workdir, "channel_ac.txt")
    if os.path.exists(data):
        os.remove(data)
    text = f"""* channel insertion loss between 50 ohm per side
.include {netlist}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 channel
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac {sweep}
let sdd = 2*(v(outp)-v(outn))
wrdata {data} real(sdd) imag(sdd)
quit
.endc
.end
"""
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                                timeout=600, cwd=workdir)
    except FileNotFoundError as error:
        raise RuntimeError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    # ngspice skips a malformed element line with a warning and carries on
    if result.returncode != 0 or re.search(r"error|warning", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {netlist}:\n{log[-3000:]}")
    if not os.path.isfile(data):
        raise RuntimeError(f"ngspice wrote no results for {netlist}:\n{log[-3000:]}")

    table = read_wrdata(data, ["real(sdd)", "imag(sdd)"])
    if "frequency" not in table:
        raise RuntimeError(f"{data} holds no frequency column")
    s21 = table["real(sdd)"] + 1j * table["imag(sdd)"]
    if not np.all(np.isfinite(s21)) or np.any(np.abs(s21) <= 0) or np.any(np.abs(s21) > 1 + 1e-6):
        raise RuntimeError(f"ngspice returned a non-passive or empty S21 for {netlist}")
    return table["frequency"], s21


def main(argv):
    if len(argv) > 1:
        sys.stderr.write(f"usage: {COMMAND}\n")
        return 2
    params = design()
    with open(NETLIST, "w") as handle:
        handle.write(netlist_text(params))
    print(f"wrote {NETLIST}: {loss_db(line_s21(DESIGN_FREQ, params)):.4f} dB at 1 GHz (line), "
          f"{loss_db(ladder_s21(DESIGN_FREQ, params)):.4f} dB (ladder)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
