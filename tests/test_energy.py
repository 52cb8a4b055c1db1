"""Energy per bit and supply current figures: known answers, the ngspice current sign and bad
windows."""

import numpy as np
import pytest

from garvo.energy import EnergyError, energy_per_bit, supply_current, supply_droop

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


# SUPPLY CURRENT

def test_alternating_current_known_answer():
    # 18 mA drawn with 5 mA alternating from point to point, and a 40 mA spike outside
    drawn = 18e-3 + 5e-3 * (-1.0) ** np.arange(TIME.size)
    drawn[TIME > 95e-9] = 40e-3
    peak, step_rms = supply_current(TIME, -drawn, 0.0, 30e-9)
    assert peak == pytest.approx(23e-3)
    assert step_rms == pytest.approx(10e-3)


def test_ramp_has_a_small_step_rms_and_its_peak_at_the_end():
    drawn = 10e-3 + 10e-3 * TIME / 100e-9
    peak, step_rms = supply_current(TIME, -drawn, 10e-9, 30e-9)
    assert peak == pytest.approx(13e-3)
    assert step_rms == pytest.approx(10e-3 / 1000)


@pytest.mark.parametrize("order", [(30e-3, 25e-3), (25e-3, 30e-3)])
def test_peak_is_the_drawn_current_in_either_order(order):
    drawn = np.full_like(TIME, 10e-3)
    drawn[100], drawn[200] = order
    drawn[300] = -50e-3           # the supply absorbing is no peak of drawn current
    peak, _ = supply_current(TIME, -drawn, 0.0, 40e-9)
    assert peak == pytest.approx(30e-3)


def test_supply_current_missing_or_garbled_fails():
    current = np.full_like(TIME, -1e-3)
    with pytest.raises(EnergyError):
        supply_current(TIME[:0], current[:0], 0.0, 30e-9)
    with pytest.raises(EnergyError):
        supply_current(TIME, current[:-1], 0.0, 30e-9)
    with pytest.raises(EnergyError):
        supply_current(TIME, current, 200e-9, 230e-9)
    current[7] = np.nan
    with pytest.raises(EnergyError):
        supply_current(TIME, current, 0.0, 30e-9)


@pytest.mark.parametrize("order", [(1.190, 1.185), (1.185, 1.190)])
def test_droop_is_the_lowest_level_in_either_order(order):
    voltage = np.full_like(TIME, 1.198)
    voltage[300], voltage[400] = order
    voltage[900] = 1.100           # outside the window
    voltage[100] = 1.250           # overshoot is no droop
    assert supply_droop(TIME, voltage, 1.2, 5e-9, 60e-9) == pytest.approx(0.015)


def test_droop_missing_or_garbled_fails():
    voltage = np.full_like(TIME, 1.2)
    with pytest.raises(EnergyError):
        supply_droop(TIME, voltage[:-1], 1.2, 0.0, 30e-9)
    with pytest.raises(EnergyError):
        supply_droop(TIME, voltage, 1.2, 200e-9, 230e-9)
    voltage[3] = np.inf
    with pytest.raises(EnergyError):
        supply_droop(TIME, voltage, 1.2, 0.0, 30e-9)
