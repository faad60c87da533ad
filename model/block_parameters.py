# =============================================================================
# block_parameters.py  Model parameters from block simulations at a corner
# =============================================================================

import os
import re
import subprocess
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from model.run_model import ModelError, run_model

HERE = Path(__file__).resolve().parent
GROUP_UNITS = (240, 128, 64, 40, 16, 8, 8, 4, 2, 1)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"@[A-Z0-9_]+@")

# sequencer timing of the block decks
PERIOD = 20e-9 / 3
DELAY = 0.4e-9
SETTLING = 10e-9
EDGE = 50e-12
FRAME = 15 * PERIOD
COMMON_MODE = 0.6

# inputs of the sampling run; the first level settles and is not fitted
SAMPLING_INPUTS = (0.0, -0.85, -0.6, -0.3, 0.0, 0.3, 0.6, 0.85)

# inputs of the rail check: both ends, the middle and codes between
RAIL_INPUTS = (0.85, -0.85, 0.6, -0.5, 0.07, 0.72, -0.3)


class BlockError(Exception):
    """A block simulation that failed or printed no usable figure."""


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
def write_deck(template, directory, replacements):
    """Copy a deck beside the corner's header and netlist, with its includes."""
    text = (HERE / template).read_text()
    replacements = {"@HEADER@": os.environ["SIGNOFF_HEADER"],
                    "@NETLIST@": os.environ["SIGNOFF_NETLIST"], **replacements}
    for marker, value in replacements.items():
        text = text.replace(marker, value)
    if MARKER.search(text):
        raise BlockError(f"{template}: marker {MARKER.search(text).group(0)} was left unreplaced")
    path = Path(directory) / template
    path.write_text(text)
    return path


def run_ngspice(deck):
    """Run one deck in batch mode; any error line or exit code fails."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        raise BlockError(f"{deck.name}: ngspice exit {status}; {errors[:3]}")
    return text


def figures(text):
    """The "name = number" lines of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"unparsed figure line {line!r}") from None
    return found


def require(found, name, deck):
    if name not in found:
        raise BlockError(f"{deck}: no figure {name}")
    return found[name]


def rows(text, tag, width):
    """Numeric fields of the log lines that begin with tag."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise BlockError(f"unparsed {tag} line {line!r}")
            try:
                found.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BlockError(f"unparsed {tag} line {line!r}") from None
    return found


def pwl(points):
    """PWL text of (seconds, level) pairs; a level may be a deck expression."""
    return " ".join(f"{seconds * 1e9:.4f}n {level}" for seconds, level in points)


# -----------------------------------------------------------------------------
# CDAC: group and top-plate capacitance
# -----------------------------------------------------------------------------
def cdac_capacitance(directory):
    """Each group's coupling, the dummy's and the parasitic C_p, in farad."""
    found = figures(run_ngspice(write_deck("block_cdac.sp", directory, {})))
    rail = require(found, "rail_ff", "block_cdac") * 1e-15
    groups = [require(found, f"coupled_ff_{index}", "block_cdac") * 1e-15 - rail
              for index in range(10)]
    total = require(found, "total_ff", "block_cdac") * 1e-15
    swept = [require(found, f"swept_ff_{step}", "block_cdac") * 1e-15 for step in range(10)]
    parasitic = total - rail - sum(groups)
    for index, (capacitance, units) in enumerate(zip(groups, GROUP_UNITS)):
        if not 0.5 < capacitance / (units * 4.4e-15) < 2:
            raise BlockError(f"group {index}: {capacitance * 1e15:.2f} fF for {units} units")
    if not 0 < parasitic < 0.2 * total:
        raise BlockError(f"top-plate parasitic {parasitic * 1e15:.2f} fF out of range")
    return {"groups": groups, "dummy": rail, "parasitic": parasitic,
            "total": total, "swing": max(swept) - min(swept)}


# -----------------------------------------------------------------------------
# CDAC: bottom-plate network against the rail
# -----------------------------------------------------------------------------
RAISED_SETS = [()] + [(index,) for index in range(10)] + list(combinations(range(10), 2))


def raised_name(raised):
    return "_".join(str(index) for index in raised) or "none"


def rail_runs():
    """Control lines of block_rail's AC runs, one for each raised set."""
    lines = []
    for raised in RAISED_SETS:
        lines += [f"alterparam dp{index} = {0 if index in raised else 1}" for index in range(10)]
        lines += ["reset", "ac lin 1 1e6 1e6", "let rail_ff = imag(-i(vrail))/twopif*1e15",
                  f'echo "rail_ff_{raised_name(raised)} = $&rail_ff"']
    return "\n".join(lines)


