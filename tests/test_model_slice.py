import types

import numpy as np
import pytest
from scipy.signal import lti, step

from model import cdr, eye
from model.slice import Slice, gray_to_binary

CENTRE = [32] * 4


def corner(noise_mv=1.0, rj_ps=1.0, aperture_ps=0.0, sampler_mv=0.0, cmos_ps=0.0,
           db_range=(500.0, 500.0), eb=(500.0, 500.0, 500.0)):
    """Parameters of a made-up slice: three poles at 3.5 GHz, gain 8.6, a tanh limit.
    eb holds the clk_e to clk_eb spacing's mean, lowest and highest."""
    dt = 1e-12
    pole = 2 * np.pi * 3.5e9
    _, response = step(lti([pole ** 3], [1, 3 * pole, 3 * pole ** 2, pole ** 3]),
                       T=np.arange(3000) * dt)
    gain = 8.6
    curve_in = np.linspace(-0.2, 0.2, 401)
    return types.SimpleNamespace(
        corner="tt", vdd=1.2, temp=27.0,
        amp_step=list(response * gain / 2), dt_step=dt, amp_delay_s=100e-12,
        amp_curve_in_v=list(curve_in), amp_curve_out_v=list(0.3 * np.tanh(curve_in * gain / 0.3)),
        pi_phase_ps=list((np.arange(64) * 1000 / 64 + 120.0) % 1000),
        pi_edge_offset_ps=[250.0] * 64, pi_inl_deg=0.0, clk_d_to_db_ps=500.0,
        trim_thr_mv=[-61.0, -1.0, 1.0, 61.0], sampler_sigma_mv=9.0, trimmed_sigma_mv=2.5,
        aperture_ps=aperture_ps, noise_mv_rms=noise_mv, rj_ps_rms=rj_ps,
        sampler_noise_mv_rms=sampler_mv, cmos_jitter_ps_rms=cmos_ps,
        clk_d_to_db_range_ps=list(db_range), clk_e_to_eb_ps=eb[0],
        clk_e_to_eb_range_ps=[eb[1], eb[2]], sources={})


@pytest.fixture(scope="module")
def params():
    return corner()


@pytest.fixture(scope="module")
def path(params):
    return eye.path_from_params(params)


@pytest.fixture(scope="module")
def centre(path):
    return eye.StatisticalEye(path[0], curve_in=path[1], curve_out=path[2]).figures().centre_ui


def code_at(params, path, phase_ui):
    """Binary code whose data samples sit nearest an eye phase."""
    errors = []
    for code in range(64):
        model = Slice(params, 1, path=path)
        model.half_word(code ^ (code >> 1), CENTRE)
        errors.append(abs(cdr.phase_error(model.data_phases_ui[0], phase_ui)))
    return int(np.argmin(errors))


def collect(model, code, count, trims=CENTRE):
    data, edges = [], []
    for _ in range(count):
        bits = model.half_word(code ^ (code >> 1), trims)
        data.append(bits[0])
        edges.append(bits[1])
    return data, edges


def test_gray_decode():
    assert [gray_to_binary(code ^ (code >> 1)) for code in range(64)] == list(range(64))


def test_cal_sees_zero_input(params, path):
    model = Slice(params, 1, offsets_mv=(70, 0, 0, 0), path=path)
    data, edges = model.half_word(0, [0, 0, 0, 0], cal=True)
    # d0 at +70 - 61 mV stays low, every other threshold lies below zero
    assert data == [0, 1] * 4
    assert edges == [1] * 8
    data, edges = model.half_word(0, [63, 63, 63, 63], cal=True)
    assert data == [0] * 8 and edges == [0] * 8


def test_data_follow_prbs7_at_the_centre(params, path, centre):
    model = Slice(params, 5, path=path)
    data, _ = collect(model, code_at(params, path, centre), 40)
    bits = np.ravel(data)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert 0.3 < bits.mean() < 0.7


def test_votes_point_back_to_the_centre(params, path, centre):
    for shift, sign in ((-0.25, 1), (0.25, -1)):
        model = Slice(params, 7, path=path)
        data, edges = collect(model, code_at(params, path, centre + shift), 40)
        found = []
        for index in range(len(data) - 1):
            found += cdr.votes(data[index], edges[index], data[index + 1][0])
        found = np.array(found)
        assert np.all(sign * found >= 0) and np.sum(found != 0) > 100


