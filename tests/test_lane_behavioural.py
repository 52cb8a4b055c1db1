"""The lane bench end to end on behavioural stand-ins of the eight blocks."""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "tests/cases/behavioural"


def run_lane(tmp_path, blocks, code=19):
    # The kit's typical models serve the slice's own clock-buffer loads and decoupling.
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerCAP.lib cap_typ\n"
                      ".param vdd=1.2\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted(blocks.glob("*.sp"))))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2")
    # The stand-ins carry no internal nets for the model's block decks, so the deck runs
    # alone at the code that centres their clock.
    result = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "deck", "--code",
                             str(code)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


def test_behavioural_lane_carries_prbs7(tmp_path):
    result, figures = run_lane(tmp_path, BLOCKS)
    assert result.returncode == 0, result.stderr
    assert figures["bits_sent"] == 381
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= 254
    assert figures["eye_height_mv"] > 200
    assert 0.8 < figures["eye_width_ui"] <= 1.0
    assert abs(figures["sample_offset_ui"]) < 0.1
    assert figures["clk_d_to_e_ps"] == pytest.approx(250, abs=5)
    assert figures["clk_d_to_db_ps"] == pytest.approx(500, abs=5)
    assert figures["eye_correlation"] > 0.5
    assert figures["cpu_s"] > 0
    # the stand-in samplers decide at their clock crossing, and at this code the votes split
    assert figures["votes"] > 100
    assert 0.05 < figures["vote_late_share"] < 0.95
    assert figures["implied_delay_ps"] == pytest.approx(0, abs=5)


def test_lane_fails_on_an_inverted_amplifier(tmp_path):
    blocks = tmp_path / "blocks"
    shutil.copytree(BLOCKS, blocks)
    amplifier = (blocks / "la.sp").read_text()
    (blocks / "la.sp").write_text(amplifier.replace("bop outp", "bop outn").replace("bon outn", "bon outp"))
    result, figures = run_lane(tmp_path, blocks)
    assert result.returncode != 0
    assert "bit_errors" not in figures
