# =============================================================================
# test_model.py  Model codes and rail against their equations
# =============================================================================

import shutil

import numpy as np
import pytest

from model.run_model import ModelError, run_model

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

UNITS = (240, 128, 64, 40, 16, 8, 8, 4, 2, 1)
WEIGHTS = (480, 256, 128, 80, 32, 16, 16, 8, 4, 2, 1)
UNIT = 4.4e-15
VREF = 0.9
HALF_CYCLE = 3.333e-9   # the bench's 150 MHz clock at 1 ps resolution

# A top-plate parasitic of 1.8 %, a sampling gain 0.5 % low with 2 mV of
# offset, and 3 mV of comparator offset, so that each moves the code at
# 0.85 V; the rail is held at VREF.
PARAMETERS = {
    **{f"c_group{index}": units * UNIT for index, units in enumerate(UNITS)},
    "c_dummy": UNIT,
    "c_parasitic": 40e-15,
    "sample_gain": 0.995,
    "sample_offset_v": 2e-3,
    "offset_v": 3e-3,
    "noise_on": 0,
}


def hand_code(volts, parameters, common_mode=0.6):
    """Decisions worked out from the model's charge equation."""
    groups = [parameters[f"c_group{index}"] for index in range(10)]
    total = sum(groups) + parameters["c_dummy"] + parameters["c_parasitic"]
    sampled = parameters["sample_gain"] * volts + parameters["sample_offset_v"]
    lowered = {"p": set(), "n": set()}
    code = 0
    for decision in range(11):
        plates = {}
        for side, start in (("p", common_mode + sampled / 2), ("n", common_mode - sampled / 2)):
            charge = -sum(groups[index] for index in lowered[side]) * VREF
            plates[side] = start + charge / total
        above = plates["p"] - plates["n"] - parameters["offset_v"] > 0
        code += WEIGHTS[decision] if above else 0
        if decision < 10:
            lowered["p" if above else "n"].add(decision)
    return code


