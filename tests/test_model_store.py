import pathlib

import pytest

from model import blocks
from model.params import CornerParams, ParamsError

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n"
NETLIST = "* The cells of bench model\n.subckt inv a y vdd vss\nxm1 y a vss vss nmos w=1u\n.ends\n"


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    return header, netlist


@pytest.fixture
def counted(monkeypatch):
    """characterise replaced by the committed typical parameters, counting its calls."""
    calls = []

    def fake(folder, header, netlist, vdd, corner):
        calls.append(folder)
        return CornerParams.from_json(ROOT / "model/params_tt.json")

    monkeypatch.setattr(blocks, "characterise", fake)
    return calls


# DIGEST

def test_digest_ignores_comment_lines(inputs, tmp_path):
    header, netlist = inputs
    first = blocks.inputs_digest(header, netlist, 1.2, "tt")
    netlist.write_text(NETLIST.replace("bench model", "bench lane"))
    assert blocks.inputs_digest(header, netlist, 1.2, "tt") == first


@pytest.mark.parametrize("change", ["device", "header", "vdd", "corner"])
def test_digest_follows_every_input(inputs, change):
    header, netlist = inputs
    first = blocks.inputs_digest(header, netlist, 1.2, "tt")
    vdd, corner = 1.2, "tt"
    if change == "device":
        netlist.write_text(NETLIST.replace("w=1u", "w=2u"))
    elif change == "header":
        header.write_text(HEADER.replace("mos_tt", "mos_ss"))
    elif change == "vdd":
        vdd = 1.14
    else:
        corner = "slow"
    assert blocks.inputs_digest(header, netlist, vdd, corner) != first


def test_digest_missing_netlist_fails(inputs, tmp_path):
    header, _ = inputs
    with pytest.raises(FileNotFoundError):
        blocks.inputs_digest(header, tmp_path / "absent.spice", 1.2, "tt")


# STORE

def test_second_bench_reads_the_first_run(inputs, counted, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"
    first, said = blocks.characterise_once(tmp_path / "model", header, netlist, 1.2, "tt", store)
    assert said.startswith("characterised in")
    second, said = blocks.characterise_once(tmp_path / "lane", header, netlist, 1.2, "tt", store)
    assert len(counted) == 1
    assert said.startswith("read") and str((tmp_path / "model").resolve()) in said
    assert second == first


def test_changed_netlist_runs_again(inputs, counted, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"
    blocks.characterise_once(tmp_path / "one", header, netlist, 1.2, "tt", store)
    netlist.write_text(NETLIST.replace("w=1u", "w=2u"))
    blocks.characterise_once(tmp_path / "two", header, netlist, 1.2, "tt", store)
    assert len(counted) == 2


def test_garbled_stored_parameters_fail(inputs, counted, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"
    blocks.characterise_once(tmp_path / "one", header, netlist, 1.2, "tt", store)
    (stored,) = store.glob("*.json")
    stored.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ParamsError):
        blocks.characterise_once(tmp_path / "two", header, netlist, 1.2, "tt", store)


def test_failed_characterisation_stores_nothing(inputs, monkeypatch, tmp_path):
    header, netlist = inputs
    store = tmp_path / "store"

    def failing(*arguments):
        raise blocks.BlockError("ngspice failed")

    monkeypatch.setattr(blocks, "characterise", failing)
    with pytest.raises(blocks.BlockError):
        blocks.characterise_once(tmp_path / "one", header, netlist, 1.2, "tt", store)
    assert not list(store.glob("*.json"))