def bottom_network(cut, falls, groups, dummy, vref):
    """Bottom-plate capacitances of one side, in farad.

    cut maps each raised set of RAISED_SETS to the rail's capacitance with
    those groups on the rail; falls holds the rail's charge as groups 0 to 9
    fall in turn from all raised; groups and dummy are the top plate's
    couplings. In the AC runs a raised plate's coupling to ground and a
    lowered one's to the rail both load the rail, so the falls separate them:
    the rail charges its side of the falling plate's coupling to itself and
    to each plate still raised.
    """
    missing = [raised for raised in RAISED_SETS if raised not in cut]
    if missing or len(falls) != 10 or len(groups) != 10:
        raise BlockError(f"bottom network: {len(missing)} AC runs and {len(falls)} falls read")
    coupling = np.zeros((10, 10))
    for first, second in combinations(range(10), 2):
        value = (cut[(first,)] + cut[(second,)] - cut[()] - cut[(first, second)]) / 2
        coupling[first, second] = coupling[second, first] = value
    bottom_rail = [falls[index] / vref - coupling[index, index + 1:].sum() for index in range(10)]
    ground = [cut[(index,)] - cut[()] - coupling[index].sum() - groups[index] + bottom_rail[index]
              for index in range(10)]
    rail = cut[()] - dummy - sum(bottom_rail)
    scale = max(groups)
    if coupling.min() < -1e-3 * scale or min(ground) < -1e-3 * scale or rail < 0:
        raise BlockError(f"bottom network out of range: coupling {coupling.min() * 1e15:.2f} fF, "
                         f"ground {min(ground) * 1e15:.2f} fF, rail {rail * 1e15:.2f} fF")
    return {"coupling": coupling, "bottom_rail": bottom_rail, "ground": ground, "rail": rail}


def rail_network(directory, groups, dummy, vref):
    deck = write_deck("block_rail.sp", directory, {
        "@RUNS@": rail_runs(),
        "@RAISE_ALL@": "\n".join(f"alterparam dp{index} = 0" for index in range(10))})
    text = run_ngspice(deck)
    found = figures(text)
    cut = {raised: require(found, f"rail_ff_{raised_name(raised)}", "block_rail") * 1e-15
           for raised in RAISED_SETS}
    steps = {int(step): (rail, top) for step, rail, top in rows(text, "step_fc", 3)}
    if sorted(steps) != list(range(1, 12)):
        raise BlockError(f"block_rail: steps {sorted(steps)} read, 1 to 11 needed")
    falls = [steps[index + 1][0] * 1e-15 for index in range(10)]
    network = bottom_network(cut, falls, groups, dummy, vref)
    # the return of all groups at once against the network's charge
    predicted = vref * sum(group + ground for group, ground in zip(groups, network["ground"]))
    network["return_error"] = steps[11][0] * 1e-15 / predicted - 1
    if not -0.2 < network["return_error"] < 0.5:
        raise BlockError(f"return charge {network['return_error'] * 100:.1f} % beside the network's")
    network["top_error"] = max(abs(steps[index + 1][1] * 1e-15 / (vref * group) - 1)
                               for index, group in enumerate(groups))
    return network


# -----------------------------------------------------------------------------
# Reference hold: hold switch and decoupling
# -----------------------------------------------------------------------------
def hold(directory):
    return hold_figures(figures(run_ngspice(write_deck("block_hold.sp", directory, {}))))


def hold_figures(found):
    """Hold-switch resistance in ohm, rail decoupling in farad and the
    charge in coulomb that the switch puts on the rail as it opens and closes."""
    ohms = require(found, "hold_ohm", "block_hold")
    farads = require(found, "rail_pf", "block_hold") * 1e-12
    if not 5 < ohms < 2000:
        raise BlockError(f"hold switch {ohms:.1f} ohm out of range")
    if not 10e-12 < farads < 1e-9:
        raise BlockError(f"rail decoupling {farads * 1e12:.1f} pF out of range")
    opening = require(found, "hold_open_fc", "block_hold") * 1e-15
    closing = require(found, "hold_close_fc", "block_hold") * 1e-15
    if not (abs(opening) < 2e-12 and abs(closing) < 2e-12):
        raise BlockError(f"hold switch charge {opening * 1e15:.1f} and {closing * 1e15:.1f} fC out of range")
    return {"ohms": ohms, "farads": farads, "opening": opening, "closing": closing}


