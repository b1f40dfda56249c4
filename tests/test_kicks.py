"""Kick schedule and phase record tests"""

import numpy as np
import pytest

from centerstrobe import kicks, ppv

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY
TUNE = ppv.Ppv(FREQUENCY, 170e6, np.array([60e6, 20e6, 5e6]), np.array([-40e6, 10e6, 0.0]))
SUPPLY = ppv.Ppv(FREQUENCY, -450e6, np.array([300e6, -100e6, 30e6]), np.array([200e6, 50e6, 0.0]))
NOISE = 0.3e-15


def record(truth, pins=("vtune", "vdd_vco"), tail=None, dropped=(), length=None):
    """Crossing times of an oscillator with a drifting bias whose phase steps by PPV times area at each kick.

    tail: (pin, share of the mean step, time constant) of a slow settling that follows each kick."""
    times, names, signs, probes, stop = kicks.schedule(pins, FREQUENCY)
    t = np.arange(0, stop, PERIOD / 50)
    phase = FREQUENCY * t + 2e-3 * (1 - np.exp(-t / 20e-9)) + 1e-4 * t / 100e-9

    # add each kick's step and settling
    for k, (moment, pin, sign) in enumerate(zip(times, names, signs)):
        if k in dropped:
            continue
        area = sign * kicks.areas(pin)
        after = t > moment
        phase[after] += truth[pin](np.interp(moment, t, phase) % 1.0) * area
        if tail and tail[0] == pin:
            phase[after] -= tail[1] * truth[pin].mean * area * np.exp(-(t[after] - moment) / tail[2])

    crossings = np.interp(np.arange(1, np.floor(phase[-1])), phase, t)
    crossings += NOISE * np.random.default_rng(7).standard_normal(crossings.size)
    if length is not None:
        crossings = crossings[crossings < length]
    return crossings[crossings > kicks.FIT_FROM], (times, names, signs, probes)


def extract(crossings, plan, harmonics=3):
    times, names, signs, probes = plan
    found = ppv.record_steps(crossings, times, names, signs, guard=kicks.KICK_WIDTH,
                             settle=kicks.SETTLE_CYCLES * PERIOD, knot=kicks.KNOTS, probes=probes,
                             span=kicks.SPAN_CYCLES * PERIOD, taus=kicks.TAUS)
    result = {}
    for pin in set(names):
        mine = np.array([name == pin for name in names])
        values = found.steps[mine] / (signs[mine] * kicks.areas(pin))
        ppv.consistent(found.phases[mine], values, kicks.CHECK_HARMONICS, kicks.CHECK_TOLERANCE)
        fitted = ppv.fit(found.phases[mine], values, 1 / found.period, harmonics)
        delays, late = found.settling[pin]
        residual, _ = kicks.settling(delays, late, fitted.mean * kicks.areas(pin), kicks.GAPS[pin] * PERIOD)
        result[pin] = fitted, residual
    return result


def assert_matches(found, truth, tolerance):
    grid = np.linspace(0, 1, 200, endpoint=False)
    assert found.mean == pytest.approx(truth.mean, rel=tolerance)
    assert np.max(np.abs(found(grid) - truth(grid))) < 3 * tolerance * abs(truth.mean)


def test_schedule_interleaves_pins_and_alternates_signs():
    print("kicks: schedule of two pins")
    times, names, signs, probes, stop = kicks.schedule(("vtune", "vdd_vco"), FREQUENCY)
    assert times.size == 2 * kicks.KICKS and np.all(np.diff(times) > 0) and stop > times[-1]
    assert names[:4] == ["vtune", "vdd_vco", "vtune", "vdd_vco"]
    assert list(signs[0::2]) == [1, -1] * 8
    assert np.dot(signs[0::2], signs[1::2]) == 0
    assert probes.sum() == 2
    phases = np.sort(((times[0::2] - times[0]) / PERIOD) % 1)
    assert np.diff(phases) == pytest.approx(1 / kicks.KICKS, abs=1e-6)


@pytest.mark.parametrize("pins, cycles, round_cycles", [(("vtune", "vdd_vco", "tank"), 2192, 112),
                                                       (("vtune", "vdd_vco"), 1672, 88)])
def test_schedule_length_and_spacing(pins, cycles, round_cycles):
    print(f"kicks: {len(pins)} pins end {cycles} cycles after the first kick's round begins")
    times, names, signs, probes, stop = kicks.schedule(pins, FREQUENCY)
    assert (stop - kicks.FIRST_KICK) / PERIOD == pytest.approx(cycles, abs=1e-6)
    cycle = np.floor((times - kicks.FIRST_KICK) / PERIOD)
    assert cycle[1] == 32 and cycle[2] == 88
    assert cycle[len(pins)] == round_cycles
    assert np.flatnonzero(probes).tolist() == list(range(8 * len(pins), 9 * len(pins)))
    after = np.diff(cycle)[np.flatnonzero(probes)[:-1]]
    assert after.tolist() == [kicks.PROBE_CYCLES] * (len(pins) - 1)


