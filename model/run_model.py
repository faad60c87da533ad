# =============================================================================
# run_model.py  Compiles and runs the real-number model in Icarus
# =============================================================================

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_sequencer.sv", ROOT / "model" / "sar_adc_model.sv",
           ROOT / "model" / "model_bench.sv"]


class ModelError(Exception):
    """A model run that failed or returned the wrong number of codes."""


def compile_model(directory):
    binary = Path(directory) / "model_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(binary)]
                            + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return binary


def run_model(positive, negative, parameters, directory, name="model", trace=False):
    """Codes of the model for each (vinp, vinn) pair, in order.

    With trace, the bench also writes NAME.rail: conversion, decision,
    comparison and VREFR at each decision.
    """
    directory = Path(directory).resolve()
    parameters = Path(parameters).resolve()
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape or positive.size == 0:
        raise ModelError("input pairs differ in number or are empty")
    inputs = directory / f"{name}.inputs"
    codes = directory / f"{name}.codes"
    inputs.write_text("".join(f"{p:.9f} {n:.9f}\n" for p, n in zip(positive, negative)))
    codes.unlink(missing_ok=True)
    binary = compile_model(directory)
    arguments = ["vvp", "-n", str(binary), f"+inputs={inputs}", f"+codes={codes}",
                 f"+model_parameters={parameters}"]
    if trace:
        arguments.append(f"+rail={directory / f'{name}.rail'}")
    result = subprocess.run(arguments,
                            capture_output=True, text=True, cwd=directory)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    try:
        values = [int(line) for line in codes.read_text().split()]
    except (OSError, ValueError) as error:
        raise ModelError(f"model codes unreadable: {error}") from None
    if len(values) != positive.size:
        raise ModelError(f"{len(values)} codes for {positive.size} inputs")
    return np.array(values)
