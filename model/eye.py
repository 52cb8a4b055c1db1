from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import log_ndtr, logsumexp

from garvo.prbs import prbs7
from model import channel
from model.params import code_step_jitter_ps, total_jitter_ps, total_noise_mv

UI = channel.UI
DT = channel.DT
TARGET_BER = 1e-12
LOG10_FLOOR = -9999.0       # printed in place of a rate of zero (no noise or jitter)
LN10 = np.log(10.0)


# AMPLIFIER
def curve_slope(curve_in, curve_out):
    """Small-signal gain of the static curve at zero input (V/V)."""
    return float(np.interp(0.0, curve_in, np.gradient(curve_out, curve_in)))


def sampler_pulse(channel_pulse, amp_step, dt_step, gain, dt=DT):
    """Pad-referred linear pulse, before the static curve.

    The channel's matched-load pulse is doubled to the Thevenin voltage that drives the
    amplifier's step response (whose own 50 ohm source stands for the line), and the
    result is divided by the static curve's small-signal gain, so that the curve maps it
    to the sampler input.
    """
    count = len(channel_pulse)
    times = np.arange(count) * dt
    step = np.interp(times, np.arange(len(amp_step)) * dt_step, amp_step)
    impulse = np.diff(step, prepend=0.0)
    return fftconvolve(2 * np.asarray(channel_pulse), impulse)[:count] / gain


def path_from_params(params):
    """(pad-referred pulse, curve_in, curve_out) of a corner."""
    return amplifier_path(params.amp_step, params.dt_step, params.amp_curve_in_v,
                          params.amp_curve_out_v)


def amplifier_path(amp_step, dt_step, curve_in, curve_out):
    """(pad-referred pulse, curve_in, curve_out) from the amplifier's step and static curve."""
    curve_in = np.asarray(curve_in, dtype=float)
    curve_out = np.asarray(curve_out, dtype=float)
    order = np.argsort(curve_in)
    curve_in, curve_out = curve_in[order], curve_out[order]
    _, matched = channel.fit_pulse()
    pulse = sampler_pulse(matched, np.asarray(amp_step, dtype=float), dt_step,
                          curve_slope(curve_in, curve_out))
    return pulse, curve_in, curve_out


def data_edges(pulse, curve_in, curve_out, dt=DT, ui=UI):
    """(median slope in V/s, limited level in V) of PRBS7 at the sampler input.

    The slope is taken at every zero crossing of the noise-free waveform, both directions
    alike, and the level is the largest magnitude that the waveform reaches.
    """
    eye = StatisticalEye(pulse, dt, curve_in, curve_out, ui=ui)
    wave = eye.levels[:, eye.margin:eye.margin + eye.per_ui].ravel()
    sign = np.signbit(wave)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if index.size == 0:
        raise ValueError("the data at the sampler input never crosses zero")
    slopes = np.abs(wave[index + 1] - wave[index]) / dt
    return float(np.median(slopes)), float(np.max(np.abs(wave)))


def from_params(params):
    """(StatisticalEye with the corner's noise and jitter, path) of a corner.

    The data eye is that of the samplers on clk_db, which carry the code-step jitter on top
    of the random jitter, so it stands for clk_d's samplers as well.
    """
    path = path_from_params(params)
    low, high = code_step_jitter_ps(params)["clk_db"]
    statistical = StatisticalEye(path[0], curve_in=path[1], curve_out=path[2],
                                 noise_v=total_noise_mv(params) * 1e-3,
                                 rj_s=total_jitter_ps(params) * 1e-12,
                                 dj_s=(low * 1e-12, high * 1e-12))
    return statistical, path


# STATISTICAL EYE
@dataclass
class EyeFigures:
    height_mv: float            # at TARGET_BER, best phase
    width_ui: float             # at TARGET_BER, zero threshold
    inner_height_mv: float      # no noise or jitter
    inner_width_ui: float
    centre_ui: float            # middle of the width at zero threshold


