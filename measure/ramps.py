# =============================================================================
# ramps.py  Whole-circuit staircases through chosen codes against the model
# =============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.conversion import LSB, conversions
from measure.spectrum import ramp_linearity
from measure.waveform import (MeasurementError, falling_edges, read_table, rising_edges,
                              value_at)
from model.block_parameters import BlockError, parameters, report, run_ngspice, write_parameters
from model.match import top_level
from model.run_model import ModelError, run_model
from model.sndr import FULL_SCALE_PEAK, RAMP_STEPS_PER_LSB, differential

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ramp_conversion.sp"
COLUMNS = ["time", "vin", "sample", "done"] + [f"dout{bit}" for bit in range(10)]

STEPS_PER_LSB = 4
MARGIN_LSB    = 1.5
MODEL_REGIONS = 2
MODEL_HALF    = 8
JOBS          = 2

# staircase timing
PERIOD        = 100e-9
FIRST_STEP    = 346.667e-9
EDGE          = 1e-9
TAIL          = 180e-9

# Codes that an earlier transistor ramp at tt found missing or 3.6 LSB
# wide; the model's two worst regions outside them follow.
FIXED_REGIONS = ((806, 822), (936, 950))


# -----------------------------------------------------------------------------
# Regions and staircases
# -----------------------------------------------------------------------------
def worst_regions(dnl, taken, count=MODEL_REGIONS, half=MODEL_HALF):
    """Code spans around the largest |DNL| codes outside the spans taken.

    dnl[i] belongs to code i + 1, as ramp_linearity returns it.
    """
    dnl = np.asarray(dnl, dtype=float)
    spans = list(taken)
    found = []
    for index in np.argsort(-np.abs(dnl), kind="stable"):
        code = int(index) + 1
        if any(low - half <= code <= high + half for low, high in spans):
            continue
        span = (max(1, code - half), min(dnl.size, code + half))
        spans.append(span)
        found.append((span, float(dnl[index])))
        if len(found) == count:
            return found
    raise MeasurementError(f"only {len(found)} model regions found outside the fixed ones")


