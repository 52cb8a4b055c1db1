import functools
import importlib.util
import pathlib

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

ROOT = pathlib.Path(__file__).resolve().parents[1]

UI = 500e-12
EDGE = 100e-12
FAR_END_MV = 50.0           # mVppd into a matched load
FAR_END_OHM = 50.0          # per side
FAR_END_PAD = 200e-15       # per side
DT = 1e-12                  # pulse grid
SPAN_UI = 64                # pulse window, longer than any tail worth keeping

FIT_FREQS = np.linspace(10e6, 40e9, 1000)
POLES_REAL = 4
POLES_COMPLEX = 8


def make_channel():
    spec = importlib.util.spec_from_file_location("make_channel", ROOT / "channel" / "make_channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# LINE AND ITS DELAY
@functools.lru_cache(maxsize=1)
def line():
    generator = make_channel()
    params = generator.design()

    # The high-frequency limit of the phase delay, so that what is left is causal.
    delay = generator.LENGTH * np.sqrt(params["l_ext"] * params["c_main"])
    return generator, params, float(delay)


def line_s21(freq):
    generator, params, _ = line()
    return generator.line_s21(np.asarray(freq, dtype=float), params)


# VECTOR FIT OF THE DELAY-FREE S21
@functools.lru_cache(maxsize=1)
def fit():
    _, _, delay = line()
    freq = FIT_FREQS
    residue = line_s21(freq) * np.exp(2j * np.pi * freq * delay)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                           s=residue.reshape(-1, 1, 1), z0=50)
    fitted = VectorFitting(network)
    fitted.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX,
                      init_pole_spacing="lin", fit_constant=True)
    return fitted


def fit_s21(freq):
    """The fitted residue with the delay put back as a lossless T line."""
    _, _, delay = line()
    freq = np.asarray(freq, dtype=float)
    residue = fit().get_model_response(0, 0, freq)
    return residue * np.exp(-2j * np.pi * freq * delay)


def fit_error_db(freq=FIT_FREQS):
    return float(np.max(np.abs(20 * np.log10(np.abs(fit_s21(freq) / line_s21(freq))))))


# PULSE AT THE FAR END'S LEVEL
def far_end_spectrum(freq):
    """One UI of +1 symbol (half the swing) with linear edges, as the matched load sees it.

    The far end is 50 ohm with its pad capacitor, and the line is taken as matched, so the
    pad adds one pole with 25 ohm behind it.
    """
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    amplitude = FAR_END_MV / 2 * 1e-3
    ramp = np.sinc(freq * EDGE) * np.exp(-1j * omega * EDGE / 2)
    bit = UI * np.sinc(freq * UI) * np.exp(-1j * omega * UI / 2)
    pad = 1 / (1 + 1j * omega * FAR_END_PAD * FAR_END_OHM / 2)
    return amplitude * ramp * bit * pad


def pulse_from(transfer, dt=DT, span_ui=SPAN_UI):
    """(t, v) of the matched-load pulse through a transfer function of frequency."""
    count = int(round(span_ui * UI / dt))
    freq = np.fft.rfftfreq(count, dt)

    # The line's equations are singular at DC, so the first bin takes 1 Hz.
    spectrum = transfer(np.maximum(freq, 1.0)) * far_end_spectrum(freq)
    spectrum[0] = spectrum[0].real
    return np.arange(count) * dt, np.fft.irfft(spectrum, count) / dt


def fit_pulse(dt=DT, span_ui=SPAN_UI):
    return pulse_from(fit_s21, dt, span_ui)


def line_pulse(dt=DT, span_ui=SPAN_UI):
    return pulse_from(line_s21, dt, span_ui)
