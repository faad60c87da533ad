# =============================================================================
# power.py  Supply and reference power over whole conversions
# =============================================================================

import os

import numpy as np

from measure.waveform import MeasurementError, read_table, rising_edges, run

CONVERSIONS = 10


# -----------------------------------------------------------------------------
# Averages
# -----------------------------------------------------------------------------
def average(time, signal, start, stop):
    """Time average of a sampled signal between two instants (trapezoids)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def conversion_window(time, done, vdd, conversions=CONVERSIONS):
    """From one DONE rising edge to the one conversions later."""
    edges = rising_edges(time, done, vdd / 2)
    if edges.size < conversions + 1:
        raise MeasurementError(f"{edges.size} DONE edges, {conversions + 1} needed")
    return edges[-conversions - 1], edges[-1]


def supply_power(supply_current, supply_volts, reference_current, reference_volts):
    """Power drawn from both sources; ngspice counts drawn current negative."""
    return -(supply_current * supply_volts + reference_current * reference_volts)


# -----------------------------------------------------------------------------
# Bench record
# -----------------------------------------------------------------------------
def main(directory):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    columns = read_table(os.path.join(directory, "power.txt"), ["time", "idd", "iref", "done"])
    time = columns["time"]
    start, stop = conversion_window(time, columns["done"], vdd)
    supply = average(time, columns["idd"], start, stop)
    reference = average(time, columns["iref"], start, stop)
    print(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {CONVERSIONS} conversions")
    print(f"vdd_ua = {-supply * 1e6:.3f}")
    print(f"vref_ua = {-reference * 1e6:.3f}")
    print(f"analog_mw = {supply_power(supply, vdd, reference, vref) * 1e3:.5f}")


if __name__ == "__main__":
    run(main, "power")
