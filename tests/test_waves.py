# Waveform measurement tests

import numpy as np
import pytest

from centerstrobe import waves


def square(time, period, delay=0.0, rise=10e-12):
    """A 0..1 square wave with linear edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    high = period / 2
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high) / rise, 0, 1)
    return up - down


def test_crossings_find_rising_and_falling_edges_apart():
    time = np.linspace(0, 10e-9, 20001)
    value = square(time, 1e-9, delay=0.2e-9)
    rising = waves.crossings(time, value, 0.5, "rise")
    falling = waves.crossings(time, value, 0.5, "fall")
    assert rising[:3] == pytest.approx([0.205e-9, 1.205e-9, 2.205e-9], abs=1e-15)
    assert falling[:3] == pytest.approx([0.705e-9, 1.705e-9, 2.705e-9], abs=1e-15)
    assert waves.crossings(time, value, 0.5, "both").size == rising.size + falling.size


def test_crossings_reject_unknown_edge_and_bad_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waves.WaveformError):
        waves.crossings(time, time, 0.5, "up")
    with pytest.raises(waves.WaveformError):
        waves.crossings(time, time[:-1], 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(time, np.where(time > 0.5, np.nan, time), 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(time[::-1], time, 0.5)


def test_differential_crossings_follow_the_sign_of_the_difference():
    time = np.linspace(0, 2e-9, 4001)
    plus = 0.6 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    minus = 0.6 - 0.3 * np.sin(2 * np.pi * 1e9 * time)
    rising = waves.differential_crossings(time, plus, minus, "rise")
    falling = waves.differential_crossings(time, minus, plus, "rise")
    assert rising[0] == pytest.approx(1e-9, abs=1e-14)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_frequency_of_known_edges_and_windows():
    edges = np.arange(100) / 6.4e9 + 3e-12
    assert waves.frequency(edges) == pytest.approx(6.4e9, rel=1e-9)
    assert waves.frequency(edges[::2]) == pytest.approx(3.2e9, rel=1e-9)
    assert waves.frequency(edges, start=edges[50]) == pytest.approx(6.4e9, rel=1e-9)
    with pytest.raises(waves.WaveformError):
        waves.frequency(edges[:2])
    with pytest.raises(waves.WaveformError):
        waves.frequency(edges, start=1.0)


def test_offsets_carry_the_sign_of_a_late_feedback():
    reference = np.arange(10) * 5e-9
    late = reference + 40e-12
    early = reference - 25e-12
    _, offsets = waves.nearest_offsets(reference, late)
    assert offsets == pytest.approx(np.full(10, 40e-12))
    _, offsets = waves.nearest_offsets(reference, early)
    assert offsets == pytest.approx(np.full(10, -25e-12))


def test_worst_phase_error_in_both_orders():
    reference = np.arange(30) * 5e-9
    small_then_large = reference + np.where(np.arange(30) < 20, 10e-12, -45e-12)
    large_then_small = reference + np.where(np.arange(30) < 20, -45e-12, 10e-12)
    assert waves.worst_phase_error(reference, small_then_large, 20) == pytest.approx(45e-12)
    assert waves.worst_phase_error(reference, large_then_small, 20) == pytest.approx(45e-12)
    assert waves.worst_phase_error(reference, large_then_small, 10) == pytest.approx(10e-12)


def test_worst_phase_error_needs_a_partner_for_every_edge():
    reference = np.arange(30) * 5e-9
    feedback = reference[:25] + 5e-12
    with pytest.raises(waves.WaveformError):
        waves.worst_phase_error(reference, feedback, 20)
    with pytest.raises(waves.WaveformError):
        waves.worst_phase_error(reference[:10], reference, 20)


def test_counts_between_marks():
    marks = np.arange(11) * 5e-9
    edges = np.arange(320) * 5e-9 / 32 + 1e-12
    assert list(waves.counts_between(marks, edges)) == [32] * 10
    assert list(waves.counts_between(marks, edges[::2])) == [16] * 10
    with pytest.raises(waves.WaveformError):
        waves.counts_between(marks[::-1], edges)
    with pytest.raises(waves.WaveformError):
        waves.counts_between(marks[:1], edges)


def test_charge_of_a_pulse_and_its_sign():
    time = np.linspace(0, 10e-9, 10001)
    pulse = np.where((time >= 2e-9) & (time < 2.05e-9), 100e-6, 0.0)
    assert waves.charge(time, pulse, 1e-9, 5e-9) == pytest.approx(5e-15, rel=0.01)
    assert waves.charge(time, -pulse, 1e-9, 5e-9) == pytest.approx(-5e-15, rel=0.01)
    assert waves.average(time, np.full(time.size, 2.0), 1e-9, 9e-9) == pytest.approx(2.0)
    with pytest.raises(waves.WaveformError):
        waves.charge(time, pulse, 5e-9, 20e-9)
