import copy
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np
from scipy.special import logsumexp

from model.eye import LN10, LOG10_FLOOR, TARGET_BER
from model.slice import Slice

KP = 410                    # 2^-10 code a word
KI = 16                     # 2^-16 code a word
LATENCY_WORDS = 3           # oldest vote sample to the phase that answers it
PHASE_BITS = 16             # 6 integer (the code) and 10 fractional
INTEGRAL_BITS = 22
LOCK_WINDOW_UI = 0.15
SETTLED_WORDS = 500         # the run's last words set the lock point
START_PHASES = 16
WORD_S = 8e-9


def gray(code):
    return code ^ (code >> 1)


# ALEXANDER VOTES
def votes(data, edges, next_data):
    """Votes of consecutive data bits around their edge bits: +1 early (code up), -1 late.

    edges[j] lies between data[j] and data[j + 1], and the last edge bit pairs with
    next_data. A pair without a transition votes 0.
    """
    following = list(data[1:]) + [next_data]
    result = []
    for now, edge, after in zip(data, edges, following):
        if now == after:
            result.append(0)
        else:
            result.append(1 if edge == now else -1)
    return result


def word_votes(previous, data, edges):
    """The 16 votes of a word as the logic counts them.

    previous is the last data and edge bit of the word before, which vote with this
    word's data bit 0. This word's last edge bit waits for the next word.
    """
    return votes([previous[0]] + list(data[:15]), [previous[1]] + list(edges[:15]), data[15])


# FILTER
class LoopFilter:
    def __init__(self, kp=KP, ki=KI, latency=LATENCY_WORDS, phase=0):
        self.kp = kp
        self.ki = ki
        self.phase = phase % (1 << PHASE_BITS)
        self.integral = 0
        self.pipeline = deque([self.code] * latency)

    @property
    def code(self):
        return self.phase >> 10

    def applied(self):
        """Code the interpolators hold during this word clock."""
        return self.pipeline[0]

    def word(self, vote_sum):
        sign = int(np.sign(vote_sum))
        limit = 1 << (INTEGRAL_BITS - 1)
        self.integral = min(max(self.integral + sign * self.ki, -limit), limit - 1)
        self.phase = (self.phase + sign * self.kp + (self.integral >> 6)) % (1 << PHASE_BITS)
        self.pipeline.append(self.code)
        self.pipeline.popleft()


# CLOSED LOOP ON THE SLICE
@dataclass
class Run:
    codes: np.ndarray           # code applied at each word clock
    phases_ui: np.ndarray       # eye phase of each data sample, [word, 16]
    integral: np.ndarray
    previous: tuple = field(default=None)   # last data and edge bit, for a run that goes on


def run_loop(slice_model, words, kp=KP, ki=KI, latency=LATENCY_WORDS, trims=(32, 32, 32, 32),
             loop=None, previous=None):
    loop = loop or LoopFilter(kp, ki, latency)
    codes = np.zeros(words, dtype=int)
    phases = np.zeros((words, 16))
    integral = np.zeros(words, dtype=int)
    for index in range(words):
        code = loop.applied()
        data, edges = [], []
        for half in range(2):
            bits = slice_model.half_word(gray(code), trims, False)
            data += bits[0]
            edges += bits[1]
            phases[index, 8 * half:8 * half + 8] = slice_model.data_phases_ui
        total = sum(word_votes(previous, data, edges)) if previous else 0
        previous = (data[15], edges[15])
        codes[index] = code
        integral[index] = loop.integral
        loop.word(total)
    return Run(codes, phases, integral, previous)


def phase_error(phases_ui, centre_ui):
    return (phases_ui - centre_ui + 0.5) % 1.0 - 0.5


def lock_word(run, window=LOCK_WINDOW_UI):
    """First word clock after which every data sample stays within window of the lock point.

    The lock point is the mean phase of the run's last words, which an Alexander loop puts
    where the edge samplers split the crossings, not always at the eye's centre.
    """
    settled = run.phases_ui[-SETTLED_WORDS:]
    point = np.angle(np.mean(np.exp(2j * np.pi * settled))) / (2 * np.pi)
    outside = np.any(np.abs(phase_error(run.phases_ui, point)) > window, axis=1)
    if outside[-1]:
        return len(outside)
    late = np.nonzero(outside)[0]
    return int(late[-1]) + 1 if late.size else 0


def log10_rate(statistical_eye, phases_ui, threshold_v=0.0):
    """Estimated error rate over the phases the loop visited (log10)."""
    logs = statistical_eye.log10_ber(np.ravel(phases_ui), threshold_v) * LN10
    value = (logsumexp(logs) - np.log(logs.size)) / LN10
    return max(float(value), LOG10_FLOOR)


