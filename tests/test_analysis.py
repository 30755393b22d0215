import math

import numpy as np
import pytest

from stcells import analysis, tech
from stcells.analysis import AnalysisError, Schmitt
from stcells.studies import low_supply, slope_factor

EQUAL = Schmitt.symmetric(1.0, 1.0)  # I0 = I1 = I2, slope 1, the thesis's examples


# SOLVER ON KNOWN ANSWERS

# Appendix B's roots of the quartic at 150 mV and 60 mV, which the thesis gives to 1 mV
@pytest.mark.parametrize("vdd, vi, expected", [
    (0.150, 0.060, [0.148]),
    (0.150, 0.075, [0.005, 0.075, 0.144]),
    (0.150, 0.085, [0.002]),
    (0.060, 0.020, [0.050]),
    (0.060, 0.030, [0.030]),
    (0.060, 0.040, [0.010]),
])
def test_outputs_match_the_quartic_roots(vdd, vi, expected):
    found = analysis.outputs(EQUAL, vi, vdd)
    assert len(found) == len(expected)
    assert np.allclose(found, expected, atol=0.0011)


def test_symmetric_cell_centres_at_half_supply():
    assert analysis.centre(EQUAL, 0.060) == pytest.approx(0.030, abs=1e-9)
    low, high = analysis.trip_points(EQUAL, 0.150)
    assert (low + high) / 2 == pytest.approx(0.075, abs=1e-6)


def test_internal_nodes_solve_the_sum_at_each_node():
    vi, vo, vdd = 0.05, 0.09, 0.15
    vx, vy = analysis.internal_nodes(EQUAL, vi, vo, vdd)
    ut = analysis.UT

    def current(gate, source, drain):
        return math.exp(gate / ut) * (math.exp(-source / ut) - math.exp(-drain / ut))

    assert current(vi, 0, vx) == pytest.approx(current(vi, vx, vo) + current(vo, vx, vdd), rel=1e-9)
    assert current(vdd - vi, 0, vdd - vy) == pytest.approx(
        current(vdd - vi, vdd - vy, vdd - vo) + current(vdd - vo, vdd - vy, vdd), rel=1e-9)


def test_open_series_device_is_refused():
    with pytest.raises(AnalysisError, match="above 0"):
        Schmitt(1, 0, 1, 1, 1, 1)


def test_curve_that_misses_half_supply_fails():
    lopsided = Schmitt(1e6, 1e6, 1e6, 1, 1, 1)
    with pytest.raises(AnalysisError, match="does not reach VDD/2"):
        analysis.gain(lopsided, 0.05)


# THE THESIS'S FIGURES AT SLOPE 1

def test_least_hysteresis_supply_is_74_8_mv():
    assert round(analysis.least_hysteresis_supply() * 1e3, 1) == 74.8


def test_unity_gain_supplies_are_31_5_and_35_9_mv():
    assert round(analysis.st_unity_supply_closed() * 1e3, 1) == 31.5
    assert round(analysis.inverter_unity_supply() * 1e3, 1) == 35.9
    supply, feedback = analysis.least_unity_supply()
    assert supply == pytest.approx(analysis.st_unity_supply_closed(), abs=1e-7)
    assert feedback == pytest.approx(1 / 3, abs=1e-3)


def test_inverter_gain_is_the_feedback_free_cell():
    vdd, slope = 0.05, 1.3
    w = math.exp(-vdd / (2 * analysis.UT))
    assert analysis.midpoint_gain(vdd, 0.4, 0.0, slope) == pytest.approx(-(1 - w) / (slope * w), rel=1e-12)
    assert analysis.midpoint_gain(analysis.inverter_unity_supply(slope), 0.0, 0.0, slope) == pytest.approx(-1)


# CLOSED FORMS AGAINST THE SOLVER

@pytest.mark.parametrize("series, feedback, slope", [(1.0, 1.0, 1.0), (1e-6, 1.0, 1.0), (1.0, 1.0, 1.3), (0.5, 0.3, 1.2)])
def test_hysteresis_supply_is_where_the_branches_part(series, feedback, slope):
    cell = Schmitt.symmetric(series, feedback, slope)
    closed = analysis.hysteresis_supply(series, feedback, slope)
    assert analysis.first_separation(cell, 0.03, 0.3) == pytest.approx(closed, abs=2e-6)


@pytest.mark.parametrize("vdd, series, feedback, slope", [(0.06, 0.5, 0.7, 1.3), (0.1, 1.0, 1.0, 1.0), (0.04, 0.0, 0.3, 1.0)])
def test_midpoint_gain_matches_the_curve(vdd, series, feedback, slope):
    cell = Schmitt.symmetric(max(series, 1e-9), feedback, slope)
    assert analysis.gain(cell, vdd) == pytest.approx(analysis.midpoint_gain(vdd, series, feedback, slope), rel=1e-3)


