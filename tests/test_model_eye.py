import numpy as np
import pytest
from scipy.stats import norm

from garvo.prbs import prbs7
from model import eye

UI = eye.UI
PER_UI = 500


def cursors(*values):
    """Pulse of flat cursors, one UI each, the first at UI 1."""
    pulse = np.zeros((len(values) + 3) * PER_UI)
    for index, value in enumerate(values):
        pulse[(index + 1) * PER_UI:(index + 2) * PER_UI] = value
    return pulse


def test_one_cursor_with_noise():
    model = eye.StatisticalEye(cursors(0.020), noise_v=0.004)
    assert model.log10_ber(0.5) == pytest.approx(np.log10(norm.sf(5.0)), abs=0.01)
    # a threshold of +4 mV costs the ones more than it saves the zeros
    expected = 0.5 * (norm.sf(4.0) + norm.sf(6.0))
    assert model.log10_ber(0.5, 0.004) == pytest.approx(np.log10(expected), abs=0.01)
    assert model.log10_ber(0.5, -0.004) == pytest.approx(np.log10(expected), abs=0.01)


def test_one_cursor_height_at_target():
    model = eye.StatisticalEye(cursors(0.020), noise_v=0.001)
    # the nearer level sets each edge of the span: 0.5 Q((h0 - t) / sigma) = 1e-12
    expected = 2 * (0.020 - 0.001 * norm.isf(2e-12))
    assert model.origin == PER_UI
    assert model.height_at(PER_UI // 2) == pytest.approx(expected, abs=2e-5)


def test_two_cursor_eye_both_signs():
    for post in (0.005, -0.005):
        figures = eye.StatisticalEye(cursors(0.020, post)).figures()
        assert figures.inner_height_mv == pytest.approx(2 * (20 - 5), abs=1e-6)
    figures = eye.StatisticalEye(cursors(0.005, 0.020)).figures()
    assert figures.inner_height_mv == pytest.approx(2 * (20 - 5), abs=1e-6)


def test_jitter_only_edge():
    # PRBS7 changes at 64 of its 127 boundaries. On the 1 ps grid a bit starts at its
    # first sample, so each boundary lies half a sample before it.
    sigma = 10e-12
    model = eye.StatisticalEye(cursors(0.020), rj_s=sigma)
    for offset in (30e-12, 40e-12):
        early = model.log10_ber(offset / UI)
        late = model.log10_ber(1 - offset / UI)
        assert early == pytest.approx(np.log10(64 / 127 * norm.sf((offset + 0.5e-12) / sigma)),
                                      abs=0.01)
        assert late == pytest.approx(np.log10(64 / 127 * norm.sf((offset - 0.5e-12) / sigma)),
                                     abs=0.01)
    assert model.log10_ber(0.5) < -50


# DUAL-DIRAC JITTER

def test_dual_dirac_edge_with_random_jitter():
    # half the samples 8 ps early, half 11 ps late, each with 10 ps of random jitter
    sigma, low, high = 10e-12, -8e-12, 11e-12
    model = eye.StatisticalEye(cursors(0.020), rj_s=sigma, dj_s=(low, high))
    offset = 50e-12
    early = 0.5 * sum(norm.sf((offset + 0.5e-12 + shift) / sigma) for shift in (low, high))
    late = 0.5 * sum(norm.sf((offset - 0.5e-12 - shift) / sigma) for shift in (low, high))
    assert model.log10_ber(offset / UI) == pytest.approx(np.log10(64 / 127 * early), abs=0.01)
    assert model.log10_ber(1 - offset / UI) == pytest.approx(np.log10(64 / 127 * late), abs=0.01)
    # the late end costs the end of the bit more than the early end
    assert model.log10_ber(1 - offset / UI) > model.log10_ber(offset / UI)


def test_dual_dirac_ends_swap_with_their_signs():
    sigma = 10e-12
    forward = eye.StatisticalEye(cursors(0.020), rj_s=sigma, dj_s=(-8e-12, 11e-12))
    mirrored = eye.StatisticalEye(cursors(0.020), rj_s=sigma, dj_s=(-11e-12, 8e-12))
    offset = 50e-12
    assert forward.log10_ber(1 - offset / UI) == pytest.approx(
        mirrored.log10_ber((offset - 1e-12) / UI), abs=0.01)


def test_dual_dirac_without_random_jitter():
    model = eye.StatisticalEye(cursors(0.020), dj_s=(-20e-12, 10e-12))
    # 15 ps into a bit the early half of the samples lands in the bit before
    assert model.log10_ber(15e-12 / UI) == pytest.approx(np.log10(64 / 127 * 0.5), abs=0.01)
    assert model.log10_ber(25e-12 / UI) < -100
    assert model.log10_ber(1 - 15e-12 / UI) < -100
    assert model.log10_ber(1 - 5e-12 / UI) == pytest.approx(np.log10(64 / 127 * 0.5), abs=0.01)


def test_dual_dirac_narrows_the_eye():
    plain = eye.StatisticalEye(cursors(0.020), rj_s=2e-12).figures()
    stepped = eye.StatisticalEye(cursors(0.020), rj_s=2e-12, dj_s=(-10e-12, 10e-12)).figures()
    assert plain.width_ui - stepped.width_ui == pytest.approx(20e-12 / UI, abs=2e-3)


@pytest.mark.parametrize("dj_s", [(10e-12, -10e-12), (0.0, float("nan")), (0.0, 0.5 * UI),
                                  (1e-12,)])
def test_dual_dirac_garbled_fails(dj_s):
    with pytest.raises(ValueError):
        eye.StatisticalEye(cursors(0.020), rj_s=2e-12, dj_s=dj_s)


def test_tanh_stage_after_the_pulse():
    curve_in = np.linspace(-0.1, 0.1, 2001)
    curve_out = 0.3 * np.tanh(curve_in / 0.03)
    model = eye.StatisticalEye(cursors(0.020), curve_in=curve_in, curve_out=curve_out,
                               noise_v=0.05)
    level = 0.3 * np.tanh(0.020 / 0.03)
    assert model.log10_ber(0.5) == pytest.approx(np.log10(norm.sf(level / 0.05)), abs=0.01)


def test_run_inner_eye_follows_the_bits():
    bits = prbs7(381)
    height, width = eye.run_inner_eye(cursors(0.020, 0.005), bits, 64)
    assert height == pytest.approx(30.0, abs=1e-6)
    assert width == pytest.approx(1.0)


def test_sampler_pulse_gain_and_delay():
    dt = 1e-12
    matched = cursors(0.025)
    step = np.where(np.arange(400) >= 100, 4.0, 0.0)     # 4 V/V of EMF, 100 ps late
    pulse = eye.sampler_pulse(matched, step, dt, 8.0, dt)
    # Thevenin doubling times 4 over the curve's gain of 8: the pad sees the matched level
    assert pulse.max() == pytest.approx(0.025)
    assert pulse[PER_UI + 99] == pytest.approx(0.0, abs=1e-9)
    assert pulse[PER_UI + 100] == pytest.approx(0.025)


def test_longest_run_wraps():
    assert eye.longest_run([True, False, True, True]) == 3
    assert eye.longest_run([False, False]) == 0


# DATA EDGES

def trapezoid(level, ramp_ps):
    # one UI of +level with linear ramps of ramp_ps at 1 ps a sample
    rise = np.linspace(0, level, ramp_ps, endpoint=False)
    return np.concatenate([np.zeros(50), rise, np.full(500 - ramp_ps, level), rise[::-1],
                           np.zeros(2000)])


@pytest.mark.parametrize("level, ramp_ps", [(0.2, 100), (0.4, 100), (0.2, 50)])
def test_data_edges_slope_and_level(level, ramp_ps):
    line = np.linspace(-1, 1, 3)
    slope, top = eye.data_edges(trapezoid(level, ramp_ps), line, line)
    # a transition runs from -level to +level over the ramp
    assert slope == pytest.approx(2 * level / (ramp_ps * 1e-12), rel=0.02)
    assert top == pytest.approx(level, rel=1e-6)


def test_data_edges_through_a_limiting_curve():
    curve_in = np.linspace(-1, 1, 2001)
    curve_out = 0.1 * np.tanh(curve_in / 0.1)
    slope, top = eye.data_edges(trapezoid(0.4, 100), curve_in, curve_out)
    # gain 1 at zero input, levels limited to about 0.1 V
    assert slope == pytest.approx(2 * 0.4 / 100e-12, rel=0.02)
    assert top == pytest.approx(0.1 * np.tanh(4), rel=1e-3)


def test_data_edges_without_crossings_fail():
    line = np.linspace(-1, 1, 3)
    with pytest.raises(ValueError):
        eye.data_edges(np.zeros(3000), line, line)
