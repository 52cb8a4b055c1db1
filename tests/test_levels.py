"""Sampler output levels at their retiming edges: known answers and bad inputs."""

import numpy as np
import pytest

from garvo.levels import LevelError, worst_level

VDD = 1.2
TIME = np.arange(0, 10e-9, 10e-12)


def clock(first=0.5e-9, period=1e-9):
    """Square clock with linear 20 ps edges centred on first + k * period."""
    phase = (TIME - first + 10e-12) % period
    return np.clip(phase / 20e-12, 0, 1) * VDD * (phase < period / 2) \
        + np.clip((period / 2 + 20e-12 - phase) / 20e-12, 0, 1) * VDD * (phase >= period / 2)


def held(levels, edges):
    """Output held at each level from 0.2 ns before each edge on."""
    values = np.full_like(TIME, levels[0])
    for level, edge in zip(levels, edges):
        values[TIME >= edge - 0.2e-9] = level
    return values


EDGES = 0.5e-9 + 1e-9 * np.arange(10)


def test_ramp_gives_the_exact_level():
    # 1 V/ns through the edge at 3.5 ns reads 0.35 V, 29.17% of vdd from ground
    q = np.interp(TIME, [0, 3.4e-9, 3.6e-9, 3.7e-9], [0, 0.25, 0.45, 0])
    table = {"time": TIME, "clk": clock(), "q": q}
    found = worst_level(table, {"q": "clk"}, VDD, start=3e-9)
    assert found.level_pct == pytest.approx(0.35 / VDD * 100, rel=1e-6)
    assert found.time_s == pytest.approx(3.5e-9, abs=1e-15)
    assert found.edges == 7


def test_distance_from_the_upper_rail():
    table = {"time": TIME, "clk": clock(), "q": np.full_like(TIME, 1.14)}
    found = worst_level(table, {"q": "clk"}, VDD)
    assert found.level_pct == pytest.approx(5.0)
    assert found.edges == 10


@pytest.mark.parametrize("order", [(0.06, 1.2 - 0.18), (1.2 - 0.18, 0.06)])
def test_worst_edge_in_either_order(order):
    levels = [0.0] * 10
    levels[3], levels[6] = order
    table = {"time": TIME, "clk": clock(), "q": held(levels, EDGES)}
    found = worst_level(table, {"q": "clk"}, VDD)
    assert found.level_pct == pytest.approx(15.0)
    assert found.time_s == pytest.approx(EDGES[3 if order[0] > 0.5 else 6], abs=1e-15)


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_output_among_several(names):
    table = {"time": TIME, "clk_d": clock(), "clk_e": clock(0.75e-9)}
    levels = {"a": 0.012, "b": 0.036, "c": 1.2 - 0.024}
    for name in names:
        table[name] = np.full_like(TIME, levels[name])
    retiming = {name: "clk_e" if name == "b" else "clk_d" for name in names}
    found = worst_level(table, retiming, VDD)
    assert found.output == "b"
    assert found.level_pct == pytest.approx(3.0)
    assert found.time_s == pytest.approx(0.75e-9, abs=1e-15)
    assert found.edges == 30


def test_output_read_on_its_own_clock():
    # q is mid-rail only around the clk_e edges, so reading it on clk_d would pass
    q = np.where((TIME - 0.75e-9) % 1e-9 < 0.1e-9, 0.6, 0.0)
    table = {"time": TIME, "clk_d": clock(), "clk_e": clock(0.75e-9), "q": q}
    assert worst_level(table, {"q": "clk_e"}, VDD).level_pct == pytest.approx(50.0)
    assert worst_level(table, {"q": "clk_d"}, VDD).level_pct == pytest.approx(0.0)


def test_missing_vector_fails():
    table = {"time": TIME, "clk": clock()}
    with pytest.raises(LevelError):
        worst_level(table, {"q": "clk"}, VDD)
    with pytest.raises(LevelError):
        worst_level({"time": TIME, "q": TIME}, {"q": "clk"}, VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "no_edges"])
def test_garbled_input_fails(garble):
    time, q, clk = TIME.copy(), np.zeros_like(TIME), clock()
    if garble == "nan":
        q[40] = np.nan
    elif garble == "short":
        q = q[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "no_edges":
        clk = np.zeros_like(TIME)
    with pytest.raises(LevelError):
        worst_level({"time": time, "clk": clk, "q": q}, {"q": "clk"}, VDD)
