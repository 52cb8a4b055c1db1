import pathlib
import re

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError

PERIOD = 1e-9
STEP_AT = 5e-9
TAU = 100e-12


# STEP RESPONSE

def step_wave(gain=4.3, emf=2e-3, ripple=5e-3, delay=0.0, drift=0.0):
    time = np.arange(0, 12e-9, 2e-12)
    output = ripple * np.sin(2 * np.pi * 4 * time / PERIOD) + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    output = output + drift * time
    late = time - STEP_AT - delay
    output = output + np.where(late > 0, gain * emf * (1 - np.exp(-late / TAU)), 0.0)
    return time, output


def test_step_known_gain_and_delay():
    time, output = step_wave()
    response, delay = blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)
    assert response.size == 1201
    assert response[-1] == pytest.approx(4.3, rel=1e-3)
    assert response[0] == pytest.approx(0.0, abs=0.01)
    assert delay == pytest.approx(TAU * np.log(2), abs=1e-12)


def test_step_drift_before_the_step_cancels():
    time, output = step_wave(drift=-0.05e9 * 2e-3)
    response, delay = blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)
    assert response[-1] == pytest.approx(4.3, rel=1e-3)
    assert delay == pytest.approx(TAU * np.log(2), abs=1e-12)


def test_step_delay_follows_a_later_step():
    time, output = step_wave(delay=40e-12)
    _, delay = blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)
    assert delay == pytest.approx(40e-12 + TAU * np.log(2), abs=1e-12)


def test_step_normalised_to_the_emf():
    time, output = step_wave()
    response, _ = blocks.step_response(time, output, STEP_AT, 4e-3, PERIOD, 5e-12, 6e-9)
    assert response[-1] == pytest.approx(2.15, rel=1e-3)


def test_inverted_step_keeps_its_sign_and_delay():
    time, output = step_wave(gain=-4.3)
    response, delay = blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)
    assert response[-1] == pytest.approx(-4.3, rel=1e-3)
    assert delay == pytest.approx(TAU * np.log(2), abs=1e-12)


def test_step_without_gain_fails():
    time, output = step_wave(gain=0.0)
    with pytest.raises(BlockError, match="no gain"):
        blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)


def test_step_short_or_garbled_wave_fails():
    time, output = step_wave()
    with pytest.raises(BlockError, match="cover"):
        blocks.step_response(time[time < 9e-9], output[time < 9e-9], STEP_AT, 2e-3, PERIOD,
                             5e-12, 6e-9)
    output[100] = np.nan
    with pytest.raises(BlockError, match="non-finite"):
        blocks.step_response(time, output, STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)
    with pytest.raises(BlockError):
        blocks.step_response(time, output[:-1], STEP_AT, 2e-3, PERIOD, 5e-12, 6e-9)


# STATIC CURVE

def curve(x):
    return 0.3 * np.tanh(x / 0.035) + 0.01


def ramp_wave(lag=150e-12, order=(1, -1)):
    time = np.arange(0, 40e-9, 5e-12)
    first = order[0] * (-0.2 + 0.4 * time / 20e-9)
    second = order[0] * (0.2 - 0.4 * (time - 20e-9) / 20e-9)
    vin = np.where(time < 20e-9, first, second)
    vout = curve(np.interp(time - lag, time, vin))
    return time, vin, vout


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_curve_cancels_the_lag_in_either_order(order):
    time, vin, vout = ramp_wave(order=order)
    grid, out = blocks.static_curve(time, vin, vout, [(0, 20e-9), (20e-9, 40e-9)], 2.5e-3)
    assert grid[0] == pytest.approx(-0.195, abs=0.006)
    assert grid[-1] == pytest.approx(0.195, abs=0.006)
    assert np.all(np.diff(grid) > 0)
    assert np.max(np.abs(out - curve(grid))) < 3e-3
    assert out[np.argmin(np.abs(grid - 0.1))] == pytest.approx(0.31, abs=3e-3)
    assert out[np.argmin(np.abs(grid + 0.1))] == pytest.approx(-0.29, abs=3e-3)


def test_curve_needs_both_directions():
    time, vin, vout = ramp_wave()
    with pytest.raises(BlockError, match="rising and a falling"):
        blocks.static_curve(time, vin, vout, [(0, 20e-9)], 2.5e-3)


def test_curve_garbled_input_fails():
    time, vin, vout = ramp_wave()
    vout[10] = np.inf
    with pytest.raises(BlockError, match="non-finite"):
        blocks.static_curve(time, vin, vout, [(0, 20e-9), (20e-9, 40e-9)], 2.5e-3)
    time, vin, vout = ramp_wave()
    with pytest.raises(BlockError, match="too few"):
        blocks.static_curve(time, vin, vout, [(50e-9, 60e-9), (20e-9, 40e-9)], 2.5e-3)