def test_flip_next_inverts_data_only(params, path):
    plain = Slice(params, 3, path=path)
    flipped = Slice(params, 3, path=path)
    flipped.flip_next(3)
    first = plain.half_word(5, CENTRE)
    second = flipped.half_word(5, CENTRE)
    assert [a ^ b for a, b in zip(first[0], second[0])] == [1, 1, 1, 0, 0, 0, 0, 0]
    assert first[1] == second[1]


def test_phase_step_moves_the_far_end_later(params, path):
    model = Slice(params, 1, path=path)
    model.half_word(9, CENTRE)
    before = model.data_phases_ui.copy()
    model.phase_step(0.25)
    model.half_word(9, CENTRE)
    # one half-word later the same samplers see the far end 0.25 UI earlier in its bit
    assert np.allclose(cdr.phase_error(model.data_phases_ui - before, -0.25), 0, atol=1e-9)


def test_code_wrap_keeps_the_clock_continuous(params, path):
    model = Slice(params, 1, path=path)
    phases = []
    for code in list(range(60, 64)) + list(range(0, 4)):
        model.half_word(code ^ (code >> 1), CENTRE)
        phases.append(model.clock_ps)
    assert np.allclose(np.diff(phases), 1000 / 64)


def test_loop_tracks_and_fails_beyond_its_slew(params, path):
    statistical = eye.StatisticalEye(path[0], curve_in=path[1], curve_out=path[2],
                                     noise_v=params.noise_mv_rms * 1e-3,
                                     rj_s=params.rj_ps_rms * 1e-12)
    settings = dict(lock_words=300, track_words=400, start_phases=2)
    good = cdr.characterise_loop(params, statistical, path, **settings)
    assert good.ber_ppm_log10 < -12 and good.ber_sj_log10 < -12
    assert good.lock_word_clocks < 300
    # 2 UIpp at 10 MHz slews 0.2 UI a word, four times what KP can follow
    bad = cdr.characterise_loop(params, statistical, path, sj_uipp=2.0, sj_hz=10e6, **settings)
    assert bad.ber_sj_log10 > -3 and bad.peak_error_ui > 0.4
    assert bad.ber_ppm_log10 == pytest.approx(good.ber_ppm_log10)



def test_silent_far_end_decides_on_offsets_and_noise(params, path):
    # thresholds at trim 32 (+1 mV): d0 +21 mV, d1 -19 mV, e0 0 mV, e1 -0.5 mV, noise 1 mV
    offsets = (20, -20, -1.0, -1.5)
    silent = Slice(params, 4, offsets_mv=offsets, far_end_on=False, path=path)
    data, edges = collect(silent, 9, 1000)
    data, edges = np.array(data), np.array(edges)
    assert np.all(data[:, 0::2] == 0) and np.all(data[:, 1::2] == 1)
    assert edges[:, 0::2].mean() == pytest.approx(0.5, abs=0.04)
    assert edges[:, 1::2].mean() == pytest.approx(0.69, abs=0.04)


def test_silent_far_end_matches_the_calibration_input(params, path):
    silent = Slice(params, 6, offsets_mv=(3, -2, 1, 0), far_end_on=False, path=path)
    calibrating = Slice(params, 6, offsets_mv=(3, -2, 1, 0), path=path)
    for code in (0, 9, 40):
        assert silent.half_word(code, CENTRE) == calibrating.half_word(code, CENTRE, cal=True)


def test_random_sampler_ignores_its_input(params, path):
    # with the far end silent d1 would decide 0 on every sample at +70 mV
    offsets = (0, 70, 0, -70)
    plain = Slice(params, 2, offsets_mv=offsets, far_end_on=False, path=path)
    coin = Slice(params, 2, offsets_mv=offsets, far_end_on=False, random_sampler="d1", path=path)
    plain_data, plain_edges = collect(plain, 9, 500, trims=CENTRE)
    coin_data, coin_edges = collect(coin, 9, 500, trims=CENTRE)
    plain_data, coin_data = np.array(plain_data), np.array(coin_data)
    assert np.all(plain_data[:, 1::2] == 0)
    assert coin_data[:, 1::2].mean() == pytest.approx(0.5, abs=0.04)
    # the other three samplers see the same input and noise as without the option
    assert np.array_equal(plain_data[:, 0::2], coin_data[:, 0::2])
    assert plain_edges == coin_edges
    with pytest.raises(ValueError):
        Slice(params, 2, random_sampler="d2", path=path)


