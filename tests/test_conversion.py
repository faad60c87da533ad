# =============================================================================
# test_conversion.py  Tests of the code-error measurement
# =============================================================================

import numpy as np
import pytest

from measure.conversion import LSB, code_errors, conversions, worst_error
from measure.waveform import MeasurementError, read_table

GROUP = np.array([-3, -1, 1, 3]) / 8 * LSB
INPUTS = np.concatenate([-0.85 + GROUP, [-0.5], GROUP, [0.07, 0.6], 0.85 + GROUP])


def quantise(volts, gain=1.0, offset_lsb=0.0):
    codes = np.floor(gain * np.asarray(volts) / LSB + 512 + offset_lsb)
    return np.clip(codes, 0, 1023)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_quantiser_errs_half_an_lsb_at_most():
    errors, offset, gain = code_errors(INPUTS, quantise(INPUTS))
    assert worst_error(errors) <= 0.5
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("offset_lsb", np.linspace(-0.5, 0.5, 11))
def test_gain_and_sub_lsb_offset_are_removed(offset_lsb):
    errors, offset, gain = code_errors(INPUTS, quantise(INPUTS, 1.04, offset_lsb))
    assert gain == pytest.approx(1.04, abs=2e-3)
    assert worst_error(errors) < 0.6


def test_single_code_method_would_have_failed_the_same_quantiser():
    # The method that the mean-code groups replace: offset from one code at
    # 0 V and gain from one code at each end.
    worst_single = 0.0
    for offset_lsb in np.linspace(-0.5, 0.5, 21):
        codes = quantise(INPUTS, 1.04, offset_lsb)
        assert worst_error(code_errors(INPUTS, codes)[0]) < 0.6
        ends = quantise([-0.85, 0.0, 0.85], 1.04, offset_lsb)
        gain = (ends[2] - ends[0]) / (1.7 / LSB)
        corrected = (codes - ends[1]) / gain + 511.5
        worst_single = max(worst_single, worst_error(corrected - (INPUTS / LSB + 511.5)))
    assert worst_single > 1.0


def test_one_bad_code_is_reported_in_lsb():
    codes = quantise(INPUTS)
    codes[4] += 3
    assert worst_error(code_errors(INPUTS, codes)[0]) == pytest.approx(3.0, abs=0.6)


def test_factor_of_two_in_lsb_is_caught():
    codes = np.floor(INPUTS / (2 * LSB) + 512)
    errors, _, gain = code_errors(INPUTS, codes)
    assert gain == pytest.approx(0.5, abs=0.01)
    codes_mid = quantise(INPUTS)
    codes_mid[5] = np.floor(-0.5 / (2 * LSB) + 512)
    assert worst_error(code_errors(INPUTS, codes_mid)[0]) > 100


def test_swapped_sign_is_caught():
    with pytest.raises(MeasurementError, match="not positive"):
        code_errors(INPUTS, quantise(-INPUTS))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_magnitude_in_either_order(order):
    errors = np.array([0.2, -1.7, 1.1, 0.4])[::order]
    assert worst_error(errors) == pytest.approx(1.7)


def test_missing_group_fails():
    keep = np.abs(INPUTS - 0.85) > LSB
    with pytest.raises(MeasurementError, match="near"):
        code_errors(INPUTS[keep], quantise(INPUTS[keep]))


# -----------------------------------------------------------------------------
# Bench record
# -----------------------------------------------------------------------------
def write_record(path, inputs, codes, vdd=1.2):
    """A wrdata table of the conversion bench for the given conversions."""
    names = ["time", "vin", "sample", "done"] + [f"dout{bit}" for bit in range(10)]
    rows = []
    step = 0.5e-9
    for index, (volts, code) in enumerate(zip(inputs, codes)):
        start = index * 100e-9
        for sub in range(200):
            time = start + sub * step
            sample = vdd if sub < 46 else 0.0
            done = vdd if 180 <= sub < 190 else 0.0
            shown = int(code) if sub >= 180 else (int(codes[index - 1]) if index else 0)
            bits = [vdd * ((shown >> bit) & 1) for bit in range(10)]
            rows.append([time, volts, sample, done] + bits)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def test_record_pairs_each_code_with_its_input(tmp_path):
    inputs = np.concatenate([[0.3], INPUTS])
    codes = quantise(inputs)
    record = tmp_path / "conversion.txt"
    write_record(record, inputs, codes)
    columns = read_table(record, ["time", "vin", "sample", "done"])
    measured_inputs, measured_codes = conversions(columns, 1.2)
    assert np.allclose(measured_inputs, INPUTS)
    assert np.array_equal(measured_codes, codes[1:])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such ngspice output"):
        read_table(tmp_path / "conversion.txt", ["time"])


def test_garbled_record_fails(tmp_path):
    inputs = np.concatenate([[0.3], INPUTS])
    record = tmp_path / "conversion.txt"
    write_record(record, inputs, quantise(inputs))
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        read_table(record, ["time"])


def test_missing_column_fails(tmp_path):
    inputs = np.concatenate([[0.3], INPUTS])
    record = tmp_path / "conversion.txt"
    write_record(record, inputs, quantise(inputs))
    with pytest.raises(MeasurementError, match="missing columns"):
        read_table(record, ["time", "dout10"])