# INTERPOLATOR WALK

DWELL = 4e-9
START = 2e-9


def walk(phase, deviants=(), codes=6):
    """Edges of a code walk with the given phase per code; the first edge after each load
    still has the last code's phase. deviants: (code, edge index, shift)."""
    reference = np.arange(0, START + codes * DWELL + 2e-9, PERIOD) + 50e-12
    loads = [START + code * DWELL + 0.3e-9 for code in range(codes)]
    edges = []
    for code in range(codes):
        for index in range(4):
            cycle = START + code * DWELL + index * PERIOD + 50e-12
            shown = phase(code - 1) if index == 0 and code > 0 else phase(code)
            shift = sum(s for c, i, s in deviants if c == code and i == index)
            edges.append(cycle + PERIOD + shown + shift)
    return np.array(edges), reference, loads


def linear(code):
    return 100e-12 + 15.625e-12 * code


def shifted(loads, offset=1.35e-9):
    return [load + offset for load in loads]


def test_walk_settled_phases():
    edges, reference, loads = walk(linear)
    phases, worst, counts = blocks.walk_phases(edges, reference, shifted(loads), DWELL)
    assert phases * 1e12 == pytest.approx([100 + 15.625 * code for code in range(6)], abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert list(counts) == [4] * 5 + [3]


def test_walk_higher_code_is_later():
    edges, reference, loads = walk(lambda code: 900e-12 - 15.625e-12 * code)
    phases, _, _ = blocks.walk_phases(edges, reference, shifted(loads), DWELL)
    assert np.all(np.diff(phases) < 0)


@pytest.mark.parametrize("first, second", [((2, 1, 20e-12), (4, 1, -8e-12)),
                                           ((2, 1, -8e-12), (4, 1, 20e-12))])
def test_walk_worst_deviation_in_both_orders(first, second):
    edges, reference, loads = walk(linear, deviants=(first, second))
    _, worst, _ = blocks.walk_phases(edges, reference, shifted(loads), DWELL)
    assert worst == pytest.approx(20e-12, abs=1e-15)


def test_walk_edges_at_a_window_start_take_the_nearer_code():
    edges, reference, loads = walk(linear)
    phases, worst, _ = blocks.walk_phases(edges, reference, shifted(loads, 0.8e-9), DWELL)
    assert phases * 1e12 == pytest.approx([100 + 15.625 * code for code in range(6)], abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-15)


def test_walk_off_edge_at_a_window_end_counts():
    edges, reference, loads = walk(linear, deviants=((3, 0, 30e-12),))
    _, worst, _ = blocks.walk_phases(edges, reference, shifted(loads), DWELL)
    assert worst == pytest.approx(30e-12, abs=1e-15)


def test_latency_puts_each_code_step_between_windows():
    edges, reference, loads = walk(linear)
    latency = blocks.load_latency(edges, reference, loads, DWELL)
    assert 1.2e-9 <= latency <= 1.6e-9
    phases, worst, _ = blocks.walk_phases(edges, reference, shifted(loads, latency), DWELL)
    assert phases * 1e12 == pytest.approx([100 + 15.625 * code for code in range(6)], abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-15)


def test_latency_of_a_slower_path():
    edges, reference, loads = walk(linear)
    early = [load - 0.5e-9 for load in loads]
    assert 1.45e-9 <= blocks.load_latency(edges, reference, early, DWELL) <= 2.35e-9


def test_walk_missing_edges_fail():
    edges, reference, loads = walk(linear)
    with pytest.raises(BlockError, match="no edge between"):
        blocks.walk_phases(edges[edges < loads[3]], reference, shifted(loads), DWELL)
    with pytest.raises(BlockError, match="reference"):
        blocks.walk_phases(edges, reference[:1], shifted(loads), DWELL)


def test_end_steps_of_a_window_a_dwell_off_fail():
    unwrapped = 36 + 5.625 * np.arange(64)
    blocks.check_end_steps(unwrapped)
    late = unwrapped.copy()
    late[0] = late[1] - 0.3
    with pytest.raises(BlockError, match="dwell off"):
        blocks.check_end_steps(late)
    early = unwrapped.copy()
    early[-1] = early[-2] + 0.2
    with pytest.raises(BlockError, match="dwell off"):
        blocks.check_end_steps(early)


def test_latency_beyond_one_dwell_keeps_its_code():
    # every edge carries the code of the last load at least 2.3 ns before it
    loads = 11e-9 + 2e-9 * np.arange(12)
    reference = np.arange(0, 40e-9, PERIOD)
    edges = []
    for cycle in np.arange(12e-9, 37e-9, PERIOD):
        code = int(np.sum(loads <= cycle + 600e-12 - 2.3e-9)) - 1
        if code >= 0:
            edges.append(cycle + (600 + 15.625 * code) * 1e-12)
    edges = np.array(edges)
    latency = blocks.load_latency(edges, reference, loads, 2e-9)
    assert 2.0e-9 <= latency <= 2.6e-9
    phases, worst, _ = blocks.walk_phases(edges, reference, loads[:-1] + latency, 2e-9)
    assert phases * 1e12 == pytest.approx([600 + 15.625 * code for code in range(11)], abs=1e-6)


def test_following_delay_sign():
    clk_d = np.arange(10) * PERIOD + 100e-12
    assert blocks.following_delays(clk_d, clk_d + 480e-12) == pytest.approx([480e-12] * 10)
    assert blocks.following_delays(clk_d, clk_d - 480e-12)[:9] == pytest.approx([520e-12] * 9)
    with pytest.raises(BlockError):
        blocks.following_delays(clk_d, clk_d - PERIOD * 20)


# NGSPICE OUTPUT AND NETLISTS

def test_printed_values():
    output = "thr_code0_mv = -60.1\nNote: done\nthr_code0_mv = -61.5\n"
    assert blocks.printed(output, "thr_code0_mv") == -61.5
    with pytest.raises(BlockError, match="not in"):
        blocks.printed(output, "thr_code63_mv")
    with pytest.raises(BlockError, match="not a number"):
        blocks.printed("thr_code63_mv = garbage\n", "thr_code63_mv")
    with pytest.raises(BlockError, match="not finite"):
        blocks.printed("thr_code63_mv = nan\n", "thr_code63_mv")
    with pytest.raises(BlockError, match="not a positive"):
        blocks.noise_total("onoise_total = 0\n")


def test_instances_follow_the_port_list(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0\n"
                       "+ q qb ibias vdd vss\n.ends\n"
                       ".subckt pi ip in qp qn code5 code4 code3 code2 code1 code0 ck_code\n"
                       "+ outp outn ibias rst_n spare vdd vss\n.ends\n")
    ports = blocks.subckt_ports(netlist)
    nets = blocks.sampler_nets("a", "b", "clk_d", [f"t{k}" for k in range(6)], "q0")
    line = blocks.instance("xs", "sampler", ports, nets)
    assert line == "xs a b clk_d cal t5 t4 t3 t2 t1 t0 q0 q0b ib_dac vdd 0 sampler"
    with pytest.raises(BlockError, match="spare"):
        blocks.instance("xp", "pi", ports, blocks.pi_nets("ip", "in", "qp", "qn", "o", "ob"))
    with pytest.raises(BlockError, match="not in the netlist"):
        blocks.instance("xc", "c2c", ports, {})


def test_crossing_slopes_rising_only():
    time = np.linspace(0, 4e-9, 4001)
    values = 0.2 * np.sin(2 * np.pi * time / PERIOD + 0.3)
    slopes = blocks.crossing_slopes(time, values)
    assert slopes.size == 4
    assert slopes == pytest.approx([0.2 * 2 * np.pi / PERIOD] * 4, rel=1e-4)
    assert blocks.crossing_slopes(time, 2 * values) == pytest.approx(2 * slopes)
    with pytest.raises(BlockError, match="no rising"):
        blocks.crossing_slopes(time, values + 1.0)
    values[5] = np.nan
    with pytest.raises(BlockError, match="non-finite"):
        blocks.crossing_slopes(time, values)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp 110\n.param vdd=1.14\n")
    assert blocks.header_temperature(header) == 110.0
    header.write_text(".lib models.lib mos_ss\n.param vdd=1.14\n")
    with pytest.raises(BlockError, match="no .temp"):
        blocks.header_temperature(header)


def test_kit_header_sections(tmp_path):
    header, vdd = blocks.kit_header(tmp_path, "slow")
    text = header.read_text()
    assert vdd == pytest.approx(1.14)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp 110"):
        assert section in text
    header, vdd = blocks.kit_header(tmp_path, "tt")
    assert "res_typ" in header.read_text() and vdd == pytest.approx(1.2)
    with pytest.raises(BlockError, match="no corner"):
        blocks.kit_header(tmp_path, "nocorner")


# EDGE OFFSETS

def quarter_turn_phases(error_ps=0.0):
    codes = np.arange(64)
    wiggle = error_ps * np.sin(2 * np.pi * codes * 3 / 64)
    return np.mod(300 + 15.625 * codes + wiggle, 1000) * 1e-12


def test_edge_offsets_of_an_ideal_pair():
    data = quarter_turn_phases()
    codes = list(range(4, 64, 8))
    edge = np.mod(data[codes] + 250e-12, PERIOD)
    offsets, corrections = blocks.edge_offsets(data, codes, edge)
    assert offsets * 1e12 == pytest.approx([250.0] * 64, abs=1e-6)
    assert corrections == pytest.approx([0.0] * 8, abs=1e-18)


def test_edge_offsets_follow_the_data_path_a_quarter_turn_on():
    data = quarter_turn_phases(error_ps=6.0)
    codes = list(range(4, 64, 8))
    edge = data[[(code + 16) % 64 for code in codes]]
    offsets, _ = blocks.edge_offsets(data, codes, edge)
    expected = np.mod(np.roll(data, -16) - data, PERIOD)
    assert offsets == pytest.approx(expected, abs=1e-18)
    assert np.ptp(offsets) * 1e12 > 10


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_offsets_carry_a_measured_correction(sign):
    data = quarter_turn_phases()
    codes = list(range(4, 64, 8))
    shift = sign * 9e-12
    edge = np.mod(data[codes] + 250e-12 + shift, PERIOD)
    offsets, corrections = blocks.edge_offsets(data, codes, edge)
    assert offsets * 1e12 == pytest.approx([250.0 + sign * 9] * 64, abs=1e-6)
    assert corrections * 1e12 == pytest.approx([sign * 9.0] * 8, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_offsets_beyond_a_code_step_fail(sign):
    data = quarter_turn_phases()
    codes = list(range(4, 64, 8))
    edge = np.mod(data[codes] + 250e-12, PERIOD)
    edge[5] += sign * 30e-12
    with pytest.raises(BlockError, match="code 44"):
        blocks.edge_offsets(data, codes, edge)


def test_edge_offsets_interpolate_round_the_circle():
    data = quarter_turn_phases()
    codes = [4, 36]
    edge = np.mod(data[codes] + 250e-12 + np.array([8e-12, 0.0]), PERIOD)
    offsets, _ = blocks.edge_offsets(data, codes, edge)
    assert offsets[4] * 1e12 == pytest.approx(258.0, abs=1e-6)
    assert offsets[20] * 1e12 == pytest.approx(254.0, abs=1e-6)
    assert offsets[52] * 1e12 == pytest.approx(254.0, abs=1e-6)
    assert offsets[36] * 1e12 == pytest.approx(250.0, abs=1e-6)


def test_edge_offsets_garbled_input_fails():
    data = quarter_turn_phases()
    with pytest.raises(BlockError):
        blocks.edge_offsets(data[:63], [4, 12], data[[4, 12]])
    with pytest.raises(BlockError):
        blocks.edge_offsets(data, [12, 4], data[[12, 4]])
    with pytest.raises(BlockError):
        blocks.edge_offsets(data, [4], data[[4]])
    with pytest.raises(BlockError):
        blocks.edge_offsets(data, [4, 70], data[[4, 5]])


# SOURCES

def test_pwl_source_holds_its_last_value():
    text = blocks.pwl_source("rst_n", "rst_n", "0", [0.0, 4e-9, 4.1e-9], [0.0, 0.0, 1.2])
    assert text.startswith("brst_n rst_n 0 v = pwl(time,")
    numbers = [float(value) for value in re.findall(r"[-0-9.e+]+(?=[,)])", text.split("time,")[1])]
    times, values = numbers[0::2], numbers[1::2]
    assert times[-1] >= 1.0 and values[-1] == values[-2] == 1.2
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_code_walk_loads_each_gray_code():
    pins, loads, stop = blocks.code_walk([3, 4, 11], 1.2)
    assert loads == pytest.approx([blocks.CLOCK_START + 1e-9 + index * 2e-9 for index in range(3)])
    assert stop == pytest.approx(loads[-1] + blocks.WALK_TAIL)
    for bit in range(6):
        line = next(row for row in pins.split("\nb") if row.lstrip("b").startswith(f"code{bit} "))
        numbers = [float(value) for value in re.findall(r"[-0-9.e+]+(?=[,)])", line.split("time,")[1])]
        times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
        for load, code in zip(loads, (3, 4, 11)):
            level = np.interp(load, times, values)
            assert level == pytest.approx(1.2 if (blocks.gray(code) >> bit) & 1 else 0.0)


def test_edge_walk_steps_twice_into_each_edge_code():
    codes = blocks.edge_walk_codes()
    assert codes[2::3] == list(blocks.EDGE_CODES)
    assert all(later - earlier == 1 for earlier, later in zip(codes[1::3], codes[2::3]))
    assert all(later - earlier == 1 for earlier, later in zip(codes[0::3], codes[1::3]))
    assert len(set(blocks.EDGE_CODES)) == len(blocks.EDGE_CODES) >= 8


# APERTURE

APERTURE_CLOCK = blocks.SAMPLER_CLOCK_AT + PERIOD + blocks.SAMPLER_CLOCK_DELAY


def test_aperture_from_the_crossing_and_the_clock():
    delay = blocks.aperture_delay(APERTURE_CLOCK + 15e-12, APERTURE_CLOCK + 3e-12, 0.0, 1.5e9)
    assert delay == pytest.approx(12e-12, abs=1e-16)


@pytest.mark.parametrize("threshold, expected", [(1.5e-3, 13e-12), (-3e-3, 10e-12)])
def test_aperture_takes_the_ramp_to_the_threshold(threshold, expected):
    # 1.5 mV/ps reaches +1.5 mV a picosecond after zero, -3 mV two before
    delay = blocks.aperture_delay(APERTURE_CLOCK + 12e-12, APERTURE_CLOCK, threshold, 1.5e9)
    assert delay == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("crossing, clock, slope", [
    (APERTURE_CLOCK - blocks.APERTURE_EARLY, APERTURE_CLOCK, 1.5e9),
    (APERTURE_CLOCK + blocks.APERTURE_LATE, APERTURE_CLOCK, 1.5e9),
    (APERTURE_CLOCK, APERTURE_CLOCK + 0.5e-9, 1.5e9),
    (APERTURE_CLOCK, APERTURE_CLOCK, 0.0),
    (APERTURE_CLOCK, APERTURE_CLOCK, -1.5e9),
])
def test_aperture_without_a_flip_fails(crossing, clock, slope):
    with pytest.raises(BlockError):
        blocks.aperture_delay(crossing, clock, 0.0, slope)


def test_sampler_offsets_by_corner():
    assert blocks.sampler_offsets("fast") == (2.32, 8.33)
    assert blocks.sampler_offsets("tt")[0] < blocks.sampler_offsets("slow")[0]
    with pytest.raises(BlockError):
        blocks.sampler_offsets("nokit")


def test_sampler_deck_carries_the_aperture_ramp(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb "
                       "ibias vcm_ref vdd vss\n.ends\n"
                       ".subckt bias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd vss\n.ends\n")
    ports = blocks.subckt_ports(netlist)
    text = blocks.sampler_deck("h.spice", str(netlist), ports, 0.97, 1.2, 1.5e9, 0.18)
    # 180 mV at 1.5 mV/ps is a 120 ps half ramp either side of tc
    assert "{tc-1.2e-10}" in text and "{tc+1.2e-10}" in text
    assert "xsa app apn clk" in text
    # every run of the bisection saves the code-32 sampler's gm, the last one writes them
    assert "  reset\n  save all v(clk) v(xs2.drainp)" in text
    assert "@n.xs2.xin1.nsg13_lv_nmos[gm]" in text and "@n.xs2.xn2.nsg13_lv_nmos[vth]" in text
    assert text.index("wrdata sampler_noise.dat") > text.rindex("tran 1p")
    with pytest.raises(BlockError):
        blocks.sampler_deck("h.spice", str(netlist), ports, 0.97, 1.2, 0.0, 0.18)


def sampler_log(lag="3e-12", ramp=None, clock=None):
    nominal = blocks.SAMPLER_CLOCK_AT + blocks.PERIOD + blocks.SAMPLER_CLOCK_DELAY
    ramp = nominal + 10e-12 if ramp is None else ramp
    clock = nominal if clock is None else clock
    lines = [f"thr_code{code}_mv = {(code - 32) * 2.0 + 0.5}" for code in blocks.TRIM_CODES]
    lines += [f"ramp_crossing_s = {ramp!r}", f"clock_crossing_s = {clock!r}"]
    if lag is not None:
        lines.append(f"pin_lag_s = {lag}")
    return "\n".join(lines) + "\n"


def test_sampler_aperture_counts_the_pin_lag():
    slope = 1.5e9   # 1.5 mV/ps, so code 32's 0.5 mV threshold is reached 0.333 ps later
    figures = blocks.sampler_figures(sampler_log(), slope)
    assert figures["aperture_ps"] == pytest.approx(10 + 3 + 1 / 3, abs=1e-3)
    later = blocks.sampler_figures(sampler_log(lag="6e-12"), slope)
    assert later["aperture_ps"] - figures["aperture_ps"] == pytest.approx(3.0, abs=1e-6)


def test_sampler_aperture_refuses_a_bad_pin_lag():
    for lag in (None, "0", "-2e-12", "25e-12", "nan", "lag"):
        with pytest.raises(BlockError):
            blocks.sampler_figures(sampler_log(lag=lag), 1.5e9)


# SAMPLER NOISE

BOLTZMANN = 1.380649e-23


def strongarm(length=50e-12, gm_in=1e-3, gm_other=0.25e-3, first="p", vdd=1.2):
    """Integration phase of a StrongARM: the clock crosses vdd/2 at 1 ns, and the first
    cross-coupled NMOS on side first reaches its 0.5 V threshold length later."""
    time = np.linspace(0.8e-9, 1.3e-9, 501)
    clock = np.clip((time - 0.96e-9) / 80e-12, 0, 1) * vdd
    drain = vdd - np.clip(time - 1e-9, 0, None) * 0.5 / length
    other = vdd - np.clip(time - 1e-9, 0, None) * 0.4 / length
    latch = np.full(time.size, vdd)
    flat = np.ones(time.size)
    waves = {"time": time, "clk": clock, "setb": latch, "resetb": latch,
             "drainp": drain if first == "p" else other, "drainn": other if first == "p" else drain,
             "gm_inp": gm_in * flat, "gm_inn": gm_in * flat,
             "gm_injp": gm_other * flat, "gm_injn": gm_other * flat,
             "vth_latchp": 0.5 * flat, "vth_latchn": 0.5 * flat}
    return waves


def test_integration_noise_known_answer():
    figures = blocks.integration_noise(strongarm(), 1.2, 27.0)
    assert figures["integration_ps"] == pytest.approx(50.0, abs=0.05)
    assert figures["gm_in_ms"] == pytest.approx(1.0)
    assert figures["gm_other_ms"] == pytest.approx(0.25)
    variance = 4 * BOLTZMANN * 300.15 * 1.25e-3 / (1e-3 ** 2 * 50e-12)
    assert figures["sampler_noise_mv_rms"] == pytest.approx(np.sqrt(variance) * 1e3, rel=2e-3)


@pytest.mark.parametrize("first", ["p", "n"])
def test_integration_ends_at_either_latch_side(first):
    figures = blocks.integration_noise(strongarm(length=40e-12, first=first), 1.2, 27.0)
    assert figures["integration_ps"] == pytest.approx(40.0, abs=0.05)


def test_integration_noise_scales_with_its_inputs():
    base = blocks.integration_noise(strongarm(), 1.2, 27.0)["sampler_noise_mv_rms"]
    longer = blocks.integration_noise(strongarm(length=100e-12), 1.2, 27.0)
    assert longer["sampler_noise_mv_rms"] == pytest.approx(base / np.sqrt(2), rel=2e-3)
    stronger = blocks.integration_noise(strongarm(gm_in=2e-3, gm_other=0.5e-3), 1.2, 27.0)
    assert stronger["sampler_noise_mv_rms"] == pytest.approx(base / np.sqrt(2), rel=2e-3)
    quiet = blocks.integration_noise(strongarm(gm_other=0.0), 1.2, 27.0)
    assert quiet["sampler_noise_mv_rms"] == pytest.approx(base / np.sqrt(1.25), rel=2e-3)
    hot = blocks.integration_noise(strongarm(), 1.2, 2 * 300.15 - 273.15)
    assert hot["sampler_noise_mv_rms"] == pytest.approx(base * np.sqrt(2), rel=2e-3)


def test_integration_weighs_a_late_gm():
    # gm only in the second half of the window: half the charge gain, half the noise charge
    waves = strongarm()
    late = waves["time"] >= 1.025e-9
    for name in ("gm_inp", "gm_inn", "gm_injp", "gm_injn"):
        waves[name] = np.where(late, waves[name], 0.0)
    figures = blocks.integration_noise(waves, 1.2, 27.0)
    # the step lands between two 1 ps samples, one of the window's 50
    assert figures["gm_in_ms"] == pytest.approx(0.5, rel=3e-2)
    base = blocks.integration_noise(strongarm(), 1.2, 27.0)["sampler_noise_mv_rms"]
    assert figures["sampler_noise_mv_rms"] == pytest.approx(base * np.sqrt(2), rel=2e-2)


@pytest.mark.parametrize("change", ["missing", "nan", "short", "no_clock", "no_regeneration",
                                    "latched", "no_gm", "negative_gm", "time_back"])
def test_integration_noise_garbled_fails(change):
    waves = strongarm()
    if change == "missing":
        del waves["vth_latchn"]
    elif change == "nan":
        waves["gm_inp"][250] = np.nan
    elif change == "short":
        waves["clk"] = waves["clk"][:-1]
    elif change == "no_clock":
        waves["clk"] = np.zeros(waves["time"].size)
    elif change == "no_regeneration":
        waves["vth_latchp"] = waves["vth_latchn"] = np.full(waves["time"].size, 100.0)
    elif change == "latched":
        waves["vth_latchp"] = np.full(waves["time"].size, -0.1)
    elif change == "no_gm":
        waves["gm_inp"] = waves["gm_inn"] = np.zeros(waves["time"].size)
    elif change == "negative_gm":
        waves["gm_injn"] = -waves["gm_injn"]
    elif change == "time_back":
        waves["time"] = waves["time"][::-1].copy()
    with pytest.raises(BlockError):
        blocks.integration_noise(waves, 1.2, 27.0)


# CMOS STAGES

CONVERTER = pathlib.Path(__file__).parent / "cases" / "model" / "converter.spice"


def test_converter_stages_from_input_to_clock():
    stages = blocks.converter_stages(CONVERTER)
    assert stages == [("coupling", "pn", "xr.a", ()), ("inverter", "xr.a", "xr.b", ()),
                      ("inverter", "xr.b", "xn", ()), ("inverter", "xn", "cn", ("cp",)),
                      ("inverter", "cn", "ck", ())]
    other = blocks.converter_stages(CONVERTER, clock="ckb")
    assert other[0] == ("coupling", "pp", "xq.a", ())
    assert other[-1] == ("inverter", "cp", "ckb", ()) and other[3] == ("inverter", "xp", "cp", ("cn",))


def test_converter_without_a_coupling_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CONVERTER.read_text().replace("xcc in a cap_cmim", "xcc in a rsil"))
    stages = blocks.converter_stages(netlist)
    assert [kind for kind, *_ in stages] == ["inverter"] * 4


@pytest.mark.parametrize("old, new, match", [
    ("xa2n x b vss", "xa2n x a vss", "inverter chain"),
    ("xr pn vm xn cn ck vdd vss conv_path", "xr pn vm xn cn ckx vdd vss conv_path", "one path"),
    ("xa4p out c vdd", "xa4p out c vss", "ends on"),
    (".subckt c2c ", ".subckt c2d ", "not in the netlist"),
    ("xr pn vm xn cn ck vdd vss conv_path", "xr pn vm xn cn ck vdd conv_path", "connects"),
])
def test_converter_stages_garbled_fails(tmp_path, old, new, match):
    text = CONVERTER.read_text()
    assert old in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=match):
        blocks.converter_stages(netlist)


