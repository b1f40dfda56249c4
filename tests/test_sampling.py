# Charge per cycle, comparator threshold and edge time tests

import numpy as np
import pytest

from centerstrobe import sampling, waves

PERIOD = 10e-9


def kicks(time, first, second, offset=0.0):
    """Each 10 ns cycle: +first A for 1 ns from 2 ns, then -second A for 1 ns from 6 ns, plus offset A."""
    phase = np.mod(time, PERIOD)
    out = np.where((phase >= 2e-9) & (phase < 3e-9), first, 0.0)
    back = np.where((phase >= 6e-9) & (phase < 7e-9), -second, 0.0)
    return out + back + offset


def test_kick_that_returns_shows_as_swing_and_no_net():
    print("charge per cycle: a 1 fC kick out and back")
    time = np.linspace(0, 5 * PERIOD, 50001)
    swings, nets = sampling.charge_per_cycle(time, kicks(time, 1e-6, 1e-6), np.arange(5) * PERIOD)
    assert swings == pytest.approx(np.full(4, 1e-15), rel=0.01)
    assert nets == pytest.approx(np.zeros(4), abs=1e-17)


def test_net_charge_keeps_its_sign_and_size():
    print("charge per cycle: unequal kicks of both signs")
    time = np.linspace(0, 5 * PERIOD, 50001)
    marks = np.arange(5) * PERIOD
    swings, nets = sampling.charge_per_cycle(time, kicks(time, 2e-6, 1e-6), marks)
    assert swings == pytest.approx(np.full(4, 2e-15), rel=0.01)
    assert nets == pytest.approx(np.full(4, 1e-15), rel=0.01)
    swings, nets = sampling.charge_per_cycle(time, -kicks(time, 2e-6, 1e-6), marks)
    assert swings == pytest.approx(np.full(4, 2e-15), rel=0.01)
    assert nets == pytest.approx(np.full(4, -1e-15), rel=0.01)


def test_each_cycle_is_kept_apart_in_both_orders():
    print("charge per cycle: a large kick before and after a small one")
    time = np.linspace(0, 2 * PERIOD, 20001)
    small = kicks(time, 1e-6, 1e-6)
    large_first = np.where(time < PERIOD, 3 * small, small)
    large_last = np.where(time < PERIOD, small, 3 * small)
    marks = [0.0, PERIOD, 2 * PERIOD]
    assert sampling.charge_per_cycle(time, large_first, marks)[0] == pytest.approx([3e-15, 1e-15], rel=0.01)
    assert sampling.charge_per_cycle(time, large_last, marks)[0] == pytest.approx([1e-15, 3e-15], rel=0.01)


def test_charge_per_cycle_rejects_bad_input():
    print("charge per cycle: garbled and missing input")
    time = np.linspace(0, 2 * PERIOD, 2001)
    current = kicks(time, 1e-6, 1e-6)
    with pytest.raises(waves.WaveformError):
        sampling.charge_per_cycle(time, np.where(time > PERIOD, np.nan, current), [0.0, 2 * PERIOD])
    with pytest.raises(waves.WaveformError):
        sampling.charge_per_cycle(time, current, [0.0])
    with pytest.raises(waves.WaveformError):
        sampling.charge_per_cycle(time, current, [0.0, 3 * PERIOD])
    with pytest.raises(waves.WaveformError):
        sampling.charge_per_cycle(time, current, [PERIOD, 0.0])


def comparator(time, ramp, decisions, threshold, latency):
    """Output that takes ramp > threshold at each decision and shows it latency later."""
    output = np.zeros(time.size)
    for moment in decisions:
        above = np.interp(moment, time, ramp) > threshold
        output[time >= moment + latency] = 1.0 if above else 0.0
    return output