def trim_residual_v(params):
    """Offset left after calibration, one sigma of the sampler bench's trimmed offsets."""
    return params.trimmed_sigma_mv * 1e-3


# FIGURES OF A CORNER
@dataclass
class LoopFigures:
    ber_ppm_log10: float
    ber_sj_log10: float
    lock_word_clocks: int
    dither_ui: float
    peak_error_ui: float


def characterise_loop(params, statistical_eye, path, seed=1, lock_words=2500, track_words=4000,
                      ppm=300.0, sj_uipp=0.4, sj_hz=1e6, latency=LATENCY_WORDS,
                      start_phases=START_PHASES):
    centre = statistical_eye.figures().centre_ui
    residual = trim_residual_v(params)
    worst_lock = 0
    ppm_rates = []
    sj_rates = []
    dither = 0.0
    peak = 0.0
    for sign in (1, -1):
        # LOCK FROM EVERY START PHASE
        for index in range(start_phases):
            model = Slice(params, seed + index, ppm=sign * ppm,
                          start_phase_ui=index / start_phases, path=path)
            run = run_loop(model, lock_words, latency=latency)
            worst_lock = max(worst_lock, lock_word(run))

        # TRACKING, THEN TRACKING UNDER SINUSOIDAL JITTER
        for jitter in (0.0, sj_uipp):
            model = Slice(params, seed + 100, ppm=sign * ppm, sj_uipp=jitter, sj_hz=sj_hz,
                          path=path)
            run = run_loop(model, lock_words + track_words, latency=latency)
            tracked = run.phases_ui[lock_words:]
            error = phase_error(tracked, centre)
            rate = max(log10_rate(statistical_eye, tracked, side * residual) for side in (1, -1))
            if jitter == 0.0:
                ppm_rates.append(rate)
                dither = max(dither, float(error.max() - error.min()))
            else:
                sj_rates.append(rate)
            peak = max(peak, float(np.abs(error).max()))
    return LoopFigures(max(ppm_rates), max(sj_rates), worst_lock, dither, peak)


# JITTER TOLERANCE
JTOL_FREQUENCIES_HZ = (0.1e6, 0.3e6, 1e6, 3e6, 10e6)
JTOL_BOUND_UIPP = 8.0
JTOL_STEPS = 7              # 8 UIpp / 2^7, a resolution of 0.0625 UIpp
JTOL_SEED = 200
JTOL_LOCK_WORDS = 2500
JTOL_PERIODS = 2            # jitter periods of the lowest frequency tracked after lock


@dataclass
class Tolerance:
    amplitude_uipp: float       # largest amplitude that passed, 0 if none did
    failed_uipp: float          # smallest that failed, None at the bound
    evaluations: int

    @property
    def at_bound(self):
        return self.failed_uipp is None


class Bisection:
    """Bisection on the amplitude in [0, bound], driven by the caller.

    next() gives the amplitude to try, or None when the search is over, and record()
    takes its verdict. The bound is tried first, and a pass there ends the search at the
    bound. Otherwise the interval is halved steps times, keeping the largest pass below and
    the smallest failure above, so the resolution is bound / 2^steps. The bisection assumes
    a single boundary: a pass above a failure is never looked for, so a pass/fail function
    that is not monotonic gives whichever boundary the halvings reach, still a tested pass
    (or 0) with a tested failure one resolution above it.
    """

    def __init__(self, bound=JTOL_BOUND_UIPP, steps=JTOL_STEPS):
        if not (isinstance(bound, (int, float)) and math.isfinite(bound) and bound > 0):
            raise ValueError(f"bound {bound!r} is not a positive amplitude")
        if not (isinstance(steps, int) and not isinstance(steps, bool) and steps >= 1):
            raise ValueError(f"steps {steps!r} is not a positive count")
        self.bound = float(bound)
        self.steps = steps
        self.low = 0.0
        self.high = None
        self.evaluations = 0
        self.trying = None

    @property
    def resolution(self):
        return self.bound / 2 ** self.steps

    def next(self):
        if self.trying is not None:
            raise RuntimeError(f"no verdict yet for {self.trying:g} UIpp")
        if self.evaluations == 0:
            self.trying = self.bound
        elif self.high is None or self.evaluations > self.steps:
            return None
        else:
            self.trying = (self.low + self.high) / 2
        return self.trying

    def record(self, passed):
        if self.trying is None:
            raise RuntimeError("a verdict with no amplitude being tried")
        if not isinstance(passed, (bool, np.bool_)):
            raise ValueError(f"verdict {passed!r} at {self.trying:g} UIpp is not pass or fail")
        if passed:
            self.low = self.trying
        else:
            self.high = self.trying
        self.evaluations += 1
        self.trying = None

    def result(self):
        if (self.trying is not None or self.evaluations == 0
                or (self.high is not None and self.evaluations <= self.steps)):
            raise RuntimeError("the search is not over")
        return Tolerance(self.low, self.high, self.evaluations)


