import numpy as np
import pytest

from model import channel


@pytest.fixture(scope="module")
def pulses():
    fitted = channel.fit_pulse()
    with np.errstate(divide="ignore", invalid="ignore"):
        reference = channel.line_pulse()
    return fitted, reference


def test_fit_follows_the_line():
    assert channel.fit_error_db() < 0.05
    loss = -20 * np.log10(abs(channel.fit_s21(np.array([1e9]))[0]))
    assert loss == pytest.approx(3.0, abs=0.05)


def test_pulse_against_fft_of_line(pulses):
    (time, fitted), (_, reference) = pulses
    dt = time[1] - time[0]
    assert fitted.max() == pytest.approx(reference.max(), rel=0.01)
    assert np.sum(fitted) * dt == pytest.approx(np.sum(reference) * dt, rel=0.01)
    assert abs(time[np.argmax(fitted)] - time[np.argmax(reference)]) <= 5e-12
    assert np.max(np.abs(fitted - reference)) < 0.01 * reference.max()


def test_pulse_level_and_delay(pulses):
    (time, fitted), _ = pulses
    dt = time[1] - time[0]

    # one UI of 25 mV into the matched load, less the line's DC loss
    dc = abs(channel.line_s21(np.array([1.0]))[0])
    assert np.sum(fitted) * dt / channel.UI == pytest.approx(0.025 * dc, rel=0.005)

    # the peak lies late in the bit (slow rise), one line delay on
    _, _, delay = channel.line()
    assert delay + channel.UI / 2 < time[np.argmax(fitted)] < delay + channel.UI + channel.EDGE
    assert 0.015 < fitted.max() < 0.025