def test_cmos_noise_deck_holds_each_stage(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CONVERTER.read_text()
                       + ".subckt sampler inp inn clk cal trim5 trim4 trim3 trim2 trim1 trim0 q qb "
                         "ibias vcm_ref vdd vss\n.ends\n"
                         ".subckt bias iref ib_la ib_pi ib_c2c ib_dac vcm_ref vdd vss\n.ends\n")
    stages = blocks.converter_stages(netlist)
    text = blocks.cmos_noise_deck("h.spice", str(netlist), blocks.subckt_ports(netlist), stages)
    # the coupling stage holds its input at the DC of the next copy's, unheld
    assert "esense1 sense1 0 xh2.pn 0 1" in text
    assert "bhold1 xh1.pn 0 v = v(slow1)" in text
    assert "noise v(xh1.xr.a) vin1p" in text
    assert "bhold2 xh2.xr.a 0 v = {vdd/2} + 30*(v(slow2) - {vdd/2})" in text
    assert "esense3 sense3 0 xh3.xn 0 1" in text
    assert "valign4_0 xh4.cp 0 {vdd/2}" in text
    assert "esense5 sense5 0 ck5 0 1" in text
    assert "noise v(ck5) vin5p" in text and "setplot noise10" in text
    # clock loads on the last stage only
    assert "xsh5 vcm_ref vcm_ref ck5" in text and "xsh5b vcm_ref vcm_ref ckb5" in text
    assert "xsh4 " not in text


