"""Channel netlist against its generator's equations, through an ngspice AC run."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("make_channel",
                                              os.path.join(ROOT, "channel", "make_channel.py"))
make_channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_channel)

NETLIST = os.path.join(ROOT, "channel", "channel.sp")


@pytest.fixture(scope="module")
def params():
    return make_channel.design()


@pytest.fixture(scope="module")
def spice_1ghz(tmp_path_factory):
    freq, s21 = make_channel.simulate_s21(NETLIST, "lin 1 1g 1g",
                                          str(tmp_path_factory.mktemp("channel_ac")))
    assert freq.shape == (1,) and freq[0] == pytest.approx(1e9)
    return make_channel.loss_db(s21[0])


def test_committed_netlist_is_generated():
    with open(NETLIST) as handle:
        committed = handle.read()
    assert committed == make_channel.netlist_text()
    assert committed.startswith("* Generated file, do not edit.\n"
                                "* Written by `python3 channel/make_channel.py`")


def test_line_equations(params):
    freq = np.array([1e9])
    assert make_channel.loss_db(make_channel.line_s21(freq, params))[0] == pytest.approx(3.0, abs=1e-6)

    # 100 ohm differential and a few hundred ps at the design frequency
    z = make_channel.series_impedance(1e9, params)
    y = make_channel.shunt_admittance(1e9, params)
    assert 2 * abs(np.sqrt(z / y)) == pytest.approx(100, abs=3)
    delay = np.imag(np.sqrt(z * y)) * make_channel.LENGTH / (2 * np.pi * 1e9)
    assert 300e-12 < delay < 600e-12

    # skin resistance as sqrt(f), dielectric conductance as f
    grid = np.array([1e8, 4e8, 1.6e9, 6.4e9])
    skin = make_channel.resistance(grid, params) - make_channel.R_DC
    assert np.allclose(skin[1:] / skin[:-1], 2.0, rtol=0.02)
    dielectric = make_channel.conductance(grid, params)
    assert np.allclose(dielectric[1:] / dielectric[:-1], 4.0, rtol=0.05)


def test_ladder_follows_line(params):
    freq = np.logspace(7, np.log10(5e9), 60)
    line = make_channel.loss_db(make_channel.line_s21(freq, params))
    ladder = make_channel.loss_db(make_channel.ladder_s21(freq, params))
    assert np.max(np.abs(ladder - line)[freq <= 2.5e9]) < 0.05
    assert np.max(np.abs(ladder - line)) < 0.2


def test_spice_loss_at_1ghz(params, spice_1ghz):
    ladder = make_channel.loss_db(make_channel.ladder_s21(1e9, params))
    line = make_channel.loss_db(make_channel.line_s21(1e9, params))
    assert spice_1ghz == pytest.approx(ladder, abs=1e-4)
    assert spice_1ghz == pytest.approx(line, abs=0.01)
    assert spice_1ghz == pytest.approx(3.0, abs=0.1)


def test_spice_sweep(params, tmp_path):
    freq, s21 = make_channel.simulate_s21(NETLIST, "dec 5 10meg 5g", str(tmp_path))
    assert len(freq) >= 14 and freq[0] == pytest.approx(1e7) and freq[-1] <= 5e9 * 1.001
    ladder = make_channel.loss_db(make_channel.ladder_s21(freq, params))
    assert np.max(np.abs(make_channel.loss_db(s21) - ladder)) < 1e-3


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_channel.simulate_s21(str(tmp_path / "absent.sp"), "lin 1 1g 1g", str(tmp_path))


@pytest.mark.parametrize("old, new", [
    ("rdc a m0", "rdc a"),
    (".ends channel\n", ""),
    ("cmain a vss", "cmain a vss x"),
    ("xsp0 inp p1 channel_series", "xsp0 inp channel_series"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    garbled = tmp_path / "garbled.sp"
    with open(NETLIST) as handle:
        text = handle.read()
    assert old in text
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(RuntimeError):
        make_channel.simulate_s21(str(garbled), "lin 1 1g 1g", str(tmp_path / "run"))


def test_netlist_without_channel_fails(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text("* not a channel\n.subckt other a b\nr1 a b 50\n.ends other\n")
    with pytest.raises(RuntimeError):
        make_channel.simulate_s21(str(other), "lin 1 1g 1g", str(tmp_path / "run"))
