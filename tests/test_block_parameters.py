# =============================================================================
# test_block_parameters.py  Tests of the block-figure readers
# =============================================================================

from itertools import combinations

import numpy as np
import pytest

from model.block_parameters import (FRAME, PERIOD, RAISED_SETS, BlockError, bottom_network,
                                    compare_clock, decision_time, figures, hold_figures,
                                    input_waveforms, plate_waveforms, rail_difference, rail_runs,
                                    rail_trace, rows, sampling_fit, threshold)

VDD = 1.2


def ramp(flip_volts, start=-5e-3, step=0.25e-3, count=40, rising=True):
    steps = []
    for index in range(count):
        volts = start + index * step
        high = volts > flip_volts if rising else volts < flip_volts
        steps.append((volts, VDD if high else 0.0))
    return steps


# -----------------------------------------------------------------------------
# Comparator threshold
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("flip", [-2.1e-3, 0.4e-3, 3.3e-3])
def test_threshold_lies_within_half_a_step(flip):
    assert threshold(ramp(flip), VDD) == pytest.approx(flip, abs=0.125e-3)


def test_threshold_keeps_its_sign():
    assert threshold(ramp(-1.2e-3), VDD) < 0 < threshold(ramp(1.2e-3), VDD)


def test_q_falling_over_the_ramp_fails():
    with pytest.raises(BlockError):
        threshold(ramp(0.0, rising=False), VDD)


def test_no_flip_or_two_flips_fail():
    with pytest.raises(BlockError):
        threshold(ramp(1.0), VDD)
    steps = ramp(0.0)
    steps[5] = (steps[5][0], VDD)
    with pytest.raises(BlockError):
        threshold(steps, VDD)


def test_q_between_levels_fails():
    steps = ramp(0.0)
    steps[3] = (steps[3][0], 0.6)
    with pytest.raises(BlockError):
        threshold(steps, VDD)


def test_empty_ramp_fails():
    with pytest.raises(BlockError):
        threshold([], VDD)


# -----------------------------------------------------------------------------
# Log figures and clock
# -----------------------------------------------------------------------------
def test_figures_are_read_and_garbled_ones_fail():
    assert figures("total_ff = 2287.88\nnoise\nrail_ff = 4.37\n") == {"total_ff": 2287.88, "rail_ff": 4.37}
    with pytest.raises(BlockError):
        figures("total_ff = nanx\n")


def test_compare_clock_has_eleven_pulses_a_conversion():
    points = compare_clock(conversions=2).split()
    assert len(points) == 2 + 2 * 4 * 11 * 2
    times = [float(value[:-1]) for value in points[2::2]]
    assert times[0] == pytest.approx((10 + 4 * 20 / 3 + 0.4), abs=1e-3)
    assert times == sorted(times)


def test_rows_read_their_fields_and_garbled_ones_fail():
    assert rows("step_fc 1 2.5 -3\nother 1\n", "step_fc", 3) == [[1.0, 2.5, -3.0]]
    with pytest.raises(BlockError):
        rows("step_fc 1 2.5\n", "step_fc", 3)
    with pytest.raises(BlockError):
        rows("step_fc 1 x 3\n", "step_fc", 3)


# -----------------------------------------------------------------------------
# Bottom-plate network
# -----------------------------------------------------------------------------
# A made-up side: every plate to the top, ground and rail, and each pair of
# plates coupled by its own value.
VREF = 0.9
GROUPS = [units * 4.4e-15 for units in (240, 128, 64, 40, 16, 8, 8, 4, 2, 1)]
GROUND = [(20 + 3 * index) * 1e-15 for index in range(10)]
BOTTOM_RAIL = [(2 + index) * 1e-15 for index in range(10)]
COUPLING = np.array([[0.0 if first == second else (first + second + 1) * 2e-15
                      for second in range(10)] for first in range(10)])
DUMMY = 4.4e-15
RAIL = 150e-15


def cut_of(raised):
    """Rail's capacitance to all nodes outside it, the raised plates with it."""
    lowered = [index for index in range(10) if index not in raised]
    return (RAIL + DUMMY + sum(GROUPS[index] + GROUND[index] for index in raised)
            + sum(BOTTOM_RAIL[index] for index in lowered)
            + sum(COUPLING[first, second] for first in raised for second in lowered))


def network_inputs():
    cut = {raised: cut_of(raised) for raised in RAISED_SETS}
    falls = [VREF * (BOTTOM_RAIL[index] + COUPLING[index, index + 1:].sum()) for index in range(10)]
    return cut, falls


def test_bottom_network_recovers_every_capacitance():
    cut, falls = network_inputs()
    network = bottom_network(cut, falls, GROUPS, DUMMY, VREF)
    assert network["coupling"] == pytest.approx(COUPLING, abs=1e-19)
    assert network["bottom_rail"] == pytest.approx(BOTTOM_RAIL, abs=1e-19)
    assert network["ground"] == pytest.approx(GROUND, abs=1e-19)
    assert network["rail"] == pytest.approx(RAIL, abs=1e-19)


def test_bottom_network_with_missing_runs_or_falls_fails():
    cut, falls = network_inputs()
    del cut[(2, 5)]
    with pytest.raises(BlockError):
        bottom_network(cut, falls, GROUPS, DUMMY, VREF)
    cut, falls = network_inputs()
    with pytest.raises(BlockError):
        bottom_network(cut, falls[:9], GROUPS, DUMMY, VREF)