def test_two_pins_recover_their_own_ppv():
    print("kicks: vtune and vdd_vco kicked in one synthetic record")
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY})
    result = extract(crossings, plan)
    assert_matches(result["vtune"][0], TUNE, 0.01)
    assert_matches(result["vdd_vco"][0], SUPPLY, 0.01)
    assert result["vtune"][1] < 0.02 and result["vdd_vco"][1] < 0.02


def test_swapped_pins_are_told_apart():
    print("kicks: the two PPVs swapped between the pins")
    crossings, plan = record({"vtune": SUPPLY, "vdd_vco": TUNE})
    result = extract(crossings, plan)
    assert result["vtune"][0].mean == pytest.approx(SUPPLY.mean, rel=0.01)
    assert result["vdd_vco"][0].mean == pytest.approx(TUNE.mean, rel=0.01)


def test_double_and_inverted_ppv_are_seen():
    print("kicks: a PPV of twice the size and one of the opposite sign")
    double = ppv.Ppv(FREQUENCY, 2 * TUNE.mean, 2 * TUNE.cosines, 2 * TUNE.sines)
    inverted = ppv.Ppv(FREQUENCY, -SUPPLY.mean, -SUPPLY.cosines, -SUPPLY.sines)
    crossings, plan = record({"vtune": double, "vdd_vco": inverted})
    result = extract(crossings, plan)
    assert_matches(result["vtune"][0], double, 0.01)
    assert_matches(result["vdd_vco"][0], inverted, 0.01)


def test_tank_charge_kicks_in_coulombs():
    print("kicks: charge kicks into the tank with the tune kicks")
    tank = ppv.Ppv(FREQUENCY, 0.0, np.array([0.0, 0.0, 0.0]), np.array([-1.2e11, 0.0, 0.0]))
    crossings, plan = record({"vtune": TUNE, "tank": tank}, pins=("vtune", "tank"))
    result = extract(crossings, plan)
    assert result["tank"][0].sines[0] == pytest.approx(-1.2e11, rel=0.01)
    assert_matches(result["vtune"][0], TUNE, 0.01)


@pytest.mark.parametrize("share, tau", [(0.5, 4e-9), (0.1, 10e-9)])
def test_slow_settling_shows_as_residual(share, tau):
    print(f"kicks: vdd_vco settles by {share:.0%} with {tau * 1e9:.0f} ns")
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY}, tail=("vdd_vco", share, tau))
    result = extract(crossings, plan)
    expected = share * np.exp(-kicks.GAPS["vdd_vco"] * PERIOD / tau)
    assert result["vdd_vco"][1] == pytest.approx(expected, rel=0.35)
    assert result["vdd_vco"][1] > 0.02
    assert result["vtune"][0].mean == pytest.approx(TUNE.mean, rel=0.02)


def test_fast_settling_passes():
    print("kicks: vdd_vco settles by 20% with 1 ns")
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY}, tail=("vdd_vco", 0.2, 1e-9))
    result = extract(crossings, plan)
    assert_matches(result["vdd_vco"][0], SUPPLY, 0.01)
    assert result["vdd_vco"][1] < 0.02


def test_missing_kick_fails():
    print("kicks: a kick that never reached the oscillator")
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY}, dropped=(10,))
    times, names, signs, probes = plan
    with pytest.raises(ppv.PpvError):
        found = ppv.record_steps(crossings, times, names, signs, guard=kicks.KICK_WIDTH,
                                 settle=kicks.SETTLE_CYCLES * PERIOD, knot=kicks.KNOTS, probes=probes,
                                 span=kicks.SPAN_CYCLES * PERIOD, taus=kicks.TAUS)
        mine = np.array([name == "vtune" for name in names])
        ppv.consistent(found.phases[mine], found.steps[mine] / (signs[mine] * kicks.areas("vtune")),
                       kicks.CHECK_HARMONICS, kicks.CHECK_TOLERANCE)


def test_record_that_stops_early_fails():
    print("kicks: a record that ends before the last kick")
    times, *_ = kicks.schedule(("vtune", "vdd_vco"), FREQUENCY)
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY}, length=times[-3])
    with pytest.raises(ppv.PpvError):
        extract(crossings, plan)


def test_garbled_crossings_fail():
    print("kicks: a record with a cycle missing")
    crossings, plan = record({"vtune": TUNE, "vdd_vco": SUPPLY})
    with pytest.raises(ppv.PpvError):
        extract(np.delete(crossings, 500), plan)