def test_aperture_delays_every_decision(path):
    prompt = Slice(corner(), 1, path=path)
    delayed = Slice(corner(aperture_ps=20.0), 1, path=path)
    prompt.half_word(9, CENTRE)
    delayed.half_word(9, CENTRE)
    assert np.allclose(delayed.last_times - prompt.last_times, 20e-12, rtol=0, atol=1e-15)
    assert np.allclose(cdr.phase_error(delayed.data_phases_ui - prompt.data_phases_ui, 0.04), 0,
                       atol=1e-9)


def test_loop_sets_the_clock_earlier_by_the_aperture(path):
    def locked_clock_ps(aperture_ps):
        model = Slice(corner(noise_mv=0.0, rj_ps=0.0, aperture_ps=aperture_ps), 3, path=path)
        run = cdr.run_loop(model, 600)
        return np.mean(np.unwrap(run.codes[-200:] * 2 * np.pi / 64)) * 1000 / (2 * np.pi)

    # three codes of 15.6 ps, so the dither of a code either way cannot hide it
    shift = locked_clock_ps(47.0) - locked_clock_ps(0.0)
    assert shift == pytest.approx(-47.0, abs=10.0)


# NOISE AND JITTER BUDGET

@pytest.mark.parametrize("amplifier, sampler, preamp, cmos", [(0.6, 0.8, 0.3, 0.4),
                                                               (0.8, 0.6, 0.4, 0.3)])
def test_every_source_reaches_the_samples(path, amplifier, sampler, preamp, cmos):
    params = corner(noise_mv=amplifier, rj_ps=preamp, sampler_mv=sampler, cmos_ps=cmos)
    model = Slice(params, 1, path=path)
    assert model.noise_v == pytest.approx(1.0e-3)
    assert model.rj_s == pytest.approx(0.5e-12)
    statistical, _ = eye.from_params(params)
    assert statistical.noise_v == pytest.approx(1.0e-3)
    assert statistical.rj_s == pytest.approx(0.5e-12)


def test_eye_carries_the_clk_db_code_steps(path):
    params = corner(db_range=(494.0, 511.0), eb=(502.0, 497.0, 513.0))
    statistical, _ = eye.from_params(params)
    assert statistical.dj_s == pytest.approx((-6e-12, 11e-12))


def stepped_offsets(seed, params, path, count=400):
    model = Slice(params, seed, path=path)
    found = []
    for _ in range(count):
        model.half_word(9, CENTRE)
        found.append((model.last_jittered - model.last_times).reshape(4, 4))
    return np.array(found) * 1e12


def test_code_step_jitter_on_clk_db_and_clk_eb(path):
    params = corner(noise_mv=0.0, rj_ps=0.0, db_range=(494.0, 511.0), eb=(502.0, 497.0, 513.0))
    offsets = stepped_offsets(2, params, path)
    assert np.all(offsets[:, :, :2] == 0)
    for column, (low, high) in ((2, (-6.0, 11.0)), (3, (-5.0, 11.0))):
        values = offsets[:, :, column].ravel()
        assert np.allclose(np.minimum(np.abs(values - low), np.abs(values - high)), 0, atol=1e-6)
        assert np.mean(np.isclose(values, high)) == pytest.approx(0.5, abs=0.05)


def test_code_step_jitter_keeps_the_noise_draws(path):
    plain = Slice(corner(), 4, path=path)
    stepped = Slice(corner(db_range=(494.0, 511.0), eb=(502.0, 497.0, 513.0)), 4, path=path)
    plain.half_word(9, CENTRE)
    stepped.half_word(9, CENTRE)
    difference = (stepped.last_jittered - plain.last_jittered).reshape(4, 4)
    assert np.all(difference[:, :2] == 0)


def test_clk_eb_sits_at_its_own_mean_spacing(path):
    model = Slice(corner(eb=(506.0, 506.0, 506.0)), 1, path=path)
    model.half_word(9, CENTRE)
    times = model.last_times.reshape(4, 4)
    assert np.allclose(times[:, 3] - times[:, 1], 506e-12, rtol=0, atol=1e-16)
    assert np.allclose(times[:, 2] - times[:, 0], 500e-12, rtol=0, atol=1e-16)
