"""Calibration hold arithmetic tests"""

import math

import pytest

from model import hold


def test_rising_drift_leaves_at_the_high_edge():
    print("hold: 0.60 V at -40 C rising to 0.90 V at 125 C meets 0.80 V two thirds of the way")
    assert hold.drift_span(-40, 125, 0.60, 0.90) == pytest.approx(110.0, abs=1e-9)


def test_falling_drift_leaves_at_the_low_edge():
    print("hold: 0.50 V at 125 C falling to 0.20 V at -40 C meets 0.35 V half way")
    assert hold.drift_span(125, -40, 0.50, 0.20) == pytest.approx(82.5, abs=1e-9)


def test_a_drift_inside_the_window_holds_the_whole_range():
    print("hold: 0.55 to 0.75 V stays inside")
    assert hold.drift_span(-40, 125, 0.55, 0.75) == 165.0
    assert hold.drift_span(125, -40, 0.79, 0.36) == 165.0


def test_a_lock_point_outside_at_the_calibration_holds_nothing():
    print("hold: calibrated at 0.82 V")
    assert hold.drift_span(-40, 125, 0.82, 0.70) == 0.0


def test_the_tune_window_gives_a_longer_span_than_the_monitor():
    print("hold: 0.60 to 0.90 V against 0.30 to 0.85 V")
    assert hold.drift_span(-40, 125, 0.60, 0.90, 0.30, 0.85) == pytest.approx(165 * 0.25 / 0.30, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_case_is_picked_in_either_order(order):
    print(f"hold: cases in order {order}")
    short = hold.Case(1.14, -40, 125, 0.60, 0.90)
    whole = hold.Case(1.26, 125, -40, 0.58, 0.45)
    cases = [(short, whole)[k] for k in order]
    span, case = hold.calibration_hold(cases)
    assert span == pytest.approx(110.0, abs=1e-9)
    assert case is short


@pytest.mark.parametrize("values", [
    (-40, 125, float("nan"), 0.7),
    (-40, 125, 0.6, math.inf),
    (-40, -40, 0.6, 0.7),
    (-40, 125, "0.6", 0.7),
    (-40, 125, None, 0.7),
])
def test_garbled_cases_fail(values):
    print(f"hold: {values} refused")
    with pytest.raises(hold.HoldError):
        hold.drift_span(*values)


def test_an_empty_window_fails():
    print("hold: window from 0.80 to 0.35 V")
    with pytest.raises(hold.HoldError):
        hold.drift_span(-40, 125, 0.6, 0.7, 0.80, 0.35)


def test_no_case_fails():
    print("hold: no cases")
    with pytest.raises(hold.HoldError):
        hold.calibration_hold([])
    with pytest.raises(hold.HoldError):
        hold.calibration_hold([(1.14, -40, 125, 0.6, 0.7)])
