from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy.special import logsumexp

from model.eye import LN10, LOG10_FLOOR
from model.slice import Slice

KP = 410                    # 2^-10 code a word
KI = 16                     # 2^-16 code a word
LATENCY_WORDS = 3           # oldest vote sample to the phase that answers it
PHASE_BITS = 16             # 6 integer (the code) and 10 fractional
INTEGRAL_BITS = 22
LOCK_WINDOW_UI = 0.15
SETTLED_WORDS = 500         # the run's last words set the lock point
START_PHASES = 16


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


def run_loop(slice_model, words, kp=KP, ki=KI, latency=LATENCY_WORDS, trims=(32, 32, 32, 32),
             loop=None):
    loop = loop or LoopFilter(kp, ki, latency)
    codes = np.zeros(words, dtype=int)
    phases = np.zeros((words, 16))
    integral = np.zeros(words, dtype=int)
    previous = None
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
    return Run(codes, phases, integral)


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
