"""Eye measurement against synthetic NRZ waveforms with analytic eyes."""

import os

import numpy as np
import pytest

from garvo.eye import EyeError, measure_eye
from garvo.prbs import prbs7, pwl_points
from garvo.waveform import WaveformError, read_wrdata

UI = 500e-12
PHASES = 64
SENT = prbs7(381)
START = 1e-9


def linear_edges(bits, amplitude, edge, delay=0.0, offset=0.0, step=UI / 200):
    """NRZ of +-amplitude/2 with linear 0-100% edges starting at each bit boundary."""
    times, levels = pwl_points(bits, -amplitude / 2, amplitude / 2, START + delay, UI, edge)
    time = np.arange(0, START + delay + (len(bits) + 1) * UI, step)
    return time, np.interp(time, times, levels) + offset


def box_filtered(bits, amplitude, edge, step=UI / 200):
    """Ideal NRZ averaged over a window of length edge: linear edges that may overlap."""
    # samples sit between grid points, so every bit holds exactly UI / step of them
    time = (np.arange(int((START + (len(bits) + 2) * UI) / step)) + 0.5) * step
    index = np.clip(np.floor((time - START) / UI).astype(int), 0, len(bits) - 1)
    ideal = np.where(bits[index] == 1, amplitude / 2, -amplitude / 2)
    width = int(round(edge / step))
    average = np.convolve(ideal, np.ones(width) / width, mode="same")
    return time, average


def test_linear_edges_analytic_profile():
    amplitude, edge = 0.2, 100e-12
    time, wave = linear_edges(SENT, amplitude, edge)
    eye = measure_eye(time, wave, SENT, START, phases=PHASES)

    # crossings half an edge after each boundary
    assert eye.latency_ui == pytest.approx(0.5 * edge / UI, abs=1 / PHASES)
    assert eye.height_mv == pytest.approx(200.0, rel=1e-6)
    assert eye.width_ui >= 1 - 1 / PHASES
    assert eye.correlation > 0.9

    # inner height rises as 2A x/edge from the crossing, flat at A in between
    x = (eye.phases_ui * UI + eye.latency_ui * UI - 0.5 * edge) % UI
    x = np.minimum(x, UI - x)
    expected = 2e3 * amplitude * np.minimum(x, edge / 2) / edge
    assert np.allclose(eye.inner_mv, expected, atol=1e-6)


def test_overlapping_edges_height():
    # with 1.5 UI edges an isolated bit reaches A (2 UI - edge) / edge at its centre
    amplitude, edge = 0.3, 1.5 * UI
    time, wave = box_filtered(SENT, amplitude, edge)
    eye = measure_eye(time, wave, SENT, START, phases=PHASES)
    assert eye.height_mv == pytest.approx(1e3 * amplitude / 3, rel=0.01)

    # flat for 0.25 UI either side of the centre, then A (UI - 2x) / edge
    x = np.abs((eye.phases_ui + eye.latency_ui) % 1 - 0.5) * UI
    expected = np.where(x <= 0.25 * UI, amplitude / 3, amplitude * (UI - 2 * x) / edge)
    assert np.allclose(eye.inner_mv, 1e3 * expected, atol=1.0)