KINDS = ["coupling", "inverter", "inverter"]


def cmos_log(rest=0.6, noise="0.0012", bias=0.617):
    lines = ["stage1_in_v = 1.0", f"stage1_out_v = {bias}"]
    for number in (2, 3):
        lines += [f"stage{number}_in_v = 0.62", f"stage{number}_out_v = {rest}"]
    lines += ["stage1_noise = 0.00016", "stage2_noise = 0.0015"]
    if noise is not None:
        lines.append(f"stage3_noise = {noise}")
    return "\n".join(lines) + "\n"


def test_cmos_noise_figures():
    noise, levels = blocks.cmos_noise_figures(cmos_log(), KINDS, 1.2)
    assert noise == pytest.approx([0.16e-3, 1.5e-3, 1.2e-3])
    assert levels == pytest.approx([0.617, 0.6, 0.6])
    # the coupling node rests at its bias, an inverter's output at vdd/2
    _, levels = blocks.cmos_noise_figures(cmos_log(bias=0.55), KINDS, 1.2)
    assert levels[0] == pytest.approx(0.55)
    for log in (cmos_log(rest=0.65), cmos_log(noise=None), cmos_log(noise="0"),
                cmos_log(noise="garbage"), cmos_log(bias=1.3)):
        with pytest.raises(BlockError):
            blocks.cmos_noise_figures(log, KINDS, 1.2)


