import os

import numpy as np
import pytest

from garvo import miller
from garvo.miller import MillerError
from garvo.waveform import WaveformError, read_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "miller")


def case(name):
    return os.path.join(CASES, name)


def netlist(name):
    with open(case(name)) as handle:
        return handle.read()


# NETLIST

def test_sides_of_an_extracted_netlist():
    sides = miller.find_sides(netlist("la_good.sp"))
    assert sorted(sides) == ["s1a", "s1b", "s2a", "s2b", "s3a", "s3b"]
    assert sides["s1a"]["devices"] == ["x0", "x1"]
    assert sides["s1a"]["miller"] == "x3"
    assert sides["s1b"]["miller"] == "x4"
    assert sides["s3b"]["devices"] == ["x10"]
    assert sides["s1a"]["wire_gd"] == pytest.approx(0.77e-15)
    assert sides["s1a"]["wire_miller"] == pytest.approx(0.4e-15)
    assert sides["s2a"]["wire_gd"] == 0


@pytest.mark.parametrize("name, message", [
    ("la_missing_miller.sp", "s3b: 0 cap_cmim"),
    ("la_same_side.sp", "s2a: cap_cmim x7 from o1p to its own side"),
    ("la_missing_pair.sp", "s1a: no sg13_lv_nmos"),
    ("la_garbled.sp", "not a SPICE number"),
    ("la_no_ends.sp", "no .ends"),
    ("la_multiplied.sp", "s3a: x9 has m=2"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(MillerError, match=message):
        miller.find_sides(netlist(name))


def test_spice_numbers():
    assert miller.spice_number("0.52fF") == pytest.approx(0.52e-15)
    assert miller.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert miller.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(MillerError):
        miller.spice_number("f1")


def test_scaled_copy_adds_inside_the_cell():
    text = netlist("la_good.sp")
    copy = miller.scaled_netlist(text, {"x3": ("inp", "o1p", 11.4e-15)})
    lines = copy.splitlines()
    added = lines.index("cscale_x3 inp o1p {(kmiller - 1) * 1.140000e-14}")
    assert lines[added + 1] == ".ends la"
    assert copy.replace(lines[added] + "\n", "") == text


# MEASURES

def test_peaking_known_answer():
    table = read_wrdata(case("ac_peaked.txt"), ["gain"])
    # 20 dB with Q 1.5 at 3 GHz and a 20 MHz high-pass: 4.196 dB above the 100 MHz gain
    assert miller.peaking_db(table["frequency"], table["gain"]) == pytest.approx(4.196, abs=0.02)
    assert miller.gain_at(table["frequency"], table["gain"]) == pytest.approx(19.83, abs=0.01)


def test_peaking_of_a_falling_response_is_zero():
    frequency = np.logspace(7, 10.4, 50)
    assert miller.peaking_db(frequency, 20 - frequency / 1e9) == 0


def test_peaking_needs_the_reference():
    table = read_wrdata(case("ac_late_start.txt"), ["gain"])
    with pytest.raises(MillerError, match="does not hold"):
        miller.peaking_db(table["frequency"], table["gain"])


def test_garbled_ac_table_fails():
    with pytest.raises(WaveformError):
        read_wrdata(case("ac_garbled.txt"), ["gain"])


def test_swing_known_answer():
    time = np.linspace(0, 1e-9, 201)
    value = 0.1 + 2e-3 * np.sin(2 * np.pi * 5e9 * time + 0.3)
    assert miller.swing(time, value, 0, 1e-9) == pytest.approx(4e-3, rel=0.01)


@pytest.mark.parametrize("name, expected", [
    ("tran_sustained.txt", True),
    ("tran_growing.txt", True),
    ("tran_decaying.txt", False),
    ("tran_settled.txt", False),
])
def test_ringing_verdict(name, expected):
    table = read_wrdata(case(name), ["vdiff"])
    assert miller.sustained(table["time"], table["vdiff"], 0.2e-9, 10e-3) is expected


def test_short_transient_fails():
    table = read_wrdata(case("tran_sustained.txt"), ["vdiff"])
    short = table["time"] < 3e-9
    with pytest.raises(MillerError, match="before the late window"):
        miller.sustained(table["time"][short], table["vdiff"][short], 0.2e-9, 10e-3)


def test_net_input_known_answer():
    assert miller.net_input(10e-15, 5e-15, 15e-15, 2) == pytest.approx(10e-15)
    assert miller.net_input(10e-15, 5e-15, 15e-15, 3) == pytest.approx(0, abs=1e-21)
    # Cgd and Cm the other way round
    assert miller.net_input(10e-15, 15e-15, 5e-15, 2) == pytest.approx(50e-15)


@pytest.mark.parametrize("values", [
    (10e-15, 5e-15, 15e-15, float("nan")),
    (10e-15, -5e-15, 15e-15, 2),
    (10e-15, 5e-15, 15e-15, 0),
])
def test_net_input_refuses_garbled_values(values):
    with pytest.raises(MillerError):
        miller.net_input(*values)


def side_caps(first, second):
    caps = {}
    for stage in miller.STAGES:
        caps[f"{stage}a"] = {"cgs": 10e-15, "cgd": first, "cmim": 15e-15}
        caps[f"{stage}b"] = {"cgs": 10e-15, "cgd": second, "cmim": 15e-15}
    return caps


@pytest.mark.parametrize("first, second", [(5e-15, 6e-15), (6e-15, 5e-15)])
def test_stage_inputs_take_the_larger_side(first, second):
    sides = miller.find_sides(netlist("la_good.sp"))
    gains = {"s1": 2, "s2": 3, "s3": 2.5}
    inputs = miller.stage_inputs(sides, side_caps(first, second), gains)
    assert inputs["s1"] == pytest.approx(13e-15)
    assert inputs["s2"] == pytest.approx(4e-15)
    assert inputs["s3"] == pytest.approx(8.5e-15)


def test_stage_inputs_need_every_gain():
    sides = miller.find_sides(netlist("la_good.sp"))
    with pytest.raises(MillerError, match="s3: no gain"):
        miller.stage_inputs(sides, side_caps(5e-15, 5e-15), {"s1": 2, "s2": 3})


# WORST PICKS

@pytest.mark.parametrize("values", [{"s1": 1.2, "s2": 1.5}, {"s2": 1.5, "s1": 1.2}])
def test_largest_in_either_order(values):
    assert miller.largest(values) == ("s2", 1.5)


def test_largest_refuses_nothing_and_nan():
    with pytest.raises(MillerError):
        miller.largest({})
    with pytest.raises(MillerError):
        miller.largest({"s1": 1.3, "s2": float("nan")})


# SEARCH

class Probe:
    def __init__(self, first):
        self.first = first
        self.calls = []

    def __call__(self, index):
        self.calls.append(index)
        return self.first is not None and index >= self.first


def test_first_index_coarse_then_fine():
    probe = Probe(13)
    assert miller.first_index(61, probe, 5) == 13
    assert probe.calls == [0, 5, 10, 15, 11, 12, 13]


def test_first_index_none_and_last():
    assert miller.first_index(61, Probe(None), 5) is None
    assert miller.first_index(12, Probe(11), 5) == 11


def test_limit_from_peaking_when_nothing_rings():
    rings = Probe(None)
    assert miller.first_limit(61, Probe(27), rings, 5) == 27
    assert rings.calls == [0, 26]


def test_limit_from_ringing_before_peaking():
    rings = Probe(9)
    assert miller.first_limit(61, Probe(40), rings, 5) == 9
    assert len(rings.calls) <= 2 + 6


def test_limit_when_the_drawn_size_rings_or_peaks():
    assert miller.first_limit(61, Probe(None), Probe(0), 5) == 0
    assert miller.first_limit(61, Probe(0), Probe(None), 5) == 0


def test_no_limit_up_to_the_last():
    assert miller.first_limit(61, Probe(None), Probe(None), 5) is None



def test_spec_limit_before_the_3db_one():
    assert miller.spec_limit(61, Probe(14), 27, 5) == 14


def test_spec_limit_when_a_ring_comes_first():
    assert miller.spec_limit(61, Probe(14), 9, 5) == 9


def test_spec_limit_none_and_bound():
    assert miller.spec_limit(61, Probe(None), None, 5) is None
    assert miller.spec_limit(61, Probe(None), 40, 5) == 40
