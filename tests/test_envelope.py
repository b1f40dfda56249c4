# Envelope and settling tests

import numpy as np
import pytest

from centerstrobe import envelope

FREQUENCY = 1e9
TAU = 20e-9


def growing(sign=1.0):
    time = np.linspace(0, 200e-9, 200001)
    amplitude = 0.5 * (1 - np.exp(-time / TAU))
    return time, sign * amplitude * np.sin(2 * np.pi * FREQUENCY * time)


def test_peaks_of_a_steady_sine():
    time = np.linspace(0, 20e-9, 20001)
    times, peaks = envelope.half_cycle_peaks(time, 0.4 * np.sin(2 * np.pi * FREQUENCY * time + 0.3))
    assert peaks == pytest.approx(0.4, rel=1e-3)
    assert times.size == pytest.approx(40, abs=1)
    assert np.diff(times) == pytest.approx(0.5e-9, rel=1e-2)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_growth_reaches_ninety_percent_at_tau_ln10(sign):
    time, value = growing(sign)
    times, peaks = envelope.half_cycle_peaks(time, value)
    final = envelope.final_level(times, peaks, 40e-9, 0.01)
    assert final == pytest.approx(0.5, rel=2e-3)
    held = envelope.held_from(times, peaks, 0.9 * final, 0.0)
    assert held == pytest.approx(TAU * np.log(10), abs=0.6 / FREQUENCY)


def test_unsettled_end_raises():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(envelope.EnvelopeError):
        envelope.final_level(time, time / 100e-9, 20e-9, 0.02)


def test_held_from_takes_the_last_dip():
    time = np.arange(8.0)
    assert envelope.held_from(time, [0, 1, 0.2, 1, 1, 1, 1, 1], 0.9, 0) == 3
    assert envelope.held_from(time, [0, 1, 1, 1, 1, 0.2, 1, 1], 0.9, 0) == 6


def test_held_from_ignores_dips_before_start():
    time = np.arange(8.0)
    assert envelope.held_from(time, [0, 0, 1, 0, 1, 1, 1, 1], 0.9, 4) == 4


def test_value_below_level_at_the_end_raises():
    with pytest.raises(envelope.EnvelopeError):
        envelope.held_from(np.arange(4.0), [1, 1, 1, 0.5], 0.9, 0)


@pytest.mark.parametrize("value", [
    [0.0, 1.0, np.nan, 1.0],
    [0.0, 1.0, 1.0],
])
def test_garbled_input_raises(value):
    with pytest.raises(envelope.EnvelopeError):
        envelope.held_from(np.arange(4.0), value, 0.9, 0)


def test_flat_waveform_has_no_envelope():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(envelope.EnvelopeError):
        envelope.half_cycle_peaks(time, np.full(time.size, 0.2))


def test_time_running_backwards_raises():
    time = np.array([0.0, 2.0, 1.0, 3.0, 4.0])
    with pytest.raises(envelope.EnvelopeError):
        envelope.half_cycle_peaks(time, np.array([1.0, -1.0, 1.0, -1.0, 1.0]))
