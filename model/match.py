# =============================================================================
# match.py  Model codes against whole-circuit codes on six DC inputs
# =============================================================================

import os
import shutil
import sys
from pathlib import Path

import numpy as np

from measure.conversion import conversions
from measure.waveform import MeasurementError, read_table
from model.block_parameters import (BlockError, parameters, report, run_ngspice,
                                    write_deck, write_parameters)
from model.run_model import ModelError, run_model

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = "build/rtl/sar_sequencer_cosim.vvp"
COMMON_MODE = 0.6


def top_level(directory):
    """The macro's top level, its sequencer binary beside the deck.

    ngspice lowers the case of the netlist's strings, d_cosim's path among
    them, so the binary goes by a lower-case name relative to the run.
    """
    binary = ROOT / SEQUENCER
    if not binary.is_file():
        raise BlockError(f"{binary} is missing; make rtl builds it")
    shutil.copyfile(binary, Path(directory) / "sequencer.vvp")
    text = (ROOT / "circuits" / "sar_adc.sp").read_text()
    if f"$ROOT/{SEQUENCER}" not in text:
        raise BlockError(f"circuits/sar_adc.sp names no $ROOT/{SEQUENCER}")
    text = text.replace(f"$ROOT/{SEQUENCER}", "./sequencer.vvp").replace("$ROOT", str(ROOT))
    path = Path(directory) / "sar_adc.sp"
    path.write_text(text)
    return path


def transistor_codes(directory):
    """Sampled differential inputs and codes of the whole circuit, the
    settling conversion first."""
    deck = write_deck("match_conversion.sp", directory, {"@TOP@": str(top_level(directory))})
    run_ngspice(deck)
    columns = read_table(Path(directory) / "match_conversion.txt",
                         ["time", "sample", "done", "vin"] + [f"dout{bit}" for bit in range(10)])
    return conversions(columns, float(os.environ["SIGNOFF_VDD"]), skip=0)


def code_differences(model_codes, circuit_codes):
    """Model code minus circuit code, each in LSB."""
    model_codes = np.asarray(model_codes, dtype=int)
    circuit_codes = np.asarray(circuit_codes, dtype=int)
    if model_codes.shape != circuit_codes.shape or model_codes.size == 0:
        raise MeasurementError("model and circuit codes differ in number or are empty")
    return model_codes - circuit_codes


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    values, summary = parameters(directory)
    write_parameters(directory / "model.parameters", values)
    report(values, summary)

    # The model converts the settling input too, since the rail at each
    # conversion depends on the codes before it; that code is not compared.
    inputs, circuit = transistor_codes(directory)
    model = run_model(COMMON_MODE + inputs / 2, COMMON_MODE - inputs / 2,
                      directory / "model.parameters", directory, "match")
    inputs, circuit, model = inputs[1:], circuit[1:], model[1:]
    differences = code_differences(model, circuit)
    for volts, circuit_code, model_code in zip(inputs, circuit, model):
        print(f"note: input {volts:+.5f} V, circuit code {int(circuit_code)}, model code {int(model_code)}")
    print("note: circuit codes from the whole circuit (extracted CDAC, schematic blocks), "
          "model codes with noise off")
    print(f"max_code_diff_lsb = {np.max(np.abs(differences)):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model_match failed: {error}", file=sys.stderr)
        sys.exit(1)