def write(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return path


def model_code(tmp_path, volts, parameters):
    path = write(tmp_path / "model.parameters", parameters)
    return int(run_model([0.6 + volts / 2], [0.6 - volts / 2], path, tmp_path)[0])


def model_trace(tmp_path, volts, parameters):
    """Comparisons and VREFR at each decision of one conversion."""
    path = write(tmp_path / "model.parameters", parameters)
    run_model([0.6 + volts / 2], [0.6 - volts / 2], path, tmp_path, "one", trace=True)
    lines = [line.split() for line in (tmp_path / "one.rail").read_text().splitlines()]
    return [int(fields[2]) for fields in lines], [float(fields[3]) for fields in lines]


# -----------------------------------------------------------------------------
# Codes against the charge equation
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("volts", [0.85, -0.85])
def test_code_at_full_scale_follows_the_equations(tmp_path, volts):
    assert model_code(tmp_path, volts, PARAMETERS) == hand_code(volts, PARAMETERS)


def test_hand_value_is_sensitive_to_gain_and_offset_signs():
    # Each slip moves the hand value by more than one code, so the equality
    # above would catch it in the model.
    expected = hand_code(0.85, PARAMETERS)
    slips = [
        {**PARAMETERS, "c_parasitic": 2 * PARAMETERS["c_parasitic"]},
        {**PARAMETERS, "c_parasitic": 0.0},
        {**PARAMETERS, "sample_gain": 1.0},
        {**PARAMETERS, "sample_offset_v": -PARAMETERS["sample_offset_v"]},
        {**PARAMETERS, "offset_v": -PARAMETERS["offset_v"]},
    ]
    for slip in slips:
        assert abs(hand_code(0.85, slip) - expected) >= 2


def test_ideal_parameters_give_the_ideal_code(tmp_path):
    ideal = {**PARAMETERS, "c_parasitic": 0.0, "offset_v": 0.0, "sample_gain": 1.0,
             "sample_offset_v": 0.0}
    assert model_code(tmp_path, 0.85, ideal) == int(0.85 / (1.8 / 1024) + 512)


def test_late_decision_reaches_the_sequencer_a_cycle_late(tmp_path):
    # Q later than CLK's high half is captured by the next decision.
    assert model_code(tmp_path, 0.3, {**PARAMETERS, "decide_ns": 3.0}) == hand_code(0.3, PARAMETERS)
    assert model_code(tmp_path, 0.3, {**PARAMETERS, "decide_ns": 3.5}) != hand_code(0.3, PARAMETERS)


# -----------------------------------------------------------------------------
# Rail against a nodal capacitance matrix
# -----------------------------------------------------------------------------
# Nodes: P top plate, P bottom plates 0 to 9, N top plate, N bottom plates,
# rail. The matrix is built from the parameters alone, apart from the model.
def top(side):
    return 11 * side


def bottom(side, group):
    return 11 * side + 1 + group


RAIL_NODE = 22


def nodal_matrix(parameters):
    coupling = np.zeros((23, 23))
    ground = np.zeros(23)
    for side in (0, 1):
        for group in range(10):
            coupling[top(side), bottom(side, group)] = parameters[f"c_group{group}"]
            coupling[bottom(side, group), RAIL_NODE] = parameters.get(f"c_bottom_rail{group}", 0.0)
            ground[bottom(side, group)] = parameters.get(f"c_ground{group}", 0.0)
            for other in range(group + 1, 10):
                coupling[bottom(side, group), bottom(side, other)] = \
                    parameters.get(f"c_coupling{group}{other}", 0.0)
        coupling[top(side), RAIL_NODE] = parameters["c_dummy"]
        ground[top(side)] = parameters["c_parasitic"]
    ground[RAIL_NODE] = parameters["c_rail"]
    coupling = coupling + coupling.T
    return np.diag(coupling.sum(axis=1) + ground) - coupling


def rail_set(lowered):
    return [RAIL_NODE] + [bottom(side, group) for side in (0, 1) for group in range(10)
                          if group not in lowered[side]]


def solve_floating(matrix, lowered, charges):
    """Top plates and rail from the charges of both tops and the rail's set."""
    sets = [[top(0)], [top(1)], rail_set(lowered)]
    system = np.array([[matrix[np.ix_(rows, columns)].sum() for columns in sets] for rows in sets])
    return np.linalg.solve(system, charges), system


def voltages(lowered, top_p, top_n, rail):
    values = np.zeros(23)
    values[top(0)], values[top(1)] = top_p, top_n
    values[rail_set(lowered)] = rail
    return values


def fall(parameters, lowered_before, side, group, volts_before):
    """Rail's set keeps its charge less the falling plate's; tops keep theirs."""
    matrix = nodal_matrix(parameters)
    charge = matrix @ volts_before
    rail_before = [node for node in rail_set(lowered_before) if node != bottom(side, group)]
    lowered_after = [set(lowered_before[0]), set(lowered_before[1])]
    lowered_after[side].add(group)
    solution, system = solve_floating(matrix, lowered_after,
                                      [charge[top(0)], charge[top(1)], charge[rail_before].sum()])
    return solution, system


NETWORK = {**PARAMETERS, "sample_gain": 1.0, "sample_offset_v": 0.0, "offset_v": 0.0,
           "c_rail": 100e-12, "c_coupling01": 250e-15, "c_coupling02": 130e-15,
           "c_coupling12": 50e-15, "c_coupling23": 60e-15, "c_ground0": 70e-15,
           "c_ground2": 25e-15, "c_bottom_rail0": 15e-15, "c_bottom_rail2": 10e-15}


def sampled_tops(volts, lowered, parameters):
    """Top plates with the rail at VREF since the sampling instant."""
    total = sum(parameters[f"c_group{group}"] for group in range(10)) \
        + parameters["c_dummy"] + parameters["c_parasitic"]
    return [0.6 + sign * volts / 2 - VREF * sum(parameters[f"c_group{group}"]
                                                for group in lowered[side]) / total
            for side, sign in ((0, 1), (1, -1))]


@pytest.mark.parametrize("opening", [0.0, 150e-15])
def test_rail_after_decision_2_with_the_hold_switch_open(tmp_path, opening):
    # A stiff pin holds the rail at VREF through decisions 0 to 2; the hold
    # switch opens as group 2 falls and puts its charge on the rail, so
    # decision 3 sees the network alone.
    parameters = {**NETWORK, "hold_ohm": 1.0, "pin_ohm": 1.0, "pin_cap": 1e-14,
                  "hold_open_charge": opening}
    comparisons, rails = model_trace(tmp_path, 0.3, parameters)
    lowered = [{group for group in range(2) if comparisons[group] == 1},
               {group for group in range(2) if comparisons[group] == 0}]
    before = voltages(lowered, *sampled_tops(0.3, lowered, parameters), VREF)
    side = 0 if comparisons[2] == 1 else 1
    solution, system = fall(parameters, lowered, side, 2, before)
    expected = solution[2] + np.linalg.inv(system)[2, 2] * opening
    assert rails[2] == pytest.approx(VREF, abs=1e-6)
    # the order of the fall and the opening at one edge moves it by 5 uV
    assert rails[3] == pytest.approx(expected, abs=1e-5)
    assert VREF - solution[2] > 2e-3
    assert expected - solution[2] == pytest.approx(opening / 100e-12, rel=0.1)


def test_rail_recharges_through_hold_switch_and_pin(tmp_path):
    # Group 0 falls half a cycle before decision 1, with the hold switch on.
    parameters = {**NETWORK, "hold_ohm": 100.0, "pin_ohm": 200.0, "pin_cap": 2e-12}
    comparisons, rails = model_trace(tmp_path, 0.3, parameters)
    side = 0 if comparisons[0] == 1 else 1
    before = voltages([set(), set()], 0.75, 0.45, VREF)
    solution, system = fall(parameters, [set(), set()], side, 0, before)
    load = 1 / np.linalg.inv(system)[2, 2]
    hold, pin = 1 / 100.0, 1 / 200.0
    rates = np.array([[-hold / load, hold / load], [hold / 2e-12, -(hold + pin) / 2e-12]])
    values, vectors = np.linalg.eig(rates)
    step = vectors @ np.diag(np.exp(values * HALF_CYCLE)) @ np.linalg.inv(vectors)
    expected = VREF + (step @ np.array([solution[2] - VREF, 0.0]))[0]
    # the wake-up's plate steps leave about 20 uV at decision 0
    assert rails[0] == pytest.approx(VREF, abs=5e-5)
    assert rails[1] == pytest.approx(expected, abs=5e-5)
    # the step and its recovery each far beyond the tolerance
    assert VREF - solution[2] > 5e-3
    assert expected - solution[2] > 5e-4


# -----------------------------------------------------------------------------
# Bad parameter files
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("wrong", [{"c_grup3": 1e-15}, {"c_coupling00": 1e-15},
                                   {"c_coupling123": 1e-15}, {"c_rail": -1e-12},
                                   {"hold_ohm": 0.0}])
def test_unknown_or_out_of_range_parameter_fails(tmp_path, wrong):
    with pytest.raises(ModelError):
        model_code(tmp_path, 0.85, {**PARAMETERS, **wrong})


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.parameters"
    path.write_text("c_parasitic forty\n")
    with pytest.raises(ModelError):
        run_model([1.025], [0.175], path, tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        run_model([1.025], [0.175], tmp_path / "absent.parameters", tmp_path)
