# =============================================================================
# wakeup.py  First code after power-down against its settled value
# =============================================================================

import os

import numpy as np

from measure.waveform import (MeasurementError, falling_edges, read_codes, read_table,
                              rising_edges, run, value_at)

SETTLED_CODES = 3


# -----------------------------------------------------------------------------
# First-code error
# -----------------------------------------------------------------------------
def first_code_error(codes):
    """First code of a burst against the mean of its last three, in LSB."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < SETTLED_CODES + 2:
        raise MeasurementError(f"a burst of {codes.size} codes is too short")
    return float(codes[0] - codes[-SETTLED_CODES:].mean())


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no burst to judge")
    return float(values[np.argmax(np.abs(values))])


def top_plate_extremes(topp, topn):
    """Lowest and highest voltage of either top plate."""
    if len(topp) == 0 or len(topn) == 0:
        raise MeasurementError("no top-plate samples after the first tracking")
    return float(min(np.min(topp), np.min(topn))), float(max(np.max(topp), np.max(topn)))


def bursts(done_times, codes, wake_times, sleep_times):
    """Codes of each burst that follows a fall of PD."""
    groups = []
    for wake in wake_times:
        later = sleep_times[sleep_times > wake]
        end = later[0] if later.size else np.inf
        members = (done_times > wake) & (done_times < end)
        groups.append(codes[members])
    return groups


# -----------------------------------------------------------------------------
# Bench record
# -----------------------------------------------------------------------------
def main(directory):
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_table(os.path.join(directory, "wakeup.txt"),
                         ["time", "pd", "done", "sample", "topp", "topn", "vrefh", "boost"]
                         + [f"dout{bit}" for bit in range(10)])
    time = columns["time"]
    threshold = vdd / 2
    wake_times = falling_edges(time, columns["pd"], threshold)
    sleep_times = rising_edges(time, columns["pd"], threshold)
    if wake_times.size != 3:
        raise MeasurementError(f"{wake_times.size} falls of PD, 3 expected")

    done_times, codes = read_codes(columns, vdd)
    errors = []
    sampling = falling_edges(time, columns["sample"], threshold)
    for number, (wake, burst) in enumerate(zip(wake_times, bursts(done_times, codes, wake_times, sleep_times)), 1):
        error = first_code_error(burst)
        errors.append(error)
        first_sample = sampling[sampling > wake]
        if first_sample.size == 0:
            raise MeasurementError(f"no sampling instant after wake-up {number}")
        topp = value_at(time, columns["topp"], first_sample[0])
        vrefh = value_at(time, columns["vrefh"], wake)
        boost = value_at(time, columns["boost"], wake)
        print(f"burst {number}: codes {' '.join(str(code) for code in burst)}; "
              f"first-code error {error:+.2f} LSB; TOPP at first sampling {topp:.4f} V; "
              f"VREFH at wake-up {vrefh:.4f} V; boost at the end of power-down {boost:.3f} V")

    # Power-up leaves the floating top plates where the operating point put
    # them, so the extremes are taken from the first sampling instant on.
    awake = time >= sampling[0]
    low, high = top_plate_extremes(columns["topp"][awake], columns["topn"][awake])
    print(f"top_plate_min_v = {low:.4f}")
    print(f"top_plate_max_v = {high:.4f}")
    print(f"first_code_error_lsb = {abs(worst_magnitude(errors)):.2f}")


if __name__ == "__main__":
    run(main, "wake-up")
