# =============================================================================
# test_wakeup.py  Tests of the first-code measurement
# =============================================================================

import numpy as np
import pytest

from measure.waveform import MeasurementError
from measure.wakeup import bursts, first_code_error, top_plate_extremes, worst_magnitude


def test_settled_burst_has_no_error():
    assert first_code_error([923, 923, 923, 923, 923, 923, 923, 923]) == 0.0


def test_first_code_against_mean_of_last_three():
    assert first_code_error([920, 923, 922, 923, 923, 922, 924, 923]) == pytest.approx(-3.0)


def test_sign_follows_the_first_code():
    assert first_code_error([926, 923, 923, 923, 923, 923]) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_largest_magnitude_in_either_order(order):
    assert worst_magnitude(np.array([1.0, -2.5, 2.0])[::order]) == pytest.approx(-2.5)


def test_short_burst_fails():
    with pytest.raises(MeasurementError, match="too short"):
        first_code_error([923, 923, 923])


def test_bursts_split_at_power_down():
    done = np.array([1.0, 2.0, 5.0, 6.0, 7.0])
    codes = np.array([10, 11, 20, 21, 22])
    groups = bursts(done, codes, wake_times=np.array([0.5, 4.5]), sleep_times=np.array([3.0]))
    assert [list(group) for group in groups] == [[10, 11], [20, 21, 22]]


@pytest.mark.parametrize("order", [1, -1])
def test_top_plate_extremes_take_either_side(order):
    topp = np.array([0.6, -0.12, 0.9])[::order]
    topn = np.array([0.3, 1.07, 0.2])[::order]
    assert top_plate_extremes(topp, topn) == (pytest.approx(-0.12), pytest.approx(1.07))
    assert top_plate_extremes(topn, topp) == (pytest.approx(-0.12), pytest.approx(1.07))


def test_top_plate_extremes_need_samples():
    with pytest.raises(MeasurementError, match="no top-plate samples"):
        top_plate_extremes(np.array([]), np.array([]))
