"""Eye at the data-sampler input from the differential waveform and the sent bits.

The waveform is resampled onto a grid of `phases` points per UI, starting at the start
of sent bit 0. The latency is the grid lag at which the waveform correlates best with
the ideal NRZ of the sent bits (one = +1, zero = -1), searched from 0 to max_latency_ui.
Bit k is then taken to occupy latency + k*UI to latency + (k+1)*UI, which puts the eye
centre near phase 0.5 UI.

At every phase the inner height is the lowest sample over ones less the highest
sample over zeros, over the bits from settle_bits onwards that lie inside the data.
The eye height is the largest inner height, and the eye width is the longest run of
phases with a positive inner height, wrapping round the UI edge.

Polarity is never searched. A one must be positive. An inverted waveform correlates
negatively at its true latency, so the search settles on some other lag with a weak
correlation. The measurement refuses a correlation below min_correlation, so an
inverted or unrelated waveform raises EyeError rather than giving a closed eye.

A waveform that stops early leaves few bits, and an eye over a handful of bits is
optimistic (a jittered case gave 0.98 UI from 4 bits against 0.82 UI from 300). The
measurement refuses fewer than min_bits bits after settling.
"""

from dataclasses import dataclass

import numpy as np

from garvo.waveform import resample

UI = 500e-12


class EyeError(ValueError):
    """Input that cannot give an eye: missing, garbled or too short."""


@dataclass
class Eye:
    height_mv: float
    width_ui: float
    latency_ui: float           # start of bit 0 at the probe less its start at the source
    best_phase_ui: float        # phase of the largest inner height
    phases_ui: np.ndarray
    inner_mv: np.ndarray        # inner height at each phase
    correlation: float          # normalised, 1 for a waveform that is exactly the NRZ
    bits_used: int


def _check_inputs(time, vdiff, sent, settle_bits, phases):
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    sent = np.asarray(sent)
    if time.ndim != 1 or time.size < 2 or vdiff.shape != time.shape:
        raise EyeError("time and vdiff must be 1-D arrays of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(vdiff)):
        raise EyeError("time or vdiff holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise EyeError("time is not monotonic")
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise EyeError("sent bits must be a non-empty array of 0 and 1")
    if phases < 8 or settle_bits < 0:
        raise EyeError("phases must be at least 8 and settle_bits not negative")
    return time, vdiff, sent.astype(int)


def _latency_lag(wave, sent, phases, settle_bits, max_lag):
    """Grid lag of the best signed correlation with the NRZ of the sent bits."""
    nrz = np.repeat(2.0 * sent - 1.0, phases)
    begin = settle_bits * phases
    if begin + 4 * phases > min(len(nrz), len(wave)):
        raise EyeError("waveform too short to correlate with the sent bits")
    centred = wave - np.mean(wave[begin:])

    # correlation for every lag at once, zero-padded so nothing wraps
    template = nrz[begin:]
    size = 1 << int(np.ceil(np.log2(len(template) + len(centred))))
    product = np.conj(np.fft.rfft(template, size)) * np.fft.rfft(centred[begin:], size)
    lags = np.arange(min(max_lag, len(wave) - begin - 4 * phases) + 1)
    counts = np.minimum(len(nrz), len(wave) - lags) - begin
    values = np.fft.irfft(product, size)[lags] / counts

    lag = int(np.argmax(values))
    segment = centred[begin + lag:begin + lag + counts[lag]]
    rms = float(np.sqrt(np.mean(segment ** 2)))
    return lag, float(values[lag]) / rms if rms > 0 else 0.0


def measure_eye(time, vdiff, sent, sent_start, ui=UI, settle_bits=32, phases=64,
                max_latency_ui=16.0, latency_ui=None, min_bits=64, min_correlation=0.5):
    """Eye height (mV) and width (UI) of vdiff (V) against the sent bits.

    sent_start is the time of bit 0 at the source. latency_ui, if given, replaces the
    correlation search (it is rounded to the phase grid). Fewer than min_bits bits
    after settling, or a normalised correlation below min_correlation, raise EyeError.
    """
    time, vdiff, sent = _check_inputs(time, vdiff, sent, settle_bits, phases)
    if min_bits < 1 or not 0 < min_correlation <= 1:
        raise EyeError("min_bits must be at least 1 and min_correlation in (0, 1]")
    step = ui / phases
    if sent_start < time[0] or sent_start >= time[-1] - ui:
        raise EyeError(f"sent_start {sent_start:.4g} s lies outside the waveform")
    _, wave = resample(time, vdiff, step, start=sent_start)

    if latency_ui is None:
        lag, correlation = _latency_lag(wave, sent, phases, settle_bits,
                                        int(round(max_latency_ui * phases)))
    else:
        lag = int(round(latency_ui * phases))
        if lag < 0:
            raise EyeError("latency_ui must not be negative")
        _, correlation = _latency_lag(wave[lag:], sent, phases, settle_bits, 0)

    if correlation < min_correlation:
        raise EyeError(f"correlation {correlation:.3f} with the sent bits is below "
                       f"{min_correlation} (inverted or unrelated waveform)")

    bits = np.arange(settle_bits, len(sent))
    bits = bits[lag + (bits + 1) * phases <= len(wave)]
    if len(bits) < min_bits:
        raise EyeError(f"{len(bits)} bits inside the waveform after settling, "
                       f"fewer than {min_bits}")
    ones = sent[bits] == 1
    if not ones.any() or ones.all():
        raise EyeError(f"{len(bits)} bits inside the waveform after settling, "
                       "not both ones and zeros")

    index = lag + bits[:, None] * phases + np.arange(phases)[None, :]
    samples = wave[index]
    inner = samples[ones].min(axis=0) - samples[~ones].max(axis=0)

    open_phase = inner > 0
    if open_phase.all():
        width = phases
    else:
        # longest run of open phases, unrolled twice to catch a run across the UI edge
        width, run = 0, 0
        for is_open in np.concatenate([open_phase, open_phase]):
            run = run + 1 if is_open else 0
            width = max(width, run)
        width = min(width, phases)

    best = int(np.argmax(inner))
    return Eye(height_mv=float(inner[best]) * 1e3, width_ui=width / phases,
               latency_ui=lag / phases, best_phase_ui=best / phases,
               phases_ui=np.arange(phases) / phases, inner_mv=inner * 1e3,
               correlation=correlation, bits_used=len(bits))