def test_jitter_width():
    # every second rising and every second falling edge late by 0.25 UI, so the eye
    # opens from 0.25 UI to 1 UI after the early crossing
    amplitude, edge, late = 0.2, 100e-12, 0.25 * UI
    times, levels = pwl_points(SENT, -0.1, 0.1, START, UI, edge)
    shift = np.zeros_like(times)
    shift[1:-1] = np.repeat((np.arange((len(times) - 2) // 2) // 2) % 2, 2) * late
    time = np.arange(0, START + 382 * UI, UI / 200)
    wave = np.interp(time, times + shift, levels)
    eye = measure_eye(time, wave, SENT, START, phases=PHASES)
    assert eye.width_ui == pytest.approx(0.75, abs=2 / PHASES)
    assert eye.height_mv == pytest.approx(1e3 * amplitude, rel=1e-6)


def test_known_delay_and_offset():
    delay = 3.3 * UI
    time, wave = linear_edges(SENT, 0.1, 100e-12, delay=delay, offset=0.037)
    eye = measure_eye(time, wave, SENT, START, phases=PHASES)
    assert eye.latency_ui == pytest.approx(3.3 + 0.1, abs=1 / PHASES)
    assert eye.height_mv == pytest.approx(100.0, rel=1e-6)

    # the same answer with the latency given
    given = measure_eye(time, wave, SENT, START, phases=PHASES, latency_ui=eye.latency_ui)
    assert given.height_mv == pytest.approx(eye.height_mv)
    assert given.width_ui == eye.width_ui


def test_inverted_waveform_fails():
    time, wave = linear_edges(SENT, 0.2, 100e-12, delay=2 * UI)
    assert measure_eye(time, wave, SENT, START, phases=PHASES).correlation > 0.9
    with pytest.raises(EyeError, match="correlation"):
        measure_eye(time, -wave, SENT, START, phases=PHASES)
    with pytest.raises(EyeError, match="correlation"):
        measure_eye(time, -wave, SENT, START, phases=PHASES, latency_ui=0.1 + 2)


def test_unrelated_waveform_fails():
    other = np.random.default_rng(11).integers(0, 2, len(SENT))
    time, wave = linear_edges(other, 0.2, 100e-12)
    with pytest.raises(EyeError, match="correlation"):
        measure_eye(time, wave, SENT, START, phases=PHASES)


def jittered(seed=7, spread=0.09):
    """Edges moved in pairs by a seeded uniform jitter of +-spread UI."""
    times, levels = pwl_points(SENT, -0.1, 0.1, START, UI, 50e-12)
    jitter = np.random.default_rng(seed).uniform(-spread * UI, spread * UI,
                                                 (len(times) - 2) // 2)
    shift = np.zeros_like(times)
    shift[1:-1] = np.repeat(jitter, 2)
    time = np.arange(0, START + 382 * UI, UI / 200)
    return time, np.interp(time, times + shift, levels)


def test_short_waveform_fails():
    # a run that stops after 36 bits leaves 4 bits past settling, and their eye is wider
    # than that of the whole run
    time, wave = jittered()
    whole = measure_eye(time, wave, SENT, START, phases=PHASES)
    assert whole.width_ui < 0.86
    cut = time < START + 36 * UI
    few = measure_eye(time[cut], wave[cut], SENT, START, phases=PHASES, min_bits=1)
    assert few.bits_used == 4
    assert few.width_ui > whole.width_ui + 0.1
    with pytest.raises(EyeError, match="fewer than 64"):
        measure_eye(time[cut], wave[cut], SENT, START, phases=PHASES)


def test_minimum_bits_boundary():
    time, wave = linear_edges(SENT, 0.2, 100e-12)
    eye = measure_eye(time, wave, SENT, START, phases=PHASES, min_bits=200)
    used = eye.bits_used
    assert used == len(SENT) - 32
    assert measure_eye(time, wave, SENT, START, phases=PHASES, min_bits=used).bits_used == used
    with pytest.raises(EyeError):
        measure_eye(time, wave, SENT, START, phases=PHASES, min_bits=used + 1)


@pytest.mark.parametrize("min_bits, min_correlation", [(0, 0.5), (64, 0.0), (64, 1.5)])
def test_bad_limits_fail(min_bits, min_correlation):
    time, wave = linear_edges(SENT, 0.2, 100e-12)
    with pytest.raises(EyeError):
        measure_eye(time, wave, SENT, START, phases=PHASES, min_bits=min_bits,
                    min_correlation=min_correlation)


@pytest.mark.parametrize("first", [0.2, 0.1])
def test_unequal_halves_worst_is_taken(first):
    second = 0.3 - first
    time, wave = linear_edges(SENT, 1.0, 100e-12)
    scale = np.where(time < START + 200 * UI, first, second)
    eye = measure_eye(time, wave * scale, SENT, START, phases=PHASES)
    assert eye.height_mv == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("even_amplitude, odd_amplitude", [(0.2, 0.12), (0.12, 0.2)])
def test_unequal_bit_patterns(even_amplitude, odd_amplitude):
    # even and odd bits at different levels; the weaker pattern sets the height
    time, wave = linear_edges(SENT, 1.0, 100e-12)
    bit = np.floor((time - START) / UI).astype(int)
    scale = np.where(bit % 2 == 0, even_amplitude, odd_amplitude)
    eye = measure_eye(time, wave * scale, SENT, START, phases=PHASES)
    assert eye.height_mv == pytest.approx(120.0, rel=0.02)


def test_best_phase_is_taken():
    # a slope across the eye makes one end of the flat top higher than the other
    time, wave = linear_edges(SENT, 0.2, 100e-12)
    ramp = ((time - START) % UI) / UI
    eye = measure_eye(time, wave * (1 + 0.5 * ramp), SENT, START, phases=PHASES,
                      latency_ui=0.1)
    assert eye.best_phase_ui > 0.7
    assert eye.height_mv == pytest.approx(eye.inner_mv.max())
    assert eye.height_mv > 1.2 * eye.inner_mv[PHASES // 4]


@pytest.mark.parametrize("damage", ["nan", "short", "length", "order", "constant"])
def test_bad_input_fails(damage):
    time, wave = linear_edges(SENT, 0.2, 100e-12)
    sent = SENT
    if damage == "nan":
        wave[500] = np.nan
    elif damage == "short":
        time, wave = time[:400], wave[:400]
    elif damage == "length":
        wave = wave[:-1]
    elif damage == "order":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif damage == "constant":
        sent = np.ones_like(SENT)
    with pytest.raises(EyeError):
        measure_eye(time, wave, sent, START, phases=PHASES)


def test_missing_vector_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(os.path.dirname(__file__), "cases", "waveform_good.txt"),
                    ["v(sampler_inp)"])
