# =============================================================================
# test_power.py  Tests of the power measurement
# =============================================================================

import numpy as np
import pytest

from measure.power import average, conversion_window, supply_power
from measure.waveform import MeasurementError

PERIOD = 100e-9


def test_average_of_a_constant():
    time = np.linspace(0, 1e-6, 101)
    assert average(time, np.full_like(time, -30e-6), 0.1e-6, 0.9e-6) == pytest.approx(-30e-6)


def test_average_of_a_pulse_train_is_its_duty_share():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where((time % PERIOD) < 0.25 * PERIOD, 4e-3, 0.0)
    assert average(time, current, 0.0, 1e-6) == pytest.approx(1e-3, rel=2e-3)


def test_average_is_not_off_by_a_factor_of_two_on_a_ramp():
    time = np.linspace(0, 1.0, 11)
    assert average(time, time, 0.0, 1.0) == pytest.approx(0.5)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside"):
        average(time, time, 0.5e-6, 2e-6)


def test_drawn_current_counts_as_positive_power():
    assert supply_power(-30e-6, 1.2, -10e-6, 0.9) == pytest.approx(45e-6)
    assert supply_power(30e-6, 1.2, 0.0, 0.9) == pytest.approx(-36e-6)


def test_supply_and_reference_are_not_swapped():
    assert supply_power(-10e-6, 1.2, 0.0, 0.9) == pytest.approx(12e-6)
    assert supply_power(0.0, 1.2, -10e-6, 0.9) == pytest.approx(9e-6)


def test_window_spans_the_last_ten_conversions():
    time = np.linspace(0, 1.5e-6, 15001)
    done = np.where(((time - 13e-9) % PERIOD) < 6e-9, 1.2, 0.0)
    start, stop = conversion_window(time, done, 1.2)
    assert stop - start == pytest.approx(10 * PERIOD, rel=1e-3)


def test_too_few_conversions_fail():
    time = np.linspace(0, 0.5e-6, 5001)
    done = np.where(((time - 13e-9) % PERIOD) < 6e-9, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="DONE edges"):
        conversion_window(time, done, 1.2)
