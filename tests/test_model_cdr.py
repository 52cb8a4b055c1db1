import numpy as np
import pytest

from model import cdr
from model import eye
from model.cdr import LoopFilter, votes
from model.slice import Slice


def ideal_loop(latency, kp, ki, drift_codes, words, start=0.5):
    """Loop on a detector that gives the sign of the far end's phase less the code."""
    loop = LoopFilter(kp, ki, latency)
    far = start
    errors = []
    for _ in range(words):
        error = (far - loop.applied() + 32) % 64 - 32
        errors.append(error)
        loop.word(np.sign(error))
        far = (far + drift_codes) % 64
    return np.array(errors[words // 2:]), loop


# VOTES
def test_votes_early_late_and_none():
    data = [0, 1, 1, 0, 0, 1, 0, 1]
    early = [0, 1, 1, 0, 0, 1, 0, 1]         # each edge repeats the bit before it
    late = [1, 1, 0, 0, 1, 0, 1, 0]          # each edge repeats the bit after it
    assert votes(data, early, 0) == [1, 0, 1, 0, 1, 1, 1, 1]
    assert votes(data, late, 0) == [-1, 0, -1, 0, -1, -1, -1, -1]
    assert votes(data, early, 1) == [1, 0, 1, 0, 1, 1, 1, 0]


def test_word_votes_pair_across_words():
    data = [0, 1] * 8
    edges = [0, 1] * 8                       # early at every transition
    found = cdr.word_votes((1, 0), data, edges)
    # the previous word's last bit (1, edge 0 = late) meets data bit 0 (0)
    assert found[0] == -1 and found[1:] == [1] * 15
    assert cdr.word_votes((0, 0), data, edges)[0] == 0


# ONE WORD OF THE FILTER
def test_filter_word_equations():
    loop = LoopFilter(latency=1)
    loop.word(5)
    assert (loop.integral, loop.phase) == (16, 410)
    loop = LoopFilter(latency=1)
    loop.word(-3)
    # -16 >>> 6 is -1, and the accumulator wraps below zero
    assert (loop.integral, loop.phase) == (-16, 65536 - 410 - 1)
    loop = LoopFilter(latency=1)
    loop.word(0)
    assert (loop.integral, loop.phase) == (0, 0)


def test_integral_saturates_both_ways():
    for sign, limit in ((1, (1 << 21) - 1), (-1, -(1 << 21))):
        loop = LoopFilter(kp=0, ki=1 << 19, latency=1)
        for _ in range(10):
            loop.word(sign)
        assert loop.integral == limit


def test_latency_holds_the_code():
    loop = LoopFilter(kp=1 << 10, ki=0, latency=3)
    applied = []
    for _ in range(5):
        applied.append(loop.applied())
        loop.word(1)
    assert applied == [0, 0, 0, 1, 2]


# CLOSED LOOP
def test_dither_is_kp_times_latency():
    kp = 4 << 10                             # 4 codes a word, clear of the code step
    for latency in (1, 3):
        errors, _ = ideal_loop(latency, kp, 0, 0.0, 4000)
        assert np.ptp(errors) == pytest.approx((2 * latency - 1) * 4)


def test_integral_takes_out_a_frequency_ramp():
    drift = 0.154                            # codes a word, 300 ppm
    for sign in (1, -1):
        errors, loop = ideal_loop(3, cdr.KP, cdr.KI, sign * drift, 20000)
        assert abs(errors.mean()) < 0.05
        assert (loop.integral >> 6) / 1024 == pytest.approx(sign * drift, rel=0.05)
        proportional, _ = ideal_loop(3, cdr.KP, 0, sign * drift, 20000)
        assert sign * proportional.mean() > 0.2


def test_lock_word_and_rate():
    phases = np.full((100, 16), 0.5)
    phases[:40] = 0.1
    run = cdr.Run(np.zeros(100, dtype=int), phases, np.zeros(100, dtype=int))
    assert cdr.lock_word(run) == 40
    phases[99] = 0.1
    assert cdr.lock_word(run) == 100


# JITTER TOLERANCE SEARCH
def step_rate(limit):
    """Rate of a made-up loop that holds up to limit UIpp and fails above."""
    return lambda amplitude: -20.0 if amplitude <= limit else -3.0


def test_bisection_known_answer():
    found = cdr.bisect_tolerance(step_rate(0.93), -12, bound=8.0, steps=7)
    assert (found.amplitude_uipp, found.failed_uipp) == (0.875, 0.9375)
    assert found.evaluations == 8 and not found.at_bound
    # twice the limit, twice the answer
    found = cdr.bisect_tolerance(step_rate(1.86), -12, bound=8.0, steps=7)
    assert (found.amplitude_uipp, found.failed_uipp) == (1.8125, 1.875)


def test_bisection_rate_at_the_target_passes():
    found = cdr.bisect_tolerance(lambda amplitude: -12.0 if amplitude <= 1 else -11.9, -12, 4.0, 2)
    assert found.amplitude_uipp == 1.0


def test_bisection_bound():
    found = cdr.bisect_tolerance(step_rate(100.0), -12, bound=8.0, steps=7)
    assert found.at_bound and found.amplitude_uipp == 8.0 and found.evaluations == 1
    found = cdr.bisect_tolerance(step_rate(8.0), -12, bound=8.0, steps=7)
    assert found.at_bound


def test_bisection_fails_everywhere():
    found = cdr.bisect_tolerance(step_rate(-1.0), -12, bound=8.0, steps=7)
    assert (found.amplitude_uipp, found.failed_uipp) == (0.0, 0.0625)


def test_bisection_not_monotonic_gives_a_tested_boundary():
    # passes below 1 and from 2 to 3 UIpp; the halvings land in the upper window
    def rate(amplitude):
        return -20.0 if amplitude < 1 or 2 <= amplitude < 3 else -3.0
    tried = []
    found = cdr.bisect_tolerance(lambda amplitude: tried.append(amplitude) or rate(amplitude),
                                 -12, bound=8.0, steps=7)
    assert (found.amplitude_uipp, found.failed_uipp) == (2.9375, 3.0)
    assert tried == [8.0, 4.0, 2.0, 3.0, 2.5, 2.75, 2.875, 2.9375]
    assert rate(found.amplitude_uipp) < -12 and rate(found.failed_uipp) > -12


@pytest.mark.parametrize("value", [float("nan"), None, "-20", float("inf"), True])
def test_bisection_garbled_rate_fails(value):
    with pytest.raises(ValueError):
        cdr.bisect_tolerance(lambda amplitude: value, -12)


@pytest.mark.parametrize("bound, steps", [(0.0, 7), (-1.0, 7), (float("nan"), 7), (8.0, 0),
                                          (8.0, 2.5), (8.0, True)])
def test_bisection_bad_settings_fail(bound, steps):
    with pytest.raises(ValueError):
        cdr.Bisection(bound, steps)


def test_bisection_driven_out_of_order_fails():
    search = cdr.Bisection(8.0, 2)
    with pytest.raises(RuntimeError):
        search.record(True)
    with pytest.raises(RuntimeError):
        search.result()
    assert search.next() == 8.0
    with pytest.raises(RuntimeError):
        search.next()
    with pytest.raises(ValueError):
        search.record(1)
    search.record(False)
    assert search.next() == 4.0
    search.record(True)
    assert search.next() == 6.0
    search.record(False)
    assert search.next() is None
    assert search.result().amplitude_uipp == 4.0 and search.resolution == 2.0


def test_worse_of_the_two_frequency_offsets(monkeypatch):
    # the +ppm state holds 1 UIpp and the -ppm state 0.5, in both orders
    for limits in ((1.0, 0.5), (0.5, 1.0)):
        limit = dict(zip((300.0, -300.0), limits))
        monkeypatch.setattr(cdr, "lock_state", lambda params, path, ppm, *rest: ppm)
        monkeypatch.setattr(cdr, "trim_residual_v", lambda params: 0.0)
        monkeypatch.setattr(cdr, "jittered_rate",
                            lambda eye, state, residual, amplitude, frequency, words:
                            step_rate(limit[state])(amplitude))
        found, tracked, words = cdr.jitter_tolerance(None, None, None, (1e6,), bound=2.0, steps=4)
        assert found[1e6].amplitude_uipp == 0.5
        assert tracked == 250


def test_track_words_cover_the_lowest_frequency():
    assert cdr.track_words(cdr.JTOL_FREQUENCIES_HZ) == 2500
    assert cdr.track_words((10e6, 1e6)) == cdr.track_words((1e6, 10e6)) == 250
    assert cdr.track_words((0.3e6,)) == 834
    with pytest.raises(ValueError):
        cdr.track_words((1e6, 0.0))


def test_frequency_names():
    names = [cdr.frequency_name(frequency) for frequency in cdr.JTOL_FREQUENCIES_HZ]
    assert names == ["jtol_uipp_0p1mhz", "jtol_uipp_0p3mhz", "jtol_uipp_1mhz", "jtol_uipp_3mhz",
                     "jtol_uipp_10mhz"]
    for frequency in (0.0, -1e6, 1.0):
        with pytest.raises(ValueError):
            cdr.frequency_name(frequency)


def made_up_slice():
    from test_model_slice import corner
    params = corner()
    return params, eye.path_from_params(params)


def test_jitter_starts_with_the_phase_held():
    params, path = made_up_slice()
    model = Slice(params, 1, ppm=300.0, path=path)
    cdr.run_loop(model, 20)
    onset = model.sample_times()[0]
    before = model.far_end_ui(onset)
    cdr.start_jitter(model, 0.8, 1e6)
    assert (model.sj_uipp, model.sj_hz) == (0.8, 1e6)
    assert model.far_end_ui(onset) == pytest.approx(before, abs=1e-9)
    # later, the far end leaves its ramp by the sine's change, 0.4 UI at its peak
    for later in (onset + 100e-9, onset + 377e-9):
        ramp = before + (later - onset) * (1 + 300e-6) / 500e-12
        jitter = -0.4 * (np.sin(2e6 * np.pi * later) - np.sin(2e6 * np.pi * onset))
        assert model.far_end_ui(later) - ramp == pytest.approx(jitter, abs=1e-6)


def test_loop_tolerates_more_at_low_frequency():
    params, path = made_up_slice()
    statistical = eye.StatisticalEye(path[0], curve_in=path[1], curve_out=path[2],
                                     noise_v=params.noise_mv_rms * 1e-3,
                                     rj_s=params.rj_ps_rms * 1e-12)
    found, tracked, words = cdr.jitter_tolerance(params, statistical, path, (1e6, 10e6),
                                                 bound=4.0, steps=4, lock_words=1000)
    low, high = found[1e6].amplitude_uipp, found[10e6].amplitude_uipp
    assert tracked == 250 and words > 2 * 1000 + 250 * 10
    # 0.75 and 0.5 UIpp at the 0.25 UIpp resolution; a peak taken for peak-to-peak halves both
    assert 0.375 <= high <= 0.75 and 0.5 <= low <= 1.0 and high < low


# JITTER TOLERANCE PLOT
def plot_script():
    import importlib.util
    import pathlib
    root = pathlib.Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("plot_jtol", root / "benches" / "plot_jtol.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, root / "tests" / "cases" / "jtol"


def test_plot_reads_a_sweep(tmp_path):
    plot, cases = plot_script()
    data, frequencies, amplitudes, at_bound = plot.read_tolerance(cases / "jtol_good.json")
    assert frequencies == [1e5, 1e6, 1e7] and amplitudes == [8.0, 0.9375, 0.0]
    assert at_bound == [True, False, False] and data["source"] == "model"
    plot.plot(cases / "jtol_good.json", tmp_path / "jtol.png", "a run")
    assert (tmp_path / "jtol.png").stat().st_size > 1000


@pytest.mark.parametrize("name", ["jtol_garbled_amplitude.json", "jtol_no_commit.json",
                                  "jtol_bad_flag.json", "jtol_truncated.json", "missing.json"])
def test_plot_refuses_a_garbled_sweep(name):
    plot, cases = plot_script()
    with pytest.raises(ValueError):
        plot.read_tolerance(cases / name)


# MODEL BENCH FIGURES
def lane_script():
    import importlib.util
    import pathlib
    root = pathlib.Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("lane_bench", root / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lane_leaves_the_loop_out(monkeypatch):
    lane = lane_script()
    params, _ = made_up_slice()

    def refuse(*arguments, **options):
        raise AssertionError("the lane ran the loop")
    monkeypatch.setattr(lane.cdr, "characterise_loop", refuse)
    monkeypatch.setattr(lane.cdr, "jitter_tolerance", refuse)
    figures = lane.model_figures(params, with_loop=False)
    assert "statistical_eye_width_ui" in figures
    assert not [name for name in figures if name.startswith(("ber_", "jtol_", "lock_", "loop_"))]


def test_model_bench_prints_the_tolerances(monkeypatch, tmp_path, capsys):
    lane = lane_script()
    params, _ = made_up_slice()
    sweep = {0.1e6: cdr.Tolerance(8.0, None, 1), 0.3e6: cdr.Tolerance(2.125, 2.1875, 8),
             1e6: cdr.Tolerance(0.9375, 1.0, 8), 3e6: cdr.Tolerance(0.625, 0.6875, 8),
             10e6: cdr.Tolerance(0.0, 0.0625, 8)}
    monkeypatch.setattr(lane.cdr, "characterise_loop",
                        lambda *arguments, **options: cdr.LoopFigures(-900.0, -800.0, 45, 0.16, 0.12))
    monkeypatch.setattr(lane.cdr, "jitter_tolerance",
                        lambda *arguments, **options: (sweep, 2500, 140000))
    figures = lane.model_figures(params, tmp_path)
    assert (figures["ber_ppm_log10"], figures["ber_sj_log10"]) == (-900.0, -800.0)
    assert [figures[name] for name in ("jtol_uipp_0p1mhz", "jtol_uipp_0p3mhz", "jtol_uipp_1mhz",
                                       "jtol_uipp_3mhz", "jtol_uipp_10mhz")] == [8.0, 2.125, 0.9375,
                                                                                 0.625, 0.0]
    assert "jtol_uipp_0p1mhz passes at the sweep's bound" in capsys.readouterr().out
    plot, _ = plot_script()
    data, frequencies, amplitudes, at_bound = plot.read_tolerance(tmp_path / "jtol.json")
    assert data["source"] == "model" and amplitudes == [8.0, 2.125, 0.9375, 0.625, 0.0]
    assert at_bound == [True, False, False, False, False]
