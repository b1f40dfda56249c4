"""PPV extraction tests"""

import numpy as np
import pytest

from centerstrobe import ppv

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY
TRUE = ppv.Ppv(FREQUENCY, 170e6, np.array([60e6, 20e6, 0.0]), np.array([-40e6, 10e6, 0.0]))
SPACING = 30


def oscillator(sensitivity, centres, width, height, cycles):
    """Crossing times of an oscillator whose phase obeys d(phase)/dt = f + sensitivity(phase) * u."""
    coarse = np.arange(0, cycles * PERIOD, PERIOD / 4)
    fine = np.concatenate([np.linspace(c - width / 2, c + width / 2, 201) for c in centres])
    time = np.unique(np.concatenate([coarse, fine]))

    # integrate by fourth-order Runge-Kutta
    def rate(t, phase):
        nearest = centres[min(np.searchsorted(centres, t), centres.size - 1)]
        nearest = min(nearest, centres[max(np.searchsorted(centres, t) - 1, 0)], key=lambda c: abs(c - t))
        drive = height * max(1 - 2 * abs(t - nearest) / width, 0.0)
        return FREQUENCY + sensitivity(phase) * drive if drive else FREQUENCY

    phase = np.zeros(time.size)
    for k in range(time.size - 1):
        t, h, p = time[k], time[k + 1] - time[k], phase[k]
        k1 = rate(t, p)
        k2 = rate(t + h / 2, p + h / 2 * k1)
        k3 = rate(t + h / 2, p + h / 2 * k2)
        k4 = rate(t + h, p + h * k3)
        phase[k + 1] = p + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


def run(width, height, count=31, deconvolve=True, harmonics=3):
    kicks = ppv.kick_times(20 * PERIOD + 0.3 * PERIOD, PERIOD, count, SPACING)
    crossings = oscillator(TRUE, kicks, width, height, SPACING * (count + 2))
    pulse_time = np.linspace(-width / 2, width / 2, 401)
    pulse = (pulse_time, 1 - 2 * np.abs(pulse_time) / width)
    area = height * width / 2
    return ppv.extract(crossings, kicks, area, guard=width, settle=width + 2 * PERIOD,
                       span=10 * PERIOD, harmonics=harmonics, pulse=pulse if deconvolve else None)


def assert_matches(found, tolerance):
    grid = np.linspace(0, 1, 200, endpoint=False)
    scale = TRUE.mean
    assert found.mean == pytest.approx(TRUE.mean, rel=tolerance)
    assert np.max(np.abs(found(grid) - TRUE(grid))) < tolerance * scale


def test_short_kicks_recover_known_ppv():
    print("ppv: 31 short kicks on a synthetic oscillator")
    found, phases, values = run(PERIOD / 10, 0.2)
    assert_matches(found, 0.01)
    assert found.frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert np.all(values > 0)


def test_negative_kicks_give_the_same_ppv():
    print("ppv: the same kicks with the opposite sign")
    found, _, values = run(PERIOD / 10, -0.2)
    assert_matches(found, 0.01)
    assert np.all(values > 0)


def test_double_height_doubles_steps_not_ppv():
    print("ppv: twice the kick height")
    small = ppv.kick_steps(
        oscillator(TRUE, kicks := ppv.kick_times(20 * PERIOD, PERIOD, 9, SPACING), PERIOD / 10, 0.1, 300),
        kicks, PERIOD / 10, 2 * PERIOD, 10 * PERIOD)
    large = ppv.kick_steps(oscillator(TRUE, kicks, PERIOD / 10, 0.2, 300), kicks, PERIOD / 10, 2 * PERIOD,
                           10 * PERIOD)
    assert large.steps == pytest.approx(2 * small.steps, rel=0.02)
    found, _, _ = run(PERIOD / 10, 0.4)
    assert_matches(found, 0.01)


def test_phase_of_kick_counts_from_rising_crossing():
    print("ppv: kick phase against the crossing before it")
    kicks = np.array([20.25, 50.75]) * PERIOD
    crossings = oscillator(TRUE, kicks, PERIOD / 20, 0.1, 80)
    response = ppv.kick_steps(crossings, kicks, PERIOD / 20, 2 * PERIOD, 10 * PERIOD)
    assert response.phases == pytest.approx([0.25, 0.75], abs=1e-3)
    assert response.period == pytest.approx(PERIOD, rel=1e-6)


def test_wide_kicks_need_the_pulse_undone():
    print("ppv: kicks a third of a cycle wide, with and without deconvolution")
    found, _, _ = run(PERIOD / 3, 0.1)
    assert_matches(found, 0.015)
    blurred, _, _ = run(PERIOD / 3, 0.1, deconvolve=False)
    assert abs(blurred.cosines[1] - TRUE.cosines[1]) > 0.2 * abs(TRUE.cosines[1])


def test_pulse_factor_of_a_triangle():
    print("ppv: pulse factors of a triangle against sinc squared")
    width = PERIOD / 4
    time = np.linspace(-width / 2, width / 2, 2001)
    factors = ppv.pulse_factors(time, 1 - 2 * np.abs(time) / width, FREQUENCY, 3)
    expected = np.sinc(np.arange(4) * FREQUENCY * width / 2) ** 2
    assert factors.real == pytest.approx(expected, abs=1e-5)
    assert np.abs(factors.imag).max() < 1e-9


def test_garbled_crossings_fail():
    print("ppv: garbled and missing crossings")
    kicks = ppv.kick_times(20 * PERIOD, PERIOD, 9, SPACING)
    crossings = oscillator(TRUE, kicks, PERIOD / 10, 0.1, 300)
    arguments = dict(guard=PERIOD / 10, settle=2 * PERIOD, span=10 * PERIOD)
    broken = crossings.copy()
    broken[100] = np.nan
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(broken, kicks, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(np.delete(crossings, 100), kicks, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(crossings[::-1], kicks, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(crossings[:5], kicks, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(crossings, np.append(kicks, crossings[-1] + PERIOD), **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.kick_steps(crossings, kicks[:2] * np.array([1, 1.0001]), guard=PERIOD, settle=2 * PERIOD,
                       span=1000 * PERIOD)


def test_too_few_kicks_or_no_area_fail():
    print("ppv: too few kicks, a phase gap and a kick with no area")
    kicks = ppv.kick_times(20 * PERIOD, PERIOD, 6, SPACING)
    crossings = oscillator(TRUE, kicks, PERIOD / 10, 0.1, 250)
    arguments = dict(guard=PERIOD / 10, settle=2 * PERIOD, span=10 * PERIOD)
    with pytest.raises(ppv.PpvError):
        ppv.extract(crossings, kicks, 1e-12, harmonics=3, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.extract(crossings, kicks, 0.0, harmonics=1, **arguments)
    with pytest.raises(ppv.PpvError):
        ppv.fit(np.linspace(0, 0.4, 12), np.ones(12), FREQUENCY, 2)
    with pytest.raises(ppv.PpvError):
        ppv.pulse_factors([0, 1e-12], [0, 0], FREQUENCY, 2)
