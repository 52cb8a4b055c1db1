"""PRBS7 known answers and the PWL stimulus, in Python and through ngspice."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from garvo.prbs import PERIOD, prbs7, pwl_points, write_stimulus
from garvo.waveform import read_wrdata

UI = 500e-12
EDGE = 100e-12


def test_first_bits_from_all_ones():
    assert "".join(map(str, prbs7(20))) == "00000010000011000010"


def test_recurrence_and_period():
    bits = prbs7(3 * PERIOD).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert all(not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shift))
               for shift in range(1, PERIOD))
    assert int(bits[:PERIOD].sum()) == 64


def test_run_lengths():
    bits = prbs7(2 * PERIOD)
    changes = np.flatnonzero(np.diff(bits)) + 1
    runs = np.diff(changes)
    assert runs.max() == 7
    ones = bits[changes[:-1]] == 1
    assert runs[ones].max() == 7 and runs[~ones].max() == 6


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_pwl_edges_and_levels():
    bits = np.array([1, 1, 0, 1, 0, 0, 0])
    times, levels = pwl_points(bits, -0.025, 0.025, start=1e-9, ui=UI, edge=EDGE)
    expected_times = [0, 2e-9, 2.1e-9, 2.5e-9, 2.6e-9, 3e-9, 3.1e-9, 4.5e-9]
    expected_levels = [0.025, 0.025, -0.025, -0.025, 0.025, 0.025, -0.025, -0.025]
    assert np.allclose(times, expected_times, rtol=0, atol=1e-18)
    assert np.allclose(levels, expected_levels)


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl_points([], 0, 1, 0)
    with pytest.raises(ValueError):
        pwl_points([0, 2], 0, 1, 0)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 0, 1, 0, ui=UI, edge=UI)


def test_stimulus_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bits = prbs7(40)
    start = 1e-9
    write_stimulus(tmp_path / "stimulus.inc", bits, amplitude=0.1, common_mode=0.6,
                   start=start, positive="dp", negative="dn")
    (tmp_path / "run.cir").write_text(f"""* stimulus check
.include {tmp_path / 'stimulus.inc'}
rp dp 0 1k
rn dn 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {start + 40 * UI:.6e}
wrdata {tmp_path / 'run.txt'} v(dp) v(dn)
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(tmp_path / "run.cir")], capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower()
    wave = read_wrdata(tmp_path / "run.txt", ["v(dp)", "v(dn)"])
    time, plus, minus = wave["time"], wave["v(dp)"], wave["v(dn)"]

    # settled levels in the second half of every bit
    middle = start + (np.arange(40) + 0.75) * UI
    diff = np.interp(middle, time, plus - minus)
    assert np.allclose(diff, np.where(bits == 1, 0.05, -0.05), atol=1e-6)
    assert np.allclose(np.interp(middle, time, plus + minus) / 2, 0.6, atol=1e-6)

    # 0 to 100% in 100 ps from the bit boundary
    rise = np.flatnonzero(np.diff(bits.astype(int)) == 1)[0] + 1
    boundary = start + rise * UI
    ramp = np.interp(boundary + np.array([0, 0.25, 0.5, 1.0]) * EDGE, time, plus - minus)
    assert np.allclose(ramp, [-0.05, -0.025, 0.0, 0.05], atol=1e-6)


def test_idle_start_rests_at_common_mode():
    times, values = pwl_points([1, 0], 0.5, 0.7, 1e-9, idle=0.6)
    assert list(times[:4]) == pytest.approx([0.0, 1e-9, 1.1e-9, 1.5e-9])
    assert list(values[:4]) == pytest.approx([0.6, 0.6, 0.7, 0.7])
    times, values = pwl_points([0, 1], 0.5, 0.7, 0.0, idle=0.6)
    assert list(times[:2]) == pytest.approx([0.0, 1e-10])
    assert list(values[:2]) == pytest.approx([0.6, 0.5])
