# =============================================================================
# test_spectrum.py  Tests of the SNDR and histogram measurements
# =============================================================================

import math

import numpy as np
import pytest

from measure.spectrum import coherent_bin, linearity_figures, ramp_linearity, sine_figures
from measure.waveform import MeasurementError

COUNT = 4096
BIN = 2039
AMPLITUDE = 512 * 10 ** (-1 / 20)


def sine(count=COUNT, signal_bin=BIN, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + 0.3) + 511.5


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_ten_bit_quantiser_at_minus_one_dbfs():
    figures = sine_figures(np.floor(sine()) , BIN)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.4)
    assert figures["enob"] == pytest.approx(9.83, abs=0.07)


@pytest.mark.parametrize("sigma", [1.0, 2.0])
def test_white_noise_sets_the_sndr(sigma):
    noise = np.random.default_rng(5).normal(0, sigma, COUNT)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / sigma ** 2)
    assert sine_figures(sine() + noise, BIN)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_doubled_noise_costs_six_db():
    noise = np.random.default_rng(6).normal(0, 1.0, COUNT)
    once = sine_figures(sine() + noise, BIN)["sndr_db"]
    twice = sine_figures(sine() + 2 * noise, BIN)["sndr_db"]
    assert once - twice == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("levels", [(-70, -80), (-80, -70)])
def test_sfdr_is_the_largest_spur_in_either_order(levels):
    record = sine()
    for harmonic, dbc in zip((2, 3), levels):
        tone = (harmonic * BIN) % COUNT
        record = record + AMPLITUDE * 10 ** (dbc / 20) * np.cos(2 * np.pi * tone * np.arange(COUNT) / COUNT)
    figures = sine_figures(record + np.random.default_rng(7).normal(0, 0.01, COUNT), BIN)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.2)


def test_coherent_bin_is_prime_to_the_record():
    assert coherent_bin(1024, 512) in (511, 513)
    assert math.gcd(coherent_bin(4096, 2048), 4096) == 1


def test_ideal_ramp_is_linear():
    codes = np.repeat(np.arange(1024), 8)
    dnl, inl = ramp_linearity(codes)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_wide_and_narrow_codes_in_either_order(wide, narrow):
    counts = np.full(1024, 8)
    counts[wide] = 16
    counts[narrow] = 0
    dnl, inl = ramp_linearity(np.repeat(np.arange(1024), counts))
    assert dnl[wide - 1] == pytest.approx(1.0, abs=0.01)
    assert dnl[narrow - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.max(np.abs(inl)) == pytest.approx(1.0, abs=0.05)


def test_linearity_figures_keep_their_signs():
    counts = np.full(1024, 8)
    counts[300] = 20
    counts[700] = 0
    counts[701] = 2
    figures = linearity_figures(np.repeat(np.arange(1024), counts))
    assert figures["dnl_min"] == pytest.approx(-1.0, abs=0.01)
    assert figures["dnl_max"] == pytest.approx(1.5, abs=0.02)
    assert figures["inl_max"] == pytest.approx(1.67, abs=0.02)
    assert figures["missing"] == 1


def test_linearity_figures_of_a_garbled_ramp_fail():
    with pytest.raises(MeasurementError):
        linearity_figures(np.arange(100))


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------
def test_missing_record_fails():
    with pytest.raises(MeasurementError):
        sine_figures([], BIN)


def test_garbled_record_fails():
    record = sine()
    record[10] = np.nan
    with pytest.raises(MeasurementError):
        sine_figures(record, BIN)
    with pytest.raises(MeasurementError):
        sine_figures(["a"] * COUNT, BIN)


def test_wrong_signal_bin_fails():
    with pytest.raises(MeasurementError):
        sine_figures(sine(), BIN + 100)
    with pytest.raises(MeasurementError):
        sine_figures(sine(), 2048)


def test_ramp_with_non_codes_fails():
    with pytest.raises(MeasurementError):
        ramp_linearity(np.repeat(np.arange(1024), 8) + 0.5)
    with pytest.raises(MeasurementError):
        ramp_linearity(np.arange(100))