def code_centre(inputs, codes, code):
    """Mean model input of a code, or of the nearest code the ramp gives."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    present = np.unique(codes)
    if present.size == 0 or abs(present - code).min() > MODEL_HALF:
        raise MeasurementError(f"the model's ramp gives no code near {code}")
    nearest = int(present[np.argmin(abs(present - code))])
    return float(inputs[codes == nearest].mean())


def calibrated_span(inputs, codes, low, high, margin_lsb=MARGIN_LSB):
    """Input span for circuit codes low to high, from two circuit codes.

    inputs and codes are two calibration conversions on the circuit; the
    span is drawn through them, margin_lsb codes beyond either end.
    """
    (first, last), (first_code, last_code) = inputs, codes
    if not last_code > first_code:
        raise MeasurementError(f"calibration codes {first_code} and {last_code} do not rise")
    per_code = (last - first) / (last_code - first_code)
    return (first + (low - margin_lsb - first_code) * per_code,
            first + (high + margin_lsb - first_code) * per_code)


def staircase(start, stop, steps_per_lsb=STEPS_PER_LSB):
    """Differential inputs from start to stop, steps_per_lsb a code."""
    if not stop > start:
        raise MeasurementError(f"staircase from {start:.6f} to {stop:.6f} V is empty")
    step = LSB / steps_per_lsb
    return start + step * np.arange(int(np.ceil((stop - start) / step)) + 1)


def pwl_points(levels):
    """PWL continuation lines: conversion 0 settles on the first level, then
    each level is held for one measured conversion."""
    held = [levels[0]] + list(levels)
    lines = [f"+ 0.000n {held[0]:.9f}"]
    for index in range(1, len(held)):
        begin = FIRST_STEP + (index - 1) * PERIOD
        lines.append(f"+ {begin * 1e9:.3f}n {held[index - 1]:.9f}"
                     f"  {(begin + EDGE) * 1e9:.3f}n {held[index]:.9f}")
    return "\n".join(lines)


def stop_time(count):
    """Transient end: DONE of the last of count measured conversions."""
    return FIRST_STEP + (count - 1) * PERIOD + TAIL


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def read_record(path, vdd, levels):
    """Sampled inputs and codes of a staircase record, checked against it.

    Each sampled input must be its step's level, and the input at the start
    of tracking must equal it, so no step falls inside a tracking phase.
    """
    columns = read_table(path, COLUMNS)
    inputs, codes = conversions(columns, vdd)
    levels = np.asarray(levels, dtype=float)
    if inputs.size != levels.size:
        raise MeasurementError(f"{path}: {inputs.size} conversions for {levels.size} steps")
    tolerance = 0.02 * LSB / STEPS_PER_LSB
    wrong = np.nonzero(np.abs(inputs - levels) > tolerance)[0]
    if wrong.size:
        index = wrong[0]
        raise MeasurementError(f"{path}: conversion {index + 1} sampled {inputs[index]:+.6f} V "
                               f"for a step of {levels[index]:+.6f} V")
    time = columns["time"]
    starts = rising_edges(time, columns["sample"], vdd / 2)
    for instant in falling_edges(time, columns["sample"], vdd / 2):
        earlier = starts[starts < instant]
        if earlier.size == 0:
            continue
        moved = value_at(time, columns["vin"], instant) - value_at(time, columns["vin"], earlier[-1])
        if abs(moved) > tolerance:
            raise MeasurementError(f"{path}: the input moves {moved * 1e3:+.3f} mV while "
                                   f"tracking before {instant:.4g} s")
    return inputs, codes.astype(int)


# -----------------------------------------------------------------------------
# Code widths and differences
# -----------------------------------------------------------------------------
def code_widths(codes, steps_per_lsb=STEPS_PER_LSB):
    """Width in LSB of each code inside a rising staircase, and missing codes.

    The first and last codes are cut by the staircase's ends and left out.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size < 3:
        raise MeasurementError(f"{codes.size} codes, at least 3 needed")
    low, high = int(codes[0]), int(codes[-1])
    if high <= low + 1:
        raise MeasurementError(f"staircase crosses no whole code ({low} to {high})")
    counts = np.bincount(codes - codes.min(), minlength=high - codes.min() + 1)
    widths = {code: counts[code - codes.min()] / steps_per_lsb for code in range(low + 1, high)}
    missing = [code for code, width in widths.items() if width == 0]
    return widths, missing


def largest_difference(model_codes, circuit_codes):
    """Largest |model code - circuit code| in LSB, with its index."""
    model_codes = np.asarray(model_codes, dtype=int)
    circuit_codes = np.asarray(circuit_codes, dtype=int)
    if model_codes.shape != circuit_codes.shape or model_codes.size == 0:
        raise MeasurementError("model and circuit codes differ in number or are empty")
    differences = model_codes - circuit_codes
    index = int(np.argmax(np.abs(differences)))
    return int(abs(differences[index])), index


# -----------------------------------------------------------------------------
# Whole-circuit runs
# -----------------------------------------------------------------------------
def write_deck(directory, name, levels, top):
    positive, negative = differential(levels)
    text = TEMPLATE.read_text()
    for marker, value in {"@HEADER@": os.environ["SIGNOFF_HEADER"],
                          "@NETLIST@": os.environ["SIGNOFF_NETLIST"],
                          "@TOP@": str(top),
                          "@POSITIVE@": pwl_points(positive),
                          "@NEGATIVE@": pwl_points(negative),
                          "@STOP@": f"{stop_time(len(levels)) * 1e9:.3f}n",
                          "@RECORD@": f"{name}.txt"}.items():
        text = text.replace(marker, value)
    if "@" in text.split(".control")[0]:
        raise MeasurementError(f"{name}: a marker was left unreplaced")
    path = Path(directory) / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(deck):
    """One deck; a sequencer that did not load fails it."""
    text = run_ngspice(deck)
    if "Unable to open" in text or "mismatched XSPICE/co-simulator" in text:
        raise MeasurementError(f"{deck.name}: the sequencer did not load")


