"""Detector and pump measurement tests"""

import numpy as np
import pytest

from centerstrobe import pump

CURRENT = 100e-6
PS = 1e-12


def test_zero_charge_lies_where_the_line_crosses_zero():
    print("pump: zero of two points, in both orders")
    offsets = np.array([0.0, 20.0]) * PS
    charges = CURRENT * (offsets - 8 * PS)
    zero, slope = pump.zero_offset(offsets, charges)
    assert zero == pytest.approx(8 * PS, abs=1e-15)
    assert slope == pytest.approx(CURRENT)
    assert pump.zero_offset(offsets[::-1], charges[::-1])[0] == pytest.approx(8 * PS, abs=1e-15)


def test_zero_outside_the_pair_is_extrapolated_and_flagged():
    print("pump: zero beyond the pair")
    offsets = np.array([0.0, 20.0]) * PS
    zero, _ = pump.zero_offset(offsets, CURRENT * (offsets + 12 * PS))
    assert zero == pytest.approx(-12 * PS, abs=1e-15)
    assert not pump.bracketed(offsets, zero)
    assert pump.bracketed(offsets[::-1], 5 * PS)


def test_charge_falling_with_a_later_fb_fails():
    print("pump: reversed sign refused")
    offsets = np.array([0.0, 20.0]) * PS
    with pytest.raises(pump.PumpError):
        pump.zero_offset(offsets, -CURRENT * offsets)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 0.0], [-1e-15, 1e-15]),
    ([0.0, 1e-11, 2e-11], [-1e-15, 0.0, 1e-15]),
    ([0.0, float("nan")], [-1e-15, 1e-15]),
    ([0.0], [1e-15]),
])
def test_garbled_points_fail(offsets, charges):
    print(f"pump: points {offsets} refused")
    with pytest.raises(pump.PumpError):
        pump.zero_offset(offsets, charges)


def test_worst_keeps_the_sign_in_either_order():
    print("pump: worst of unequal offsets")
    assert pump.worst([3.0, -7.0, 5.0]) == -7.0
    assert pump.worst([5.0, -7.0, 3.0]) == -7.0
    assert pump.worst([7.0, -3.0]) == 7.0
    assert pump.worst([-3.0, 7.0]) == 7.0
    with pytest.raises(pump.PumpError):
        pump.worst([])
    with pytest.raises(pump.PumpError):
        pump.worst([1.0, float("inf")])


def pulses(time, starts, width, high=1.2):
    """Trapezoid pulses 10 ps edges, width measured at half height."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + 5 * PS) / (10 * PS), 0, 1)
        fall = np.clip((start + width + 5 * PS - time) / (10 * PS), 0, 1)
        value += high * np.minimum(rise, fall)
    return value


def test_overlap_is_the_time_both_pulses_are_high():
    print("pump: overlap of up and down")
    time = np.linspace(0, 10e-9, 100001)
    up = pulses(time, [1e-9, 6e-9], 200 * PS)
    down = pulses(time, [1.05e-9, 6.05e-9], 200 * PS)
    assert pump.overlap(time, up, down, 0.6, 0, 5e-9) == pytest.approx(150 * PS, abs=0.2 * PS)
    assert pump.overlap(time, down, up, 0.6, 0, 5e-9) == pytest.approx(150 * PS, abs=0.2 * PS)
    assert pump.overlap(time, up, down, 0.6, 0, 10e-9) == pytest.approx(300 * PS, abs=0.4 * PS)


def test_overlap_without_a_pulse_fails():
    print("pump: overlap with a silent down output")
    time = np.linspace(0, 5e-9, 50001)
    with pytest.raises(pump.PumpError):
        pump.overlap(time, pulses(time, [1e-9], 200 * PS), np.zeros_like(time), 0.6, 0, 5e-9)


def charge_with_dead_zone(offsets, half_width):
    return CURRENT * np.sign(offsets) * np.maximum(np.abs(offsets) - half_width, 0)


def test_dead_zone_width_and_gain():
    print("pump: 10 ps dead zone read on a 3 ps grid")
    offsets = np.arange(-12, 13, 3) * PS + 0.5 * PS
    width, gain = pump.dead_zone(offsets, charge_with_dead_zone(offsets - 0.5 * PS, 5 * PS))
    assert width == pytest.approx(12 * PS, abs=1e-15)
    assert gain == pytest.approx(CURRENT)
    width, gain = pump.dead_zone(offsets[::-1], CURRENT * offsets[::-1])
    assert width == 0
    assert gain == pytest.approx(CURRENT)


def test_a_slow_segment_away_from_zero_is_no_dead_zone():
    print("pump: low slope far from zero charge")
    offsets = np.arange(-12, 13, 3) * PS
    charges = CURRENT * offsets
    charges[:2] -= 0.8 * CURRENT * 3 * PS
    width, _ = pump.dead_zone(offsets, charges)
    assert width == 0
    flat = charge_with_dead_zone(offsets, 4 * PS)
    flat[:2] -= 0.8 * CURRENT * 3 * PS
    assert pump.dead_zone(offsets, flat)[0] == pytest.approx(6 * PS, abs=1e-15)


def test_dead_zone_sweep_that_misses_zero_fails():
    print("pump: sweep on one side of zero")
    offsets = np.arange(0, 13, 3) * PS
    with pytest.raises(pump.PumpError):
        pump.dead_zone(offsets, CURRENT * (offsets + 20 * PS))
    with pytest.raises(pump.PumpError):
        pump.dead_zone(offsets[:3], CURRENT * (offsets[:3] - 5 * PS))


def test_harmonics_of_an_uneven_grid():
    print("pump: tune harmonics on coarse, uneven steps")
    period = 5e-9
    steps = np.random.default_rng(1).uniform(20e-12, 60e-12, 600)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    value = 0.7 + 1e-5 * np.cos(2 * np.pi * time / period + 0.3) + 4e-6 * np.sin(6 * np.pi * time / period)
    found = pump.harmonics(time, value, 1e-9, period, 4, 4)
    assert abs(found[0]) == pytest.approx(1e-5, rel=1e-2)
    assert np.angle(found[0] * np.exp(-2j * np.pi * 1e-9 / period)) == pytest.approx(0.3, abs=1e-2)
    assert abs(found[1]) < 1e-7
    assert abs(found[2]) == pytest.approx(4e-6, rel=1e-2)
    assert abs(found[3]) < 1e-7
    with pytest.raises(pump.PumpError):
        pump.harmonics(time, value, 1e-9, period, 5, 3)


def test_phase_peak_falls_with_the_harmonic_order():
    print("pump: phase of 1 mV through 200 MHz/V")
    peaks = pump.phase_peaks(-200e6, [1e-3, 1e-3j, 2e-3], 200e6)
    assert peaks == pytest.approx([1e-3, 0.5e-3, 2e-3 / 3])
    with pytest.raises(pump.PumpError):
        pump.phase_peaks(0.0, [1e-3], 200e6)
    with pytest.raises(pump.PumpError):
        pump.phase_peaks(200e6, [float("nan")], 200e6)


def test_drift_from_the_period_means():
    print("pump: tune drift under a ripple")
    period = 5e-9
    time = np.linspace(0, 20e-9, 20001)
    value = 0.55 + 2e3 * time + 1e-3 * np.sin(2 * np.pi * time / period) ** 3
    assert pump.cycle_drift(time, value, 1e-9, period, 3) == pytest.approx(2e3, rel=1e-4)
    assert pump.cycle_drift(time, value[::-1], 1e-9, period, 3) < 0
    with pytest.raises(pump.PumpError):
        pump.cycle_drift(time, value, 1e-9, period, 1)