def bisect_tolerance(worst_rate, target_log10, bound=JTOL_BOUND_UIPP, steps=JTOL_STEPS):
    """Largest amplitude in [0, bound] whose worst_rate(amplitude) is at or below target_log10."""
    search = Bisection(bound, steps)
    while (amplitude := search.next()) is not None:
        rate = worst_rate(amplitude)
        if isinstance(rate, bool) or not isinstance(rate, (int, float, np.floating)) \
                or not math.isfinite(rate):
            raise ValueError(f"rate {rate!r} at {amplitude:g} UIpp is not a number")
        search.record(bool(rate <= target_log10))
    return search.result()


def track_words(frequencies_hz, periods=JTOL_PERIODS):
    """Word clocks that cover periods of the lowest frequency, the same at every frequency."""
    lowest = min(frequencies_hz)
    if not lowest > 0:
        raise ValueError(f"frequency {lowest!r} Hz is not positive")
    return math.ceil(periods / (lowest * WORD_S) - 1e-9)


@dataclass
class Locked:
    model: Slice
    loop: LoopFilter
    previous: tuple


def lock_state(params, path, ppm, seed=JTOL_SEED, lock_words=JTOL_LOCK_WORDS,
               latency=LATENCY_WORDS):
    """Slice and loop after lock_words at ppm, without sinusoidal jitter.

    A loop that has not locked is not stopped here: its phases wander through the
    crossings, so every amplitude fails on its rate.
    """
    model = Slice(params, seed, ppm=ppm, path=path)
    loop = LoopFilter(latency=latency)
    run = run_loop(model, lock_words, loop=loop)
    return Locked(model, loop, run.previous)


def start_jitter(model, amplitude_uipp, frequency_hz):
    """Switch on sinusoidal jitter at a slice's next sample with the far end's phase held."""
    onset = float(model.sample_times()[0])
    model.sj_uipp = amplitude_uipp
    model.sj_hz = frequency_hz
    model.delay_ui -= 0.5 * amplitude_uipp * math.sin(2 * math.pi * frequency_hz * onset)


def jittered_rate(statistical_eye, locked, residual_v, amplitude_uipp, frequency_hz, words):
    """Estimated rate (log10) over words tracked from a locked state with jitter switched on.

    The run draws the same noise for every amplitude.
    """
    model = copy.deepcopy(locked.model)
    loop = copy.deepcopy(locked.loop)
    start_jitter(model, amplitude_uipp, frequency_hz)
    run = run_loop(model, words, loop=loop, previous=locked.previous)
    return max(log10_rate(statistical_eye, run.phases_ui, side * residual_v) for side in (1, -1))


def jitter_tolerance(params, statistical_eye, path, frequencies_hz=JTOL_FREQUENCIES_HZ,
                     ppm=300.0, target_log10=None, bound=JTOL_BOUND_UIPP, steps=JTOL_STEPS,
                     seed=JTOL_SEED, lock_words=JTOL_LOCK_WORDS, latency=LATENCY_WORDS):
    """Tolerated sinusoidal amplitude at each frequency, the worse of +ppm and -ppm.

    Each amplitude runs both locked states on for the same word count, enough for
    JTOL_PERIODS periods of the lowest frequency. Returns {frequency: Tolerance}, the words
    tracked at each amplitude and the word clocks that the loop ran in all.
    """
    if target_log10 is None:
        target_log10 = math.log10(TARGET_BER)
    residual = trim_residual_v(params)
    states = [lock_state(params, path, sign * ppm, seed, lock_words, latency) for sign in (1, -1)]
    words = track_words(frequencies_hz)
    words_run = 2 * lock_words
    results = {}
    for frequency in frequencies_hz:

        def worst_rate(amplitude):
            nonlocal words_run
            worst = -math.inf
            for state in states:
                words_run += words
                worst = max(worst, jittered_rate(statistical_eye, state, residual, amplitude,
                                                 frequency, words))
                if worst > target_log10:
                    break
            return worst

        results[frequency] = bisect_tolerance(worst_rate, target_log10, bound, steps)
    return results, words, words_run


def frequency_name(frequency_hz):
    """jtol_uipp_1mhz, jtol_uipp_0p1mhz and the like."""
    text = f"{frequency_hz / 1e6:g}"
    if "e" in text or frequency_hz <= 0:
        raise ValueError(f"no name for {frequency_hz!r} Hz")
    return "jtol_uipp_" + text.replace(".", "p") + "mhz"