def circuit_codes(directory, decks, vdd):
    """Codes of each (name, levels) deck, JOBS decks at once."""
    top = top_level(directory)
    paths = [write_deck(directory, name, levels, top) for name, levels in decks]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(simulate, paths))
    return [read_record(path.with_suffix(".txt"), vdd, levels)
            for path, (_, levels) in zip(paths, decks)]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report_region(region, inputs, circuit, model):
    name = region["name"]
    circuit_widths, circuit_missing = code_widths(circuit)
    model_widths, model_missing = code_widths(model)
    difference, index = largest_difference(model, circuit)
    print(f"note: {name}: {region['why']}, {inputs.size} steps from {inputs[0]:+.6f} "
          f"to {inputs[-1]:+.6f} V, {STEPS_PER_LSB} a code")
    for code in sorted(set(circuit_widths) | set(model_widths)):
        shown = [f"{widths[code]:.2f}" if code in widths else "-"
                 for widths in (circuit_widths, model_widths)]
        print(f"note: {name}: code {code:4d}  width {shown[0]:>5} LSB circuit, {shown[1]:>5} LSB model")
    print(f"note: {name}: circuit misses {circuit_missing or 'no code'}, "
          f"model misses {model_missing or 'no code'}")
    print(f"note: {name}: largest difference at {inputs[index]:+.6f} V, "
          f"circuit {circuit[index]}, model {model[index]}")
    print(f"{name}_missing_codes = {len(circuit_missing)}")
    print(f"{name}_widest_lsb = {max(circuit_widths.values()):.2f}")
    print(f"{name}_narrowest_lsb = {min(circuit_widths.values()):.2f}")
    print(f"{name}_max_code_diff_lsb = {difference}")
    return len(circuit_missing), difference


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, summary = parameters(directory)
    write_parameters(directory / "model.parameters", values)
    report(values, summary)

    # model_sndr's ramp, noise off
    ramp = np.arange(-FULL_SCALE_PEAK, FULL_SCALE_PEAK, LSB / RAMP_STEPS_PER_LSB)
    ramp_codes = run_model(*differential(ramp), directory / "model.parameters", directory, "ramp")
    dnl, _ = ramp_linearity(ramp_codes)

    regions = [{"name": f"codes_{low}_{high}", "span": (low, high), "why": "fixed"}
               for low, high in FIXED_REGIONS]
    for (low, high), worst in worst_regions(dnl, FIXED_REGIONS):
        regions.append({"name": f"codes_{low}_{high}", "span": (low, high),
                        "why": f"model DNL {worst:+.2f} LSB"})

    # The circuit's gain differs from the model's by up to a few percent,
    # several codes near the ends, so each region's span comes from two
    # circuit conversions at the model's inputs for its end codes.
    points = np.array([code_centre(ramp, ramp_codes, code)
                       for region in regions for code in region["span"]])
    [(points, calibration)] = circuit_codes(directory, [("calibration", points)], vdd)
    for index, region in enumerate(regions):
        pair = slice(2 * index, 2 * index + 2)
        print(f"note: {region['name']}: calibration codes {calibration[pair].tolist()} "
              f"at {points[pair][0]:+.6f} and {points[pair][1]:+.6f} V")
        region["levels"] = staircase(*calibrated_span(points[pair], calibration[pair],
                                                      *region["span"]))

    records = circuit_codes(directory, [(region["name"], region["levels"]) for region in regions],
                            vdd)
    missing, difference = 0, 0
    for region, (inputs, circuit) in zip(regions, records):
        model = run_model(*differential(inputs), directory / "model.parameters", directory,
                          f"{region['name']}_model")
        region_missing, region_difference = report_region(region, inputs, circuit, model)
        missing += region_missing
        difference = max(difference, region_difference)
    print("note: circuit codes from the whole circuit (extracted CDAC, schematic blocks, "
          "routed delays), model codes with noise off")
    print(f"ramp_missing_codes = {missing}")
    print(f"ramp_max_code_diff_lsb = {difference}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"ramps failed: {error}", file=sys.stderr)
        sys.exit(1)