def clock_chain(rise=20e9, fall=12e9, count=3, vdd=1.2):
    """A wave that rises at rise V/s and falls at fall V/s through vdd/2, count periods."""
    time = np.arange(0, count * PERIOD, 0.5e-12)
    phase = time % PERIOD
    rising = np.clip(vdd / 2 + rise * (phase - 0.25e-9), 0, vdd)
    falling = np.clip(vdd / 2 - fall * (phase - 0.75e-9), 0, vdd)
    return time, np.where(phase < 0.5e-9, rising, falling)


def test_stage_slopes_alternate_toward_a_rising_clock():
    time, wave = clock_chain()
    slopes = blocks.stage_slopes(time, [wave, wave, wave], [0.6] * 3)
    # the last output rises, the one before it falls, the first rises again
    assert slopes == pytest.approx([20e9, 12e9, 20e9], rel=1e-3)
    assert blocks.stage_slopes(time, [wave, wave], [0.6] * 2) == pytest.approx([12e9, 20e9],
                                                                               rel=1e-3)
    with pytest.raises(BlockError):
        blocks.stage_slopes(time, [wave, wave], [0.6])


def test_stage_slopes_at_each_level():
    time = np.arange(0, 3 * PERIOD, 0.5e-12)
    # a sine of 0.3 V about 0.7 V is steepest at 0.7 V and half as steep 0.26 V off it
    wave = 0.7 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    steepest = 0.3 * 2 * np.pi / PERIOD
    slopes = blocks.stage_slopes(time, [wave, wave], [0.7, 0.7 + 0.3 * np.sin(np.pi / 3)])
    assert slopes == pytest.approx([steepest, steepest / 2], rel=1e-3)


