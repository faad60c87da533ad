# =============================================================================
# sndr.py  Model SNDR and linearity with block parameters of a corner
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import coherent_bin, linearity_figures, sine_figures
from measure.waveform import MeasurementError
from model.block_parameters import (BlockError, parameters, rail_check, report, report_rail,
                                    write_parameters)
from model.run_model import ModelError, run_model

COMMON_MODE = 0.6
FULL_SCALE_PEAK = 0.9
SINE_COUNT = 4096
SINE_LEVEL_DB = -1
RAMP_STEPS_PER_LSB = 16
SEED = 1


def differential(volts):
    volts = np.asarray(volts, dtype=float)
    return COMMON_MODE + volts / 2, COMMON_MODE - volts / 2


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    values, summary = parameters(directory)
    write_parameters(directory / "model.parameters", values)
    report(values, summary)
    report_rail(rail_check(directory, directory / "model.parameters"))

    # near-Nyquist sine, noise on
    noisy = directory / "model_noise.parameters"
    write_parameters(noisy, {**values, "noise_on": 1, "seed": SEED})
    signal_bin = coherent_bin(SINE_COUNT, SINE_COUNT // 2 - 8)
    amplitude = FULL_SCALE_PEAK * 10 ** (SINE_LEVEL_DB / 20)
    volts = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(SINE_COUNT) / SINE_COUNT)
    codes = run_model(*differential(volts), noisy, directory, "sine")
    figures = sine_figures(codes, signal_bin)
    print(f"note: {SINE_COUNT} conversions of a {signal_bin / SINE_COUNT * 10:.4f} MHz sine "
          f"at {SINE_LEVEL_DB} dBFS, noise on (seed {SEED}), real-number model")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")

    # slow ramp over the whole range, noise off
    lsb = 2 * FULL_SCALE_PEAK / 1024
    ramp = np.arange(-FULL_SCALE_PEAK, FULL_SCALE_PEAK, lsb / RAMP_STEPS_PER_LSB)
    codes = run_model(*differential(ramp), directory / "model.parameters", directory, "ramp")
    linearity = linearity_figures(codes)
    print(f"note: ramp of {ramp.size} conversions, {RAMP_STEPS_PER_LSB} a code, noise off; "
          f"{linearity['missing']} of codes 1 to 1022 missing")
    print(f"dnl_min_lsb = {linearity['dnl_min']:.3f}")
    print(f"dnl_max_lsb = {linearity['dnl_max']:.3f}")
    print(f"inl_max_lsb = {linearity['inl_max']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model_sndr failed: {error}", file=sys.stderr)
        sys.exit(1)