# -----------------------------------------------------------------------------
# Sampling switches: gain and offset of the sampled difference
# -----------------------------------------------------------------------------
def input_waveforms(levels):
    """PWL of both inputs: each level from 10 ns after the previous sampling instant."""
    positive = [(0.0, f"{COMMON_MODE + levels[0] / 2:.6f}")]
    negative = [(0.0, f"{COMMON_MODE - levels[0] / 2:.6f}")]
    for index, volts in enumerate(levels[1:]):
        step = SETTLING + index * FRAME + 3.5 * PERIOD + DELAY + 10e-9
        for points, level in ((positive, COMMON_MODE + volts / 2), (negative, COMMON_MODE - volts / 2)):
            points += [(step, points[-1][1]), (step + 1e-9, f"{level:.6f}")]
    return pwl(positive), pwl(negative)


def sampling_fit(points):
    """Gain and offset of the sampled difference against the input, by least squares.

    points holds (input, sampled difference) in volts; also returns the largest
    residual.
    """
    if len(points) < 3:
        raise BlockError(f"{len(points)} sampled levels, at least 3 needed")
    inputs, sampled = np.array(points, dtype=float).T
    if not np.all(np.isfinite(sampled)) or np.ptp(inputs) < 0.5:
        raise BlockError("sampled levels unusable or spanning less than 0.5 V")
    gain, offset = np.polyfit(inputs, sampled, 1)
    residual = np.max(np.abs(sampled - (gain * inputs + offset)))
    if not 0.9 < gain < 1.1 or abs(offset) > 0.02:
        raise BlockError(f"sampling gain {gain:.5f} or offset {offset * 1e3:.2f} mV out of range")
    return {"gain": gain, "offset": offset, "residual": residual}


def sampling(directory):
    positive, negative = input_waveforms(SAMPLING_INPUTS)
    stop = SETTLING + len(SAMPLING_INPUTS) * FRAME
    text = run_ngspice(write_deck("block_sampling.sp", directory, {
        "@INPUT_P@": positive, "@INPUT_N@": negative,
        "@STOP@": f"{stop * 1e9:.3f}", "@LEVELS@": str(len(SAMPLING_INPUTS))}))
    levels = rows(text, "sampled_v", 3)
    if [int(level) for level, _, _ in levels] != list(range(len(SAMPLING_INPUTS))):
        raise BlockError(f"block_sampling: {len(levels)} levels read")
    return sampling_fit([(volts, top) for _, volts, top in levels[1:]])


# -----------------------------------------------------------------------------
# Comparator: nominal offset, noise estimate and decision time
# -----------------------------------------------------------------------------
def threshold(steps, vdd):
    """Differential input at which Q turns to 1, from ramp decisions.

    steps holds (input, Q level) in ramp order; Q must be 0 below the
    threshold and 1 above it, once.
    """
    if len(steps) < 4:
        raise BlockError(f"{len(steps)} ramp decisions, at least 4 needed")
    levels = []
    for volts, level in steps:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BlockError(f"Q at {level:.3f} V is no logic level")
        levels.append(level > vdd / 2)
    flips = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    if len(flips) != 1 or levels[0] or not levels[-1]:
        raise BlockError(f"Q does not flip once from 0 to 1 over the ramp: {levels}")
    index = flips[0]
    return (steps[index - 1][0] + steps[index][0]) / 2


def comparator(directory, vdd):
    text = run_ngspice(write_deck("block_comparator.sp", directory, {}))
    steps = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "step":
            steps.append((float(fields[2]), float(fields[3])))
    found = figures(text)
    noise = require(found, "noise_v_rms", "block_comparator")
    if not 1e-6 < noise < 0.1:
        raise BlockError(f"noise estimate {noise:.3g} V rms out of range")
    return {"offset": threshold(steps, vdd), "noise": noise, "decide_ns": decision_time(found)}