def test_threshold_of_a_rising_and_a_falling_ramp():
    print("ramp thresholds: up and down through 0.35 V")
    time = np.linspace(0, 2e-6, 200001)
    ramp = np.where(time < 1e-6, 0.30 + 0.1 * time / 1e-6, 0.40 - 0.1 * (time - 1e-6) / 1e-6)
    decisions = np.arange(1, 200) * PERIOD + 5e-9
    output = comparator(time, ramp, decisions, 0.35, 5.3e-9)
    changes, thresholds, directions = sampling.ramp_thresholds(time, ramp, output, decisions, 0.5, 5e-9)
    assert list(directions) == [1, -1]
    assert thresholds == pytest.approx([0.35, 0.35], abs=0.6e-3)
    assert changes[0] == pytest.approx(0.5e-6, abs=2 * PERIOD)


def test_threshold_of_an_inverted_output_is_found_with_its_direction():
    print("ramp thresholds: inverted output at 0.80 V")
    time = np.linspace(0, 1e-6, 100001)
    ramp = 0.75 + 0.1 * time / 1e-6
    decisions = np.arange(1, 100) * PERIOD + 5e-9
    output = 1.0 - comparator(time, ramp, decisions, 0.80, 5.3e-9)
    _, thresholds, directions = sampling.ramp_thresholds(time, ramp, output, decisions, 0.5, 5e-9)
    assert list(directions) == [-1]
    assert thresholds[0] == pytest.approx(0.80, abs=0.6e-3)


def test_ramp_thresholds_reject_bad_input():
    print("ramp thresholds: too few decisions and garbled input")
    time = np.linspace(0, 1e-6, 10001)
    ramp = 0.3 + 0.1 * time / 1e-6
    decisions = np.arange(1, 100) * PERIOD
    output = comparator(time, ramp, decisions, 0.35, 3e-9)
    with pytest.raises(waves.WaveformError):
        sampling.ramp_thresholds(time, ramp, output, decisions[:1], 0.5, 5e-9)
    with pytest.raises(waves.WaveformError):
        sampling.ramp_thresholds(time, ramp, output, decisions[::-1], 0.5, 5e-9)
    with pytest.raises(waves.WaveformError):
        sampling.ramp_thresholds(time, ramp[:-1], output, decisions, 0.5, 5e-9)
    with pytest.raises(waves.WaveformError):
        sampling.ramp_thresholds(time, ramp, np.where(time > 0.5e-6, np.nan, output), decisions, 0.5, 5e-9)
    with pytest.raises(waves.WaveformError):
        sampling.ramp_thresholds(time, ramp, output, decisions[decisions > 0.55e-6], 0.5, 5e-9)


def trapezoid(time, rise, fall):
    """0 to 1 V pulse: rises from 1 ns over rise, falls from 3 ns over fall, every 5 ns."""
    phase = np.mod(time, 5e-9)
    up = np.clip((phase - 1e-9) / rise, 0, 1)
    down = np.clip((phase - 3e-9) / fall, 0, 1)
    return up - down


def test_transition_times_keep_rise_and_fall_apart():
    print("transition times: 50 ps rise and 100 ps fall")
    time = np.linspace(0, 20e-9, 200001)
    value = trapezoid(time, 50e-12, 100e-12)
    assert sampling.transition_times(time, value, 0.1, 0.9, "rise") == pytest.approx(np.full(4, 40e-12), abs=0.2e-12)
    assert sampling.transition_times(time, value, 0.1, 0.9, "fall") == pytest.approx(np.full(4, 80e-12), abs=0.2e-12)
    assert sampling.transition_times(time, value, 0.2, 0.8, "fall") == pytest.approx(np.full(4, 60e-12), abs=0.2e-12)


def test_transition_times_reject_runts_and_bad_levels():
    print("transition times: a runt, swapped levels and no edge")
    time = np.linspace(0, 20e-9, 200001)
    value = trapezoid(time, 50e-12, 100e-12)
    runt = np.where((time > 10e-9) & (time < 15e-9), 0.5 * value, value)
    with pytest.raises(waves.WaveformError):
        sampling.transition_times(time, runt, 0.1, 0.9, "rise")
    with pytest.raises(waves.WaveformError):
        sampling.transition_times(time, value, 0.9, 0.1, "rise")
    with pytest.raises(waves.WaveformError):
        sampling.transition_times(time, value, 0.1, 0.9, "up")
    with pytest.raises(waves.WaveformError):
        sampling.transition_times(time, np.zeros(time.size), 0.1, 0.9, "rise")
