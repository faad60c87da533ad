# =============================================================================
# waveform.py  Reading ngspice wrdata tables and logic levels
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench output that cannot be measured."""


# -----------------------------------------------------------------------------
# Table reading
# -----------------------------------------------------------------------------
def read_table(path, required):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such ngspice output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    time = columns[names[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    return columns


# -----------------------------------------------------------------------------
# Logic levels
# -----------------------------------------------------------------------------
def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upward, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downward, interpolated."""
    return rising_edges(time, -signal, -threshold)


def value_at(time, signal, instant):
    """Signal interpolated at one instant inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"instant {instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def read_codes(columns, vdd, settle=2e-9):
    """Codes on dout0 to dout9, read settle after each DONE rising edge."""
    time = columns["time"]
    threshold = vdd / 2
    codes = []
    times = rising_edges(time, columns["done"], threshold)
    for instant in times:
        reading = instant + settle
        code = 0
        for bit in range(10):
            level = value_at(time, columns[f"dout{bit}"], reading)
            if abs(level - threshold) < 0.3 * vdd:
                raise MeasurementError(f"dout{bit} at {level:.3f} V is no logic level at {reading:.4g} s")
            code |= (level > threshold) << bit
        codes.append(code)
    return np.array(times), np.array(codes, dtype=int)


# -----------------------------------------------------------------------------
# Post-processing entry
# -----------------------------------------------------------------------------
def run(main, what):
    """Run a bench measurement on SIGNOFF_DIR; any failure exits non-zero."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"{what} measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