def decision_time(found):
    """Decision time in ns; it must end within CLK's high half."""
    decide = require(found, "decide_ns", "block_comparator")
    if not 0.1 < decide < PERIOD / 2 * 1e9:
        raise BlockError(f"decision time {decide:.3f} ns out of range")
    return decide


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def parameters(directory):
    """Every block figure that the model reads, for the corner in the environment."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    capacitance = cdac_capacitance(directory)
    network = rail_network(directory, capacitance["groups"], capacitance["dummy"], vref)
    switch = hold(directory)
    switches = sampling(directory)
    comparing = comparator(directory, vdd)
    values = {f"c_group{index}": value for index, value in enumerate(capacitance["groups"])}
    values.update({f"c_ground{index}": value for index, value in enumerate(network["ground"])})
    values.update({f"c_bottom_rail{index}": value
                   for index, value in enumerate(network["bottom_rail"])})
    values.update({f"c_coupling{first}{second}": network["coupling"][first, second]
                   for first, second in combinations(range(10), 2)})
    values.update({
        "c_dummy": capacitance["dummy"],
        "c_parasitic": capacitance["parasitic"],
        "c_rail": switch["farads"] + 2 * network["rail"],
        "return_excess": network["return_error"],
        "hold_ohm": switch["ohms"],
        "hold_open_charge": switch["opening"],
        "hold_close_charge": switch["closing"],
        "sample_gain": switches["gain"],
        "sample_offset_v": switches["offset"],
        "offset_v": comparing["offset"],
        "noise_v_rms": comparing["noise"],
        "decide_ns": comparing["decide_ns"],
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
    })
    summary = {"total": capacitance["total"], "swing": capacitance["swing"],
               "top_error": network["top_error"],
               "sampling_residual": switches["residual"]}
    return values, summary


def write_parameters(path, values):
    with open(path, "w") as output:
        for name, value in values.items():
            output.write(f"{name} {value:.9g}\n")


def report(values, summary):
    """Block figures as printed figures, in the units of their names."""
    total_groups = sum(values[f"c_group{index}"] for index in range(10)) + values["c_dummy"]
    gain = total_groups / (total_groups + values["c_parasitic"])
    coupling = sum(value for name, value in values.items() if name.startswith("c_coupling"))
    print(f"c_total_ff = {total_groups * 1e15:.2f}")
    print(f"c_parasitic_ff = {values['c_parasitic'] * 1e15:.2f}")
    print(f"range_gain = {gain:.5f}")
    print(f"note: top-plate capacitance moves {summary['swing'] * 1e15:.2f} fF over 0.15 to 1.05 V")
    print(f"sample_gain = {values['sample_gain']:.5f}")
    print(f"sample_offset_mv = {values['sample_offset_v'] * 1e3:.3f}")
    print(f"note: sampled difference within {summary['sampling_residual'] * 1e3:.3f} mV "
          "of the fitted line from -0.85 to +0.85 V")
    print(f"bottom_coupling_ff = {coupling * 1e15:.1f}")
    print(f"c_rail_pf = {values['c_rail'] * 1e12:.2f}")
    print(f"hold_ohm = {values['hold_ohm']:.1f}")
    print(f"hold_open_fc = {values['hold_open_charge'] * 1e15:.1f}")
    print(f"hold_close_fc = {values['hold_close_charge'] * 1e15:.1f}")
    print("note: charge that the hold switch's gate puts on the rail as it opens and as it closes")
    print(f"return_excess_pct = {values['return_excess'] * 100:.2f}")
    print("note: charge that the return of all groups draws beyond the network's, from the drivers; "
          f"the falls' top-plate charge is within {summary['top_error'] * 100:.2f} % of the groups' "
          "AC figures")
    print(f"offset_mv = {values['offset_v'] * 1e3:.3f}")
    print(f"noise_uv_rms = {values['noise_v_rms'] * 1e6:.1f}")
    print("note: comparator noise is an estimate from .noise on the input stage frozen in integration")
    print(f"decide_ns = {values['decide_ns']:.3f}")


# -----------------------------------------------------------------------------
# Rail check: model against a transistor block run
# -----------------------------------------------------------------------------
def rail_trace(path, conversions):
    """Comparisons and VREFR of the model's trace, one list of 11 a conversion."""
    decisions = [[None] * 11 for _ in range(conversions)]
    rails = [[None] * 11 for _ in range(conversions)]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"rail trace unreadable: {error}") from None
    for line in lines:
        fields = line.split()
        try:
            conversion, decision, comparison = (int(field) for field in fields[:3])
            volts = float(fields[3])
        except (ValueError, IndexError):
            raise BlockError(f"unparsed rail trace line {line!r}") from None
        if conversion < conversions and 0 <= decision <= 10:
            decisions[conversion][decision] = comparison
            rails[conversion][decision] = volts
    if any(value is None for row in rails for value in row):
        raise BlockError("rail trace misses a decision")
    return decisions, rails


