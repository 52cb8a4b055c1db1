"""Energy per bit: known answers, the ngspice current sign and bad windows."""

import numpy as np
import pytest

from garvo.energy import EnergyError, energy_per_bit

TIME = np.linspace(0, 100e-9, 1001)


def test_constant_current():
    current = np.full_like(TIME, -10e-3)
    assert energy_per_bit(TIME, current, 1.2, 10e-9, 90e-9, 2e9) == pytest.approx(6e-12)


def test_voltage_waveform_and_window_edges():
    # 20 mA only between 40 and 60 ns, window edges off the time points
    current = np.where((TIME >= 40e-9) & (TIME <= 60e-9), -20e-3, 0.0)
    voltage = np.full_like(TIME, 1.2)
    energy = energy_per_bit(TIME, current, voltage, 30.05e-9, 70.05e-9, 2e9)
    pulse = 1.2 * 20e-3 * (20e-9 + 0.1e-9)    # trapezoids add half a step each side
    assert energy == pytest.approx(pulse / 80, rel=1e-9)


def test_ramp_known_answer():
    current = -(5e-3 + 10e-3 * TIME / TIME[-1])
    energy = energy_per_bit(TIME, current, 1.0, 0.0, 100e-9, 1e9)
    assert energy == pytest.approx(10e-3 * 1.0 / 1e9, rel=1e-9)


def test_positive_current_is_rejected():
    with pytest.raises(EnergyError):
        energy_per_bit(TIME, np.full_like(TIME, 10e-3), 1.2, 10e-9, 90e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 50e-9),
                                         (50e-9, 50e-9)])
def test_window_outside_data_fails(start, stop):
    with pytest.raises(EnergyError):
        energy_per_bit(TIME, np.full_like(TIME, -1e-3), 1.2, start, stop)


def test_missing_or_garbled_data_fails():
    current = np.full_like(TIME, -1e-3)
    with pytest.raises(EnergyError):
        energy_per_bit(TIME[:0], current[:0], 1.2, 0, 1e-9)
    with pytest.raises(EnergyError):
        energy_per_bit(TIME, current[:-1], 1.2, 10e-9, 90e-9)
    current[7] = np.nan
    with pytest.raises(EnergyError):
        energy_per_bit(TIME, current, 1.2, 10e-9, 90e-9)