class StatisticalEye:
    """PRBS7 through a linear pulse and a static curve, with noise, random jitter and a
    dual-Dirac deterministic jitter (half the samples at each of dj_s's two offsets).

    The pulse is the response to one +1 symbol (half the swing) for one UI, on a grid of
    dt from the far end's bit start. Phase 0 lies half a UI before the centre of the
    pulse's strongest UI (at sample `origin`), so a sampler at origin * dt + (k + phase) UI
    decides bit k.
    """

    def __init__(self, pulse, dt=DT, curve_in=None, curve_out=None, noise_v=0.0, rj_s=0.0,
                 ui=UI, pattern=None, dj_s=(0.0, 0.0)):
        self.pulse = np.asarray(pulse, dtype=float)
        self.dt = dt
        self.ui = ui
        self.per_ui = int(round(ui / dt))
        self.curve = None if curve_in is None else (np.asarray(curve_in), np.asarray(curve_out))
        self.noise_v = float(noise_v)
        self.rj_s = float(rj_s)
        if self.noise_v < 0 or self.rj_s < 0 or not np.all(np.isfinite(self.pulse)):
            raise ValueError("noise, jitter and pulse must be finite and not negative")
        self.dj_s = tuple(float(value) for value in dj_s)
        if len(self.dj_s) != 2 or not all(np.isfinite(self.dj_s)) or self.dj_s[0] > self.dj_s[1]:
            raise ValueError("dj_s holds a finite lower and upper offset")
        if max(abs(value) for value in self.dj_s) >= ui / 2:
            raise ValueError("deterministic jitter of half a UI or more")
        self.origin = phase_origin(self.pulse, self.per_ui)
        self.pattern = prbs7(127) if pattern is None else np.asarray(pattern)

        # phases reach past the UI by the jitter's tails
        reach = 7 * self.rj_s + max(abs(value) for value in self.dj_s)
        self.margin = int(np.ceil(reach / dt)) + 1
        phases = np.arange(-self.margin, self.per_ui + self.margin)
        self.levels = self.curve_of(self.linear_levels(phases))
        self.ones = self.pattern == 1

    # LEVELS
    def cursors(self, phases):
        """cursor[j, p]: pulse value j UI after the main cursor at phase p."""
        before = -(-(self.origin + self.per_ui) // self.per_ui)
        offsets = np.arange(-before, (len(self.pulse) - self.origin) // self.per_ui + 2)
        index = self.origin + offsets[:, None] * self.per_ui + np.asarray(phases)[None, :]
        inside = (index >= 0) & (index < len(self.pulse))
        return np.where(inside, self.pulse[np.clip(index, 0, len(self.pulse) - 1)], 0.0), offsets

    def linear_levels(self, phases):
        """level[k, p] for each bit of the periodic pattern, before the curve."""
        cursor, offsets = self.cursors(phases)
        symbols = 2.0 * self.pattern - 1.0
        period = len(symbols)
        history = symbols[(np.arange(period)[:, None] - offsets[None, :]) % period]
        return history @ cursor

    def curve_of(self, linear):
        if self.curve is None:
            return linear
        return np.interp(linear, *self.curve)

    # ERROR RATE
    def _log_ber_no_jitter(self, levels, threshold):
        """Natural log of the error rate at each column of levels, voltage noise only."""
        margin = np.where(self.ones[:, None], levels - threshold, threshold - levels)
        if self.noise_v > 0:
            per_bit = log_ndtr(-margin / self.noise_v)
        else:
            per_bit = np.where(margin > 0, -np.inf, 0.0)
        return logsumexp(per_bit, axis=0) - np.log(len(self.pattern))

    def _jitter_kernel(self):
        """Log weights of the sampling instant's offsets, random and dual-Dirac jitter."""
        steps = np.arange(-self.margin, self.margin + 1)
        parts = []
        for offset in self.dj_s:
            if self.rj_s == 0:
                parts.append(np.where(steps == int(np.rint(offset / self.dt)), 0.0, -np.inf))
            else:
                weight = -0.5 * ((steps * self.dt - offset) / self.rj_s) ** 2
                parts.append(weight - logsumexp(weight))
        weight = np.logaddexp(*parts) - np.log(2.0)
        return steps, weight - logsumexp(weight)

    def log_ber_grid(self, threshold=0.0):
        """Natural log of the error rate at phases 0 .. per_ui - 1 (grid of dt)."""
        rate = self._log_ber_no_jitter(self.levels, threshold)
        steps, weight = self._jitter_kernel()
        index = self.margin + np.arange(self.per_ui)[:, None] + steps[None, :]
        return logsumexp(rate[index] + weight[None, :], axis=1)

    def log10_ber(self, phase_ui, threshold=0.0):
        grid = self.log_ber_grid(threshold) / LN10
        position = (np.asarray(phase_ui, dtype=float) % 1.0) * self.per_ui
        return np.interp(position, np.arange(self.per_ui + 1), np.append(grid, grid[0]))

    # EYE FIGURES
    def inner(self):
        body = self.levels[:, self.margin:self.margin + self.per_ui]
        return body[self.ones].min(axis=0) - body[~self.ones].max(axis=0)

    def height_at(self, phase_index, target=TARGET_BER):
        """Span of thresholds with an error rate at most target, at one grid phase."""
        column = self.levels[:, phase_index:phase_index + 2 * self.margin + 1]
        _, weight = self._jitter_kernel()
        log_target = np.log(target)

        def rate(threshold):
            return logsumexp(self._log_ber_no_jitter(column, threshold) + weight)

        middle = 0.5 * (column[self.ones].min() + column[~self.ones].max())
        if rate(middle) > log_target:
            return 0.0
        edges = []
        for far in (column.max() + 10 * self.noise_v, column.min() - 10 * self.noise_v):
            near = middle
            for _ in range(40):
                trial = 0.5 * (near + far)
                near, far = (trial, far) if rate(trial) <= log_target else (near, trial)
            edges.append(near)
        return edges[0] - edges[1]

    def figures(self, target=TARGET_BER, phase_step=5):
        inner = self.inner()
        inner_width = longest_run(inner > 0) / self.per_ui
        log_rate = self.log_ber_grid(0.0)
        length, start = run_start(log_rate <= np.log(target))
        if length == 0:
            centre = int(np.argmin(log_rate))
        else:
            centre = (start + length // 2) % self.per_ui
        around = np.arange(centre - 10 * phase_step, centre + 10 * phase_step + 1, phase_step)
        candidates = set((around % self.per_ui).tolist()) | {int(np.argmax(inner))}
        heights = [self.height_at(p, target) for p in sorted(candidates)]
        return EyeFigures(height_mv=max(heights) * 1e3, width_ui=length / self.per_ui,
                          inner_height_mv=float(inner.max()) * 1e3, inner_width_ui=inner_width,
                          centre_ui=centre / self.per_ui)


def phase_origin(pulse, per_ui):
    """Sample half a UI before the centre of the one-UI window that holds the most pulse."""
    window = np.convolve(np.abs(pulse), np.ones(per_ui), mode="same")
    return max(int(np.argmax(window)) - per_ui // 2, 0)


def longest_run(flags):
    """Length of the longest run of True, wrapping round the end."""
    return run_start(flags)[0]


def run_start(flags):
    """(length, first index) of the longest run of True, wrapping round the end."""
    flags = np.asarray(flags, dtype=bool)
    if flags.all():
        return len(flags), 0
    best, start, run = 0, 0, 0
    for index, flag in enumerate(np.concatenate([flags, flags])):
        run = run + 1 if flag else 0
        if run > best:
            best, start = run, index - run + 1
    best = min(best, len(flags))
    return best, start % len(flags)


# INNER EYE OF A FINITE RUN
def run_inner_eye(pulse, bits, settle_bits, curve_in=None, curve_out=None, dt=DT, ui=UI):
    """Noise-free inner eye (mV, UI) of a bit run, the lane's measure on the model.

    Before bit 0 the far end rests at zero, and after the last bit it holds that bit.
    """
    bits = np.asarray(bits)
    eye = StatisticalEye(pulse, dt, curve_in, curve_out, ui=ui, pattern=bits)
    cursor, offsets = eye.cursors(np.arange(eye.per_ui))
    symbols = 2.0 * bits - 1.0
    index = np.arange(settle_bits, len(bits))[:, None] - offsets[None, :]
    history = np.where(index < 0, 0.0, symbols[np.clip(index, 0, len(bits) - 1)])
    levels = eye.curve_of(history @ cursor)
    ones = bits[settle_bits:] == 1
    inner = levels[ones].min(axis=0) - levels[~ones].max(axis=0)
    return float(inner.max()) * 1e3, longest_run(inner > 0) / eye.per_ui
