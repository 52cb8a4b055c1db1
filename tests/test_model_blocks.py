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


def test_edge_walk_steps_once_into_each_edge_code():
    codes = blocks.edge_walk_codes()
    assert codes[1::2] == list(blocks.EDGE_CODES)
    assert all(later - earlier == 1 for earlier, later in zip(codes[0::2], codes[1::2]))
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
    assert blocks.sampler_offsets("fast") == (1.96, 9.21)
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
