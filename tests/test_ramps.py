# =============================================================================
# test_ramps.py  Tests of the staircase ramps' measurement
# =============================================================================

import numpy as np
import pytest

from measure.conversion import LSB
from measure.ramps import (FIRST_STEP, PERIOD, calibrated_span, code_centre, code_widths,
                           largest_difference, pwl_points, read_record, staircase, stop_time,
                           worst_regions)
from measure.waveform import MeasurementError

VDD = 1.2


def quantise(volts, lsb=LSB):
    return np.floor(np.asarray(volts) / lsb + 512).astype(int)


def region_levels():
    """Quarter-LSB staircase through codes 810 to 820 of an ideal quantiser."""
    return staircase((809 - 511.5) * LSB, (820 - 511.5) * LSB)


# -----------------------------------------------------------------------------
# Staircase
# -----------------------------------------------------------------------------
def test_staircase_steps_a_quarter_lsb():
    levels = region_levels()
    assert np.allclose(np.diff(levels), LSB / 4)
    assert levels[-1] >= (820 - 511.5) * LSB - 1e-12


def test_empty_staircase_fails():
    with pytest.raises(MeasurementError, match="empty"):
        staircase(0.1, 0.1)


def test_pwl_holds_the_first_level_for_the_settling_conversion():
    lines = pwl_points([0.5, 0.6, 0.7]).splitlines()
    assert lines[0] == "+ 0.000n 0.500000000"
    assert lines[1] == "+ 346.667n 0.500000000  347.667n 0.500000000"
    assert lines[3] == "+ 546.667n 0.600000000  547.667n 0.700000000"
    assert stop_time(3) == pytest.approx(FIRST_STEP + 2 * PERIOD + 180e-9)


# -----------------------------------------------------------------------------
# Code widths
# -----------------------------------------------------------------------------
def test_ideal_quantiser_codes_are_one_lsb_wide():
    widths, missing = code_widths(quantise(region_levels()))
    assert missing == []
    assert sorted(widths) == list(range(810, 820))
    assert all(width == 1.0 for width in widths.values())


def test_factor_of_two_in_lsb_is_caught():
    widths, _ = code_widths(quantise(region_levels(), lsb=2 * LSB))
    assert all(width == 2.0 for width in widths.values())


def test_missing_codes_and_the_wide_code_after_them():
    codes = quantise(region_levels())
    codes[(codes >= 813) & (codes <= 815)] = 816
    widths, missing = code_widths(codes)
    assert missing == [813, 814, 815]
    assert widths[816] == 4.0
    assert widths[812] == 1.0


def test_staircase_without_a_whole_code_fails():
    with pytest.raises(MeasurementError, match="no whole code"):
        code_widths([810, 810, 811, 811])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    model, circuit = (np.array([810, 812, 815, 816]), np.array([810, 814, 815, 813]))[::order]
    assert largest_difference(model, circuit) == (3, 3)


def test_unequal_code_counts_fail():
    with pytest.raises(MeasurementError, match="differ"):
        largest_difference([1, 2, 3], [1, 2])


# -----------------------------------------------------------------------------
# Regions
# -----------------------------------------------------------------------------
def test_worst_regions_skip_the_fixed_spans():
    dnl = np.zeros(1022)
    dnl[814 - 1] = 3.0
    dnl[500 - 1] = 2.5
    dnl[100 - 1] = -1.0
    dnl[505 - 1] = 2.0
    found = worst_regions(dnl, [(806, 822)])
    assert [span for span, _ in found] == [(492, 508), (92, 108)]
    assert [worst for _, worst in found] == [2.5, -1.0]


def test_code_centre_of_the_model_ramp():
    ramp = np.arange(-0.9, 0.9, LSB / 16)
    codes = quantise(ramp)
    assert code_centre(ramp, codes, 814) == pytest.approx((814 - 511.5) * LSB, abs=LSB / 32)
    codes[codes == 814] = 815
    assert code_centre(ramp, codes, 814) == pytest.approx((813 - 511.5) * LSB, abs=LSB / 32)


def test_span_the_model_never_reaches_fails():
    ramp = np.arange(-0.1, 0.1, LSB / 16)
    with pytest.raises(MeasurementError, match="no code near"):
        code_centre(ramp, quantise(ramp), 814)


def test_calibrated_span_follows_the_circuit_gain():
    # a circuit 4 % steeper than the input LSB
    per_code = LSB / 1.04
    low, high = calibrated_span((0.5, 0.5 + 10 * per_code), (810, 820), 806, 822, margin_lsb=1.5)
    assert low == pytest.approx(0.5 - 5.5 * per_code)
    assert high == pytest.approx(0.5 + 13.5 * per_code)


@pytest.mark.parametrize("codes", [(820, 810), (815, 815)])
def test_calibration_codes_that_do_not_rise_fail(codes):
    with pytest.raises(MeasurementError, match="do not rise"):
        calibrated_span((0.5, 0.52), codes, 806, 822)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def write_record(path, levels, codes, step_at=10e-9, inverted=False):
    """A wrdata table of the staircase deck: tracking for 23 ns before each
    sampling instant, the next step step_at after it, DONE 70 ns after it."""
    held = np.concatenate([[levels[0]], levels])
    held_codes = np.concatenate([[codes[0]], codes])
    instants = FIRST_STEP - 10e-9 + PERIOD * np.arange(held.size)
    steps = instants[:-1] + step_at
    names = ["time", "vin", "sample", "done"] + [f"dout{bit}" for bit in range(10)]
    rows = []
    for time in np.arange(0, instants[-1] + 80e-9, 0.5e-9):
        level = held[np.searchsorted(steps, time, side="right")]
        tracking = np.any((time >= instants - 23e-9) & (time < instants))
        shown_index = np.searchsorted(instants + 70e-9, time, side="right") - 1
        shown = int(held_codes[shown_index]) if shown_index >= 0 else 0
        done = np.any((time >= instants + 70e-9) & (time < instants + 76e-9))
        sample = VDD if tracking != inverted else 0.0
        bits = [VDD * ((shown >> bit) & 1) for bit in range(10)]
        rows.append([time, level, sample, VDD * done] + bits)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")
    return path


def test_record_pairs_each_code_with_its_step(tmp_path):
    levels = region_levels()
    codes = quantise(levels)
    inputs, measured = read_record(write_record(tmp_path / "r.txt", levels, codes), VDD, levels)
    assert np.allclose(inputs, levels)
    assert np.array_equal(measured, codes)


def test_swapped_sampling_edge_fails(tmp_path):
    levels = region_levels()
    path = write_record(tmp_path / "r.txt", levels, quantise(levels), inverted=True)
    with pytest.raises(MeasurementError, match="while tracking"):
        read_record(path, VDD, levels)


def test_step_inside_tracking_fails(tmp_path):
    levels = region_levels()
    path = write_record(tmp_path / "r.txt", levels, quantise(levels), step_at=-5e-9)
    with pytest.raises(MeasurementError, match="sampled"):
        read_record(path, VDD, levels)


def test_short_record_fails(tmp_path):
    levels = region_levels()
    path = write_record(tmp_path / "r.txt", levels[:-2], quantise(levels[:-2]))
    with pytest.raises(MeasurementError, match="conversions for"):
        read_record(path, VDD, levels)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such ngspice output"):
        read_record(tmp_path / "r.txt", VDD, region_levels())


def test_garbled_record_fails(tmp_path):
    levels = region_levels()
    path = write_record(tmp_path / "r.txt", levels, quantise(levels))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        read_record(path, VDD, levels)
