# =============================================================================
# conversion.py  Code error after zero-input offset and end-point gain
# =============================================================================

import os

import numpy as np

from measure.waveform import MeasurementError, falling_edges, read_codes, read_table, run, value_at

FULL_SCALE = 1.8
LSB = FULL_SCALE / 1024
MID_CODE = 511.5


# -----------------------------------------------------------------------------
# Offset and end-point gain
# -----------------------------------------------------------------------------
def ideal_code(volts):
    """Continuous code of a differential input, 511.5 at 0 V."""
    return np.asarray(volts) / LSB + MID_CODE


def code_errors(inputs, codes, end_volts=0.85, group_lsb=1.0):
    """Error of each code in LSB after removing offset and end-point gain.

    Offset comes from the mean code of the conversions near 0 V, and gain
    from the mean codes near both ends, so a single code's quantisation does
    not enter either of them.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size == 0:
        raise MeasurementError("inputs and codes differ in number or are empty")

    window = group_lsb * LSB
    groups = {}
    for name, centre in (("zero", 0.0), ("low", -end_volts), ("high", end_volts)):
        members = np.abs(inputs - centre) <= window
        if members.sum() < 2:
            raise MeasurementError(f"fewer than two conversions near {centre:+.3f} V")
        groups[name] = (ideal_code(inputs[members]).mean(), codes[members].mean())

    (ideal_low, code_low), (ideal_high, code_high) = groups["low"], groups["high"]
    gain = (code_high - code_low) / (ideal_high - ideal_low)
    if gain <= 0:
        raise MeasurementError(f"end-point gain {gain:.4f} is not positive")
    ideal_zero, code_zero = groups["zero"]
    offset = code_zero - MID_CODE - gain * (ideal_zero - MID_CODE)

    corrected = (codes - MID_CODE - offset) / gain + MID_CODE
    return corrected - ideal_code(inputs), offset, gain


def worst_error(errors):
    """Largest error magnitude, in LSB."""
    errors = np.asarray(errors, dtype=float)
    return float(np.max(np.abs(errors)))


# -----------------------------------------------------------------------------
# Bench record
# -----------------------------------------------------------------------------
def conversions(columns, vdd, skip=1):
    """Pairs of sampled differential input and code, in conversion order."""
    time = columns["time"]
    sampling = falling_edges(time, columns["sample"], vdd / 2)
    done, codes = read_codes(columns, vdd)
    pairs = []
    for instant, code in zip(done, codes):
        earlier = sampling[sampling < instant]
        if earlier.size == 0:
            raise MeasurementError(f"DONE at {instant:.4g} s follows no sampling instant")
        pairs.append((value_at(time, columns["vin"], earlier[-1]), code))
    if len(pairs) <= skip:
        raise MeasurementError(f"{len(pairs)} conversions, at least {skip + 1} needed")
    return np.array(pairs[skip:]).T


def main(directory):
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_table(os.path.join(directory, "conversion.txt"),
                         ["time", "sample", "done", "vin"] + [f"dout{bit}" for bit in range(10)])
    inputs, codes = conversions(columns, vdd)
    errors, offset, gain = code_errors(inputs, codes)
    for volts, code, error in zip(inputs, codes, errors):
        print(f"input {volts:+.5f} V  code {int(code):4d}  error {error:+.3f} LSB")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {100 * (gain - 1):.3f}")
    print(f"code_error_lsb = {worst_error(errors):.3f}")


if __name__ == "__main__":
    run(main, "conversion")