def plate_waveforms(decisions):
    """PWL of each driver input: group k of a side falls at the falling edge
    of cycle 4 + k when its decision names that side, and returns at that of
    cycle 14."""
    waves = {}
    for side, lowers in (("P", 1), ("N", 0)):
        for group in range(10):
            points = [(0.0, "0")]
            for conversion, row in enumerate(decisions):
                if row[group] != lowers:
                    continue
                start = SETTLING + conversion * FRAME + DELAY
                fall = start + (4.5 + group) * PERIOD
                back = start + 14.5 * PERIOD
                points += [(fall, "0"), (fall + EDGE, "{vdd}"), (back, "{vdd}"), (back + EDGE, "0")]
            waves[f"@D{side}{group}@"] = pwl(points)
    return waves


def compare_clock(period=PERIOD, delay=DELAY, settling=SETTLING, edge=EDGE, conversions=4):
    """PWL points of CMP_CLK: high halves of cycles 4 to 14 of each conversion."""
    points = ["0 0"]
    for conversion in range(conversions):
        for decision in range(11):
            rise = settling + (15 * conversion + 4 + decision) * period + delay
            fall = rise + period / 2
            points += [f"{rise * 1e9:.4f}n 0", f"{(rise + edge) * 1e9:.4f}n {{vdd}}",
                       f"{fall * 1e9:.4f}n {{vdd}}", f"{(fall + edge) * 1e9:.4f}n 0"]
    return " ".join(points)


def rail_difference(model, block):
    """Largest difference of VREFR at decisions 3 to 10, model less block, in volts."""
    if len(model) != len(block) or not model:
        raise BlockError("rail check: model and block conversions differ in number")
    return max(abs(model[conversion][decision] - block[conversion][decision])
               for conversion in range(len(model)) for decision in range(3, 11))


def rail_check(directory, parameter_path):
    """The model's VREFR against the transistor rail through RAIL_INPUTS."""
    directory = Path(directory)
    volts = np.array(RAIL_INPUTS)
    codes = run_model(COMMON_MODE + volts / 2, COMMON_MODE - volts / 2, parameter_path,
                      directory, "rail", trace=True)
    decisions, model = rail_trace(directory / "rail.rail", len(volts))
    positive, negative = input_waveforms(RAIL_INPUTS)
    text = run_ngspice(write_deck("block_reference.sp", directory, {
        "@INPUT_P@": positive, "@INPUT_N@": negative,
        "@COMPARE@": compare_clock(conversions=len(volts)),
        "@STOP@": f"{(SETTLING + len(volts) * FRAME) * 1e9:.3f}",
        "@CONVERSIONS@": str(len(volts)), **plate_waveforms(decisions),
        "@TOPS@": f"v(topp)={COMMON_MODE + volts[0] / 2:.6f} v(topn)={COMMON_MODE - volts[0] / 2:.6f}"}))
    block = [[None] * 11 for _ in volts]
    for conversion, decision, value in rows(text, "vrefr_decision_v", 3):
        block[int(conversion)][int(decision)] = value
    if any(value is None for row in block for value in row):
        raise BlockError("block_reference: a decision's VREFR is missing")
    for value in (value for row in block for value in row):
        if not 0.5 < value < 1.0:
            raise BlockError(f"VREFR at {value:.4f} V out of range")
    moves = [max(row[3:]) - min(row[3:]) for row in block]
    return {"codes": codes, "difference": rail_difference(model, block), "move": max(moves)}


def report_rail(check):
    print(f"rail_model_diff_mv = {check['difference'] * 1e3:.3f}")
    print("note: largest difference of VREFR at decisions 3 to 10, model against a block run of "
          "both CDAC sides, the switches, the comparator and the reference hold with the "
          f"sequencer's HOLD_EN, over {len(RAIL_INPUTS)} conversions of "
          + ", ".join(f"{volts:+.2f}" for volts in RAIL_INPUTS)
          + " V (model codes " + ", ".join(str(int(code)) for code in check["codes"]) + ")")
    print(f"vrefr_move_mv = {check['move'] * 1e3:.3f}")
    print("note: largest move of VREFR from decision 3 to decision 10 in that block run")


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    values, summary = parameters(directory)
    write_parameters(directory / "model.parameters", values)
    report(values, summary)
    report_rail(rail_check(directory, directory / "model.parameters"))


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ModelError, KeyError, OSError, ValueError) as error:
        print(f"block parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