def test_crossing_slopes_falling():
    time, wave = clock_chain()
    slopes = blocks.crossing_slopes(time, wave, 0.6, rising=False)
    assert slopes == pytest.approx([-12e9] * 3, rel=1e-3)
    with pytest.raises(BlockError, match="no falling"):
        blocks.crossing_slopes(time, np.full(time.size, 0.2), 0.6, rising=False)


def test_stage_jitter_in_power():
    each, total = blocks.stage_jitter([2e-3, 1.2e-3], [20e9, 3e9])
    assert each == pytest.approx([0.1e-12, 0.4e-12])
    assert total == pytest.approx(np.hypot(0.1e-12, 0.4e-12))
    _, swapped = blocks.stage_jitter([1.2e-3, 2e-3], [3e9, 20e9])
    assert swapped == pytest.approx(total)
    for noise, slopes in (([2e-3], [20e9, 3e9]), ([], []), ([2e-3, 0.0], [20e9, 3e9]),
                          ([2e-3, 1e-3], [20e9, -3e9]), ([2e-3, np.nan], [20e9, 3e9])):
        with pytest.raises(BlockError):
            blocks.stage_jitter(noise, slopes)


# CODE-STEP SPREAD

def spaced(delays, start=10e-9):
    edges = start + np.arange(len(delays)) * PERIOD
    return edges, edges + np.asarray(delays)