def test_bottom_network_with_a_swapped_pair_sign_fails():
    cut, falls = network_inputs()
    cut[(0, 1)] = cut[(0,)] + cut[(1,)] - cut[()] + 2 * COUPLING[0, 1]
    with pytest.raises(BlockError):
        bottom_network(cut, falls, GROUPS, DUMMY, VREF)


def test_rail_runs_raise_each_set_once():
    text = rail_runs()
    assert text.count("ac lin") == 1 + 10 + 45 == len(RAISED_SETS)
    run = text.split("rail_ff_3_7 = ")[0].split("reset")[-2]
    assert "alterparam dp3 = 0" in run and "alterparam dp7 = 0" in run
    assert run.count("= 1") == 8


# -----------------------------------------------------------------------------
# Reference hold and comparator figures
# -----------------------------------------------------------------------------
HOLD = {"hold_ohm": 24.6, "rail_pf": 255.9, "hold_open_fc": 86.8, "hold_close_fc": -86.7}


def test_hold_figures_in_si_units_keep_their_signs():
    assert hold_figures(HOLD) == {"ohms": 24.6, "farads": pytest.approx(255.9e-12),
                                  "opening": pytest.approx(86.8e-15),
                                  "closing": pytest.approx(-86.7e-15)}


@pytest.mark.parametrize("wrong", [{"hold_ohm": -24.6}, {"rail_pf": 255.9e3},
                                   {"hold_open_fc": 8.68e4}])
def test_hold_figures_missing_or_out_of_range_fail(wrong):
    with pytest.raises(BlockError):
        hold_figures({name: value for name, value in HOLD.items() if name != "hold_close_fc"})
    with pytest.raises(BlockError):
        hold_figures({**HOLD, **wrong})


def test_decision_time_within_the_high_half():
    assert decision_time({"decide_ns": 1.385}) == 1.385
    for wrong in ({}, {"decide_ns": -1.385}, {"decide_ns": 3.5}):
        with pytest.raises(BlockError):
            decision_time(wrong)


# -----------------------------------------------------------------------------
# Sampling gain
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [-1.5e-3, 2e-3])
def test_sampling_fit_recovers_gain_and_offset(offset):
    inputs = [-0.85, -0.6, -0.3, 0.0, 0.3, 0.6, 0.85]
    fit = sampling_fit([(volts, 0.99846 * volts + offset) for volts in inputs])
    assert fit["gain"] == pytest.approx(0.99846, abs=1e-9)
    assert fit["offset"] == pytest.approx(offset, abs=1e-9)
    assert fit["residual"] < 1e-9


def test_sampling_fit_of_too_few_or_garbled_levels_fails():
    with pytest.raises(BlockError):
        sampling_fit([(-0.85, -0.85), (0.85, 0.85)])
    with pytest.raises(BlockError):
        sampling_fit([(-0.85, -0.85), (0.0, float("nan")), (0.85, 0.85)])
    with pytest.raises(BlockError):
        sampling_fit([(-0.85, 0.425), (0.0, 0.0), (0.85, -0.425)])


def test_input_waveforms_step_after_each_sampling_instant():
    positive, negative = input_waveforms([0.0, 0.8, -0.4])
    times = [float(value[:-1]) for value in positive.split()[0::2]]
    levels = [float(value) for value in positive.split()[1::2]]
    assert levels == [0.6, 0.6, 1.0, 1.0, 0.4]
    assert times[1] == pytest.approx((10e-9 + 3.5 * PERIOD + 0.4e-9 + 10e-9) * 1e9, abs=1e-3)
    assert times[3] - times[1] == pytest.approx(FRAME * 1e9, abs=1e-3)
    assert [float(value) for value in negative.split()[1::2]] == [0.6, 0.6, 0.2, 0.2, 0.8]


# -----------------------------------------------------------------------------
# Rail check
# -----------------------------------------------------------------------------
def test_plate_waveforms_lower_the_side_that_each_decision_names():
    decisions = [[1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0], [0] * 11]
    waves = plate_waveforms(decisions)
    assert waves["@DN1@"].split()[5] == "{vdd}"
    fall = float(waves["@DP0@"].split()[2][:-1])
    assert fall == pytest.approx((10e-9 + 0.4e-9 + 4.5 * PERIOD) * 1e9, abs=1e-3)
    assert waves["@DP1@"] == "0.0000n 0"
    assert waves["@DN0@"].count("{vdd}") == 2
    assert len(waves) == 20


def test_rail_trace_reads_each_decision_and_missing_ones_fail(tmp_path):
    path = tmp_path / "rail.rail"
    lines = [f"{conversion} {decision} {decision % 2} {0.88 + decision * 1e-4:.7f}"
             for conversion in range(2) for decision in range(11)]
    path.write_text("\n".join(lines) + "\n")
    decisions, rails = rail_trace(path, 2)
    assert decisions[1][3] == 1 and rails[1][10] == pytest.approx(0.881)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BlockError):
        rail_trace(path, 2)
    path.write_text("0 0 1 nan-ish\n")
    with pytest.raises(BlockError):
        rail_trace(path, 1)
    with pytest.raises(BlockError):
        rail_trace(tmp_path / "absent.rail", 1)


def test_rail_difference_reads_decisions_3_to_10_alone():
    block = [[0.88] * 11]
    model = [[0.88] * 11]
    model[0][2] = 0.87
    model[0][7] = 0.8815
    assert rail_difference(model, block) == pytest.approx(1.5e-3)
    with pytest.raises(BlockError):
        rail_difference(model, block * 2)
    with pytest.raises(BlockError):
        rail_difference([], [])