def test_hysteresis_just_either_side_of_its_supply():
    supply = analysis.hysteresis_supply(1.0, 1.0)
    assert analysis.trip_points(EQUAL, supply - 5e-5) is None
    assert analysis.trip_points(EQUAL, supply + 5e-5) is not None


def test_separation_search_needs_its_bracket():
    with pytest.raises(AnalysisError, match="no hysteresis at the search's top"):
        analysis.first_separation(EQUAL, 0.03, 0.08)
    with pytest.raises(AnalysisError, match="already at the search's bottom"):
        analysis.first_separation(EQUAL, 0.09, 0.2)


def test_cell_without_feedback_has_no_hysteresis_supply():
    with pytest.raises(AnalysisError, match="without feedback"):
        analysis.hysteresis_supply(1.0, 0.0)


# OPTIMUM RATIOS

@pytest.mark.parametrize("vdd", [0.03, 0.04, 0.05, 0.06, 0.07])
def test_optimum_feedback_is_the_greatest_gain(vdd):
    feedback, _ = analysis.greatest_gain_feedback(vdd)
    assert analysis.optimum_feedback(vdd) == pytest.approx(feedback, abs=1e-4)


def test_greatest_gain_pick_in_both_orders():
    tried = [0.2, 0.6, 1.0]
    forward = analysis.greatest_gain_feedback(0.06, feedbacks=tried)
    backward = analysis.greatest_gain_feedback(0.06, feedbacks=tried[::-1])
    assert forward == backward
    assert forward[0] == 0.6


def test_least_unity_supply_pick_in_both_orders():
    tried = [0.1, 1 / 3, 0.8]
    forward = analysis.least_unity_supply(feedbacks=tried)
    backward = analysis.least_unity_supply(feedbacks=tried[::-1])
    assert forward == backward
    assert forward[1] == pytest.approx(1 / 3)


def test_no_inverting_ratio_fails():
    with pytest.raises(AnalysisError, match="no inverting ratio"):
        analysis.greatest_gain_feedback(0.2, feedbacks=[2.0, 3.0])


# HYSTERESIS WIDTH

def test_width_estimate_by_hand():
    offset = analysis.UT * math.log(3)
    assert analysis.hysteresis_width_estimate(1.0, 1.0, 1.0) == pytest.approx((1.0 - 2 * offset) / 4)


def test_width_estimate_near_the_solver_at_high_feedback():
    cell = Schmitt.symmetric(1.0, 3.0)
    low, high = analysis.trip_points(cell, 0.3)
    assert analysis.hysteresis_width_estimate(0.3, 1.0, 3.0) == pytest.approx(high - low, rel=0.02)


# TABLE III

@pytest.mark.parametrize("vdd, ratio", [
    pytest.param(vdd, ratio, marks=pytest.mark.xfail(strict=True, reason="listed miss: todo:analysis:table_iii"))
    if vdd >= 0.04 else (vdd, ratio) for vdd, ratio, _ in analysis.TABLE_III])
def test_optimum_ratio_as_table_iii_gives_it(vdd, ratio):
    assert round(analysis.optimum_feedback(vdd), analysis.RATIO_DIGITS) == ratio


def test_table_iii_gap_just_past_the_third_decimal():
    rows = [(0.05, 0.577, 0.57749, 0, -2.7, -2.7, -2.7), (0.04, 0.438, 0.43851, 0, -1.5, -1.5, -1.5)]
    assert analysis.table_iii_gaps(rows) == [(0.04, 0.438, 0.43851)]


# THE CELL'S MODEL AND THE RECORD

def fitted(device, n, current, op_n=None):
    return slope_factor.Result(device, slope_factor.Fit(n, -0.3, 0.0, 301, 0.001, current), -0.15, op_n or n)


def test_cell_model_scales_each_strength_by_its_width():
    nfet, pfet = slope_factor.DEVICES
    fits = {tech.NFET: fitted(nfet, 1.46, 1e-13), tech.PFET: fitted(pfet, 1.41, 3e-13)}
    model = analysis.cell_model(fits)
    assert (model.n0, model.n1) == (pytest.approx(1e-13), pytest.approx(1e-13))
    assert model.n2 == pytest.approx(1e-13 * 0.42 / 0.51)
    assert model.p2 == pytest.approx(3e-13 * 0.59 / 0.42)
    assert (model.slope_n, model.slope_p) == (1.46, 1.41)


def test_slope_miss_is_a_problem():
    nfet, pfet = slope_factor.DEVICES
    fits = {tech.NFET: fitted(nfet, 1.46, 1e-13), tech.PFET: fitted(pfet, 1.41, 3e-13, op_n=1.41 * 1.031)}
    study = low_supply.Study({}, {}, None, 1.0, 1)
    found = analysis.problems(fits, study)
    assert any(line.startswith(tech.PFET) and "beyond 3%" in line for line in found)
    assert not any(line.startswith(tech.NFET) for line in found)


def test_notes_leave_out_what_did_not_run():
    assert analysis.cell_notes(low_supply.Study({}, {}, None, 1.0, 1), (0.1, 0.05)) == []
