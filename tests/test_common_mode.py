import os

import numpy as np
import pytest

from garvo import common_mode
from garvo.common_mode import CommonModeError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "common_mode")


def netlist(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# NETLIST

def test_load_found_in_either_node_order():
    text = netlist("la_loads.sp")
    assert common_mode.load_resistor(text, "o1p") == "x1"
    assert common_mode.load_resistor(text, "o1n") == "x2"
    assert common_mode.load_resistor(text, "o2n") == "x3"


@pytest.mark.parametrize("name, node, message", [
    ("la_two_loads.sp", "o1n", "2 rsil from vdd to o1n"),
    ("la_no_load.sp", "o1n", "0 rsil from vdd to o1n"),
    ("la_loads.sp", "pan", "0 rsil from vdd to pan"),
    ("la_no_ends.sp", "o1n", "no .ends"),
])
def test_missing_or_doubled_load_fails(name, node, message):
    with pytest.raises(CommonModeError, match=message):
        common_mode.load_resistor(netlist(name), node)


def test_raised_copy_changes_one_length_inside_the_cell():
    text = netlist("la_loads.sp")
    copy = common_mode.raised_netlist(text, "x2", 1.01)
    changed = [(old, new) for old, new in zip(text.splitlines(), copy.splitlines()) if old != new]
    assert changed == [("X2 o1n vdd vss rsil w=0.5u l=46.8u",
                        "X2 o1n vdd vss rsil w=0.5u l=47.268u")]


def test_raised_copy_by_a_factor_below_one():
    copy = common_mode.raised_netlist(netlist("la_loads.sp"), "x3", 0.5)
    assert "X3 vdd o2n vss rsil l=21.5u w=0.75u" in copy.splitlines()


@pytest.mark.parametrize("name, device, factor, message", [
    ("la_continued.sp", "x1", 1.01, "continues on the next line"),
    ("la_loads.sp", "x9", 1.01, "no x9 inside subcircuit la"),
    ("la_loads.sp", "x2", 0.0, "factor is 0.0"),
    ("la_loads.sp", "x2", float("nan"), "factor is nan"),
])
def test_bad_raise_fails(name, device, factor, message):
    with pytest.raises(CommonModeError, match=message):
        common_mode.raised_netlist(netlist(name), device, factor)


# MEASURES

TIME = np.arange(0, 10e-9 + 1e-15, 10e-12)


def stepped(before, after, at=3e-9, bumps=()):
    value = np.where(TIME < at, before, after).astype(float)
    for time, height in bumps:
        value[np.argmin(np.abs(TIME - time))] += height
    return value


def test_rising_step_and_its_spike():
    value = stepped(1e-3, 3e-3, bumps=[(3.2e-9, 2e-3)])
    settled, peak = common_mode.step_response(TIME, value, 3e-9, 1e-9, 2e-9)
    assert settled == pytest.approx(2e-3, rel=1e-3)
    assert peak == pytest.approx(4e-3, rel=1e-3)


def test_falling_step_keeps_its_sign():
    settled, peak = common_mode.step_response(TIME, stepped(3e-3, 1e-3), 3e-9, 1e-9, 2e-9)
    assert settled == pytest.approx(-2e-3, rel=1e-3)
    assert peak == pytest.approx(-2e-3, rel=1e-3)


@pytest.mark.parametrize("bumps, expected", [
    ([(3.5e-9, 2e-3), (4.0e-9, -3e-3)], -3e-3),
    ([(3.5e-9, -2e-3), (4.0e-9, 3e-3)], 3e-3),
    ([(3.5e-9, -3e-3), (4.0e-9, 2e-3)], -3e-3),
])
def test_peak_is_the_largest_departure_in_either_order(bumps, expected):
    _, peak = common_mode.step_response(TIME, stepped(0.0, 0.0, bumps=bumps), 3e-9, 1e-9, 2e-9)
    assert peak == pytest.approx(expected)


def test_spike_before_the_step_is_not_counted():
    value = stepped(0.0, 1e-3, bumps=[(2.0e-9, 5e-3)])
    _, peak = common_mode.step_response(TIME, value, 3e-9, 1e-9, 0.5e-9)
    assert peak == pytest.approx(1e-3)


@pytest.mark.parametrize("time, value, at, message", [
    (TIME, stepped(0.0, 1e-3), 8e-9, "does not hold"),
    (TIME, stepped(0.0, 1e-3), 1e-9, "does not hold"),
    (TIME[::-1], stepped(0.0, 1e-3), 3e-9, "time not falling"),
    (TIME, np.full(TIME.size, np.nan), 3e-9, "non-finite"),
    (TIME[:-1], stepped(0.0, 1e-3), 3e-9, "equal length"),
    (TIME[::100], stepped(0.0, 1e-3)[::100], 3e-9, "points in"),
])
def test_bad_waveforms_fail(time, value, at, message):
    with pytest.raises(CommonModeError, match=message):
        common_mode.step_response(time, value, at, 1e-9, 2e-9)