def test_spacing_spread_over_the_windows():
    edges, later = spaced([500e-12, 495e-12, 517e-12, 503e-12, 560e-12])
    mean, low, high = blocks.spacing_spread(edges, later, [10e-9 - 0.5e-9], 4e-9)
    assert (low, high) == pytest.approx((495e-12, 517e-12))
    assert mean == pytest.approx(503.75e-12)
    # a window that leaves out the fourth cycle
    _, low, high = blocks.spacing_spread(edges, later, [9.5e-9, 13.5e-9], 3e-9)
    assert (low, high) == pytest.approx((495e-12, 560e-12))
    # the same delays in the other order
    edges, later = spaced([560e-12, 503e-12, 517e-12, 495e-12, 500e-12])
    mean, low, high = blocks.spacing_spread(edges, later, [10.5e-9], 4e-9)
    assert (low, high) == pytest.approx((495e-12, 517e-12))
    assert mean == pytest.approx(503.75e-12)


def test_step_windows_start_a_cycle_early():
    assert blocks.step_windows([11e-9, 13e-9], 1.25e-9) == pytest.approx([11.25e-9, 13.25e-9])


def test_spacing_spread_missing_edge_fails():
    edges, later = spaced([500e-12] * 5)
    with pytest.raises(BlockError, match="half period"):
        blocks.spacing_spread(edges, np.delete(later, 2), [9.5e-9], 5e-9)
    with pytest.raises(BlockError, match="no following"):
        blocks.spacing_spread(edges, later[:-1], [9.5e-9], 5e-9)
    with pytest.raises(BlockError, match="no edge"):
        blocks.spacing_spread(edges, later, [30e-9], 5e-9)
