"""Known answers for the lane bench's own measurements: crossings, code choice, eye centre."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from garvo import eye, prbs, waveform  # noqa: E402

UI = lane.UI


def test_crossings_of_a_sine():
    time = np.linspace(0.1e-9, 1.9e-9, 18001)
    values = np.sin(2 * np.pi * 1e9 * time)
    rising = lane.crossings(time, values, 0.0)
    falling = lane.crossings(time, values, 0.0, rising=False)
    assert rising == pytest.approx([1e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.2, 0.0])
    assert lane.crossings(time, values, 0.6) == pytest.approx([0.5])
    assert lane.crossings(time, values, 0.6, rising=False) == pytest.approx([1.5])


def test_wrap_into_half_a_period():
    assert lane.wrap(0.9, 1.0) == pytest.approx(-0.1)
    assert lane.wrap(0.4, 1.0) == pytest.approx(0.4)
    assert lane.wrap(-0.6, 1.0) == pytest.approx(0.4)


def test_choose_code_nearest_modulo_one_ui():
    phases = np.arange(64) * 1e-9 / 64                      # 15.625 ps a code
    code, error = lane.choose_code(phases, 0.75e-9 + 3e-12)
    # 750 ps and 250 ps (one UI earlier) are both eye centres for a half-rate sampler
    assert code in (16, 48)
    assert abs(error[code]) == pytest.approx(3e-12, abs=1e-15)


def test_choose_code_picks_the_smaller_error_in_either_order():
    phases = np.array([100e-12, 210e-12, 300e-12])
    code, _ = lane.choose_code(phases, 200e-12)
    assert code == 1
    code, _ = lane.choose_code(phases[::-1], 200e-12)
    assert code == 1
    code, _ = lane.choose_code(np.array([195e-12, 210e-12]), 200e-12)
    assert code == 0
    code, _ = lane.choose_code(np.array([210e-12, 195e-12]), 200e-12)
    assert code == 1


def nrz(bits, delay, rise, step=UI / 64):
    time = np.arange(0, (len(bits) + 4) * UI, step)
    levels = np.where(np.asarray(bits) == 1, 0.15, -0.15)
    index = np.clip(np.floor((time - delay) / UI).astype(int), 0, len(bits) - 1)
    wave = levels[index]
    # linear edges centred on the bit boundaries
    kernel = max(1, int(round(rise / step)))
    wave = np.convolve(wave, np.ones(kernel) / kernel, mode="same")
    return time, wave


def test_eye_centre_half_a_ui_from_the_crossing():
    bits = prbs.prbs7(200)
    delay = 137e-12
    time, wave = nrz(bits, delay, 150e-12)
    opening = eye.measure_eye(time, wave, bits, 0.0, settle_bits=16)
    centre = lane.eye_centre(opening)
    assert lane.wrap(centre - (delay + UI / 2), UI) == pytest.approx(0.0, abs=UI / 32)


def test_eye_centre_follows_a_later_delay():
    bits = prbs.prbs7(200)
    early = lane.eye_centre(eye.measure_eye(*nrz(bits, 100e-12, 150e-12), bits, 0.0,
                                            settle_bits=16))
    late = lane.eye_centre(eye.measure_eye(*nrz(bits, 300e-12, 150e-12), bits, 0.0,
                                           settle_bits=16))
    assert lane.wrap(late - early, UI) == pytest.approx(200e-12, abs=UI / 32)


def test_measure_fails_without_the_supply_current(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text("time v(clk250)\n0 0\n1e-9 1.2\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(clk250)", "i(vdd)"])
