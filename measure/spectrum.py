# =============================================================================
# spectrum.py  SNDR, SFDR and histogram linearity of code records
# =============================================================================

import math

import numpy as np

from measure.waveform import MeasurementError

CODES = 1024


# -----------------------------------------------------------------------------
# Record checks
# -----------------------------------------------------------------------------
def code_record(codes, least=64):
    """Codes as floats; a short, empty or non-finite record fails."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("code record is not numeric") from None
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"code record of {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("code record holds a value that is not finite")
    return values


# -----------------------------------------------------------------------------
# Coherent sine
# -----------------------------------------------------------------------------
def sine_figures(codes, signal_bin):
    """SNDR, SFDR (dB) and ENOB of a coherently sampled sine, no window.

    Every bin but DC and the signal's counts as noise and distortion.
    """
    values = code_record(codes)
    count = values.size
    if not 0 < signal_bin < count // 2 or math.gcd(signal_bin, count) != 1:
        raise MeasurementError(f"bin {signal_bin} of {count} is not a coherent sine bin")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power = power[1:count // 2]
    signal = power[signal_bin - 1]
    rest = np.delete(power, signal_bin - 1)
    if signal <= 0 or signal < rest.max():
        raise MeasurementError(f"bin {signal_bin} is not the largest tone of the record")
    noise = rest.sum()
    if noise <= 0:
        raise MeasurementError("record has no noise or distortion to measure")
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


def coherent_bin(count, near):
    """Odd bin closest to near that shares no factor with count."""
    for offset in range(count):
        for candidate in (near - offset, near + offset):
            if 0 < candidate < count // 2 and math.gcd(candidate, count) == 1:
                return candidate
    raise MeasurementError(f"no coherent bin in a record of {count}")


# -----------------------------------------------------------------------------
# Ramp histogram
# -----------------------------------------------------------------------------
def ramp_linearity(codes):
    """DNL and end-point INL (LSB) of codes 1 to 1022 from a uniform ramp.

    The two end codes collect the over-range and are left out. A code never
    hit has a DNL of -1.
    """
    values = code_record(codes, least=4 * CODES)
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() >= CODES:
        raise MeasurementError("ramp record holds a value that is no code")
    counts = np.bincount(values.astype(int), minlength=CODES)[1:CODES - 1]
    if counts.sum() == 0 or counts.mean() < 2:
        raise MeasurementError("ramp holds fewer than two conversions a code")
    dnl = counts / counts.mean() - 1
    edges = np.concatenate([[0.0], np.cumsum(dnl + 1)])
    line = np.linspace(edges[0], edges[-1], edges.size)
    inl = edges - line
    return dnl, inl


def linearity_figures(codes):
    """Signed DNL extremes, largest INL magnitude and missing codes of a ramp."""
    dnl, inl = ramp_linearity(codes)
    return {"dnl_min": float(np.min(dnl)), "dnl_max": float(np.max(dnl)),
            "inl_max": float(np.max(np.abs(inl))), "missing": int(np.sum(dnl <= -1 + 1e-12))}
