import pytest

from model import blocks

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n"
NETLIST = """* The cells of bench model
.subckt inv a y vdd vss
xm1 y a vss vss nmos w=1u
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
.subckt amp a y vdd vss
xm1 y a vss vss nmos w=4u
.ends
"""


def deck(folder, body="xb in out vdd 0 buf", control="wrdata walk.dat v(out)"):
    return "\n".join(["title", f".include {folder / 'header.spice'}",
                      f".include {folder / 'cells.spice'}", body,
                      ".control", "tran 1p 1n", control, ".endc", ".end", ""])


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path


def digest_after(folder, old, new, body="xb in out vdd 0 buf"):
    first = blocks.deck_digest(deck(folder, body), folder)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace(old, new))
    return first, blocks.deck_digest(deck(folder, body), folder)


# DIGEST

def test_lines_join_continuations_and_drop_comments():
    assert blocks.spice_lines("* note\nxa 1 2\n+ inv w=1u\n\n.end") == ["xa 1 2 inv w=1u", ".end"]


def test_digest_ignores_comment_lines(folder):
    first, second = digest_after(folder, "bench model", "bench lane")
    assert first == second


def test_digest_follows_a_nested_subcircuit(folder):
    first, second = digest_after(folder, "nmos w=1u", "nmos w=2u")
    assert first != second


def test_digest_ignores_an_unused_subcircuit(folder):
    first, second = digest_after(folder, "nmos w=4u", "nmos w=8u")
    assert first == second


def test_digest_follows_the_subcircuit_that_the_deck_uses(folder):
    first, second = digest_after(folder, "nmos w=4u", "nmos w=8u", body="xa in out vdd 0 amp")
    assert first != second


@pytest.mark.parametrize("change", ["header", "deck"])
def test_digest_follows_header_and_deck(folder, change):
    first = blocks.deck_digest(deck(folder), folder)
    if change == "header":
        (folder / "header.spice").write_text(HEADER.replace("mos_tt", "mos_ss"))
        second = blocks.deck_digest(deck(folder), folder)
    else:
        second = blocks.deck_digest(deck(folder, control="wrdata walk.dat v(in)"), folder)
    assert first != second


def test_digest_missing_include_fails(folder):
    (folder / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.deck_digest(deck(folder), folder)


# STORE

@pytest.fixture
def simulator(monkeypatch):
    """ngspice replaced by a writer of the deck's wrdata file, counting its runs."""
    runs = []

    def fake(folder, name, text, store=None):
        assert store is None
        runs.append(folder)
        (folder / "walk.dat").write_text(f"time v(out)\n0 {len(runs)}\n")
        return f"log of run {len(runs)}\n"

    monkeypatch.setattr(blocks, "run_ngspice", fake)
    return runs


def run_in(folder, name, store):
    target = folder / name
    target.mkdir()
    return target, blocks.stored_run(target, "walk", deck(folder), store)


def test_second_run_reads_the_first(folder, simulator):
    store = folder / "store"
    first, log = run_in(folder, "model", store)
    assert blocks.STORED["walk"].startswith("run here")
    second, again = run_in(folder, "lane", store)
    assert len(simulator) == 1
    assert again == log == "log of run 1\n"
    assert (second / "walk.dat").read_text() == (first / "walk.dat").read_text()
    assert (second / "walk.log").read_text() == log
    assert str(first.resolve()) in blocks.STORED["walk"]
    assert blocks.CPU_SECONDS["walk"] == 0.0


def test_changed_subcircuit_runs_again(folder, simulator):
    store = folder / "store"
    run_in(folder, "one", store)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("nmos w=1u", "nmos w=2u"))
    run_in(folder, "two", store)
    assert len(simulator) == 2


def test_store_entry_without_its_file_fails(folder, simulator):
    store = folder / "store"
    run_in(folder, "one", store)
    (entry,) = [path for path in store.iterdir() if path.is_dir()]
    (entry / "walk.dat").unlink()
    with pytest.raises(FileNotFoundError):
        run_in(folder, "two", store)


def test_failed_run_stores_nothing(folder, monkeypatch):
    def failing(*arguments):
        raise blocks.BlockError("ngspice failed")

    monkeypatch.setattr(blocks, "run_ngspice", failing)
    store = folder / "store"
    with pytest.raises(blocks.BlockError):
        run_in(folder, "one", store)
    assert not [path for path in store.iterdir() if path.is_dir()]
