"""Calibration run tests: header, band walk and lock voltage"""

import types

import numpy as np
import pytest

from centerstrobe import blocks, hold, lock, oscillator

HEADER = "\n".join([
    "* typical",
    ".lib /kit/cornerMOSlv.lib mos_tt",
    ".option seed=1 method=trap",
    ".temp 27",
    ".param vdd=1.2",
])


def test_the_header_moves_to_another_supply_and_temperature():
    print("hold: header at 1.14 V and -40 C")
    text = hold.header_text(HEADER, 1.14, -40.0)
    assert ".temp -40" in text and ".param vdd=1.14" in text
    assert ".temp 27" not in text and "vdd=1.2" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in text and ".option seed=1 method=trap" in text


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER.replace(".param vdd=1.2", ""),
    HEADER + "\n.temp 50",
])
def test_a_header_without_one_temperature_and_supply_fails(text):
    print("hold: garbled header refused")
    with pytest.raises(hold.HoldError):
        hold.header_text(text, 1.14, -40.0)


def ladder(top, step):
    """Band frequencies falling by step from top at code 0."""
    return [top - step * code for code in range(oscillator.BANDS)]


LADDERS = [
    ladder(6.65e9, 25e6),
    ladder(6.55e9, 31e6),
    ladder(6.41e9, 20e6),
    ladder(6.39e9, 20e6),
    ladder(6.82e9, 28e6),
    ladder(6.80e9, 20e6),
    ladder(6.4125e9, 25e6),
]


@pytest.mark.parametrize("frequencies", LADDERS)
@pytest.mark.parametrize("guess", [0, 3, 8, 15])
@pytest.mark.parametrize("spacing", [None, 25e6, 40e6])
def test_the_band_walk_picks_the_band_of_the_binary_search(monkeypatch, frequencies, guess, spacing):
    calls = []

    def band_frequency(corner, band, volts, cache):
        calls.append(band)
        cache[band] = frequencies[band]
        return frequencies[band]

    monkeypatch.setattr(blocks, "band_frequency", band_frequency)
    searched = blocks.choose_band(None, 0.576)
    walked = hold.bracket_band(None, 0.576, guess, {}, spacing)
    print(f"hold: ladder from {frequencies[0] / 1e9:.4f} GHz, guess {guess}: search {searched}, walk {walked}")
    assert walked == searched


def ladder_runs(frequencies, monkeypatch):
    """Band runs that read the ladder and fill the caller's cache."""
    def band_frequency(corner, band, volts, known):
        known[band] = frequencies[band]
        return frequencies[band]

    monkeypatch.setattr(blocks, "band_frequency", band_frequency)


def test_the_walk_from_a_near_guess_takes_two_runs(monkeypatch):
    cache = {}
    ladder_runs(ladder(6.65e9, 25e6), monkeypatch)
    print("hold: the guess is the band")
    assert hold.bracket_band(None, 0.576, 10, cache) == 10
    assert sorted(cache) == [10, 11]


def test_the_crossing_of_a_close_pair_is_read_as_a_straight_line():
    print("hold: 6.39 GHz at 0.60 V and 6.42 GHz at 0.70 V")
    known = {0.60: 6.39e9, 0.70: 6.42e9}
    assert hold.crossing(known) == pytest.approx(0.60 + 0.1 / 3, abs=1e-9)


def test_a_wide_pair_far_from_the_target_pins_nothing():
    print("hold: 6.36 GHz at 0.40 V and 6.44 GHz at 0.80 V")
    assert hold.crossing({0.40: 6.36e9, 0.80: 6.44e9}) is None
    assert hold.crossing({0.6: 6.4e9}) is None


def test_the_next_level_follows_the_guessed_gain_then_the_line():
    print("hold: next levels")
    assert hold.next_level({}, 0.576, 150e6) == 0.576
    assert hold.next_level({0.576: 6.385e9}, 0.576, 150e6) == pytest.approx(0.676, abs=1e-9)
    assert hold.next_level({0.5: 6.38e9, 0.6: 6.39e9, 0.1: 6.0e9}, 0.576, 150e6) == pytest.approx(0.7, abs=1e-9)


def point(curve, monkeypatch):
    """A point whose tuning runs follow curve(volts)."""
    def level_frequency(corner, name, band, tune, supply, stop=14e-9):
        volts = float(tune.split()[3])
        return curve(volts), None

    monkeypatch.setattr(blocks, "level_frequency", level_frequency)
    here = hold.Point.__new__(hold.Point)
    here.corner, here.main, here.vdd, here.temp = types.SimpleNamespace(), False, 1.2, 27.0
    here.preset, here.band, here.bands, here.levels, here.locks, here.runs = 0.576, None, {}, {}, {}, 0
    return here


@pytest.mark.parametrize("gain", [120e6, 200e6])
def test_the_lock_voltage_of_a_bent_curve_is_found(monkeypatch, gain):
    def curve(volts):
        return 6.30e9 + 180e6 * volts - 60e6 * (volts - 0.6) ** 2

    here = point(curve, monkeypatch)
    volts = np.linspace(0.2, 1.0, 80001)
    exact = volts[np.argmin(np.abs(curve(volts) - lock.TARGET))]
    found = here.lock_voltage(3, gain)
    print(f"hold: guessed gain {gain / 1e6:.0f} MHz/V finds {found:.4f} V against {exact:.4f} V in {here.runs} runs")
    assert found == pytest.approx(exact, abs=2e-3)
    assert here.runs <= 3


def test_a_band_that_cannot_reach_is_extended_outside_the_window(monkeypatch):
    def curve(volts):
        return 6.20e9 + 150e6 * volts

    here = point(curve, monkeypatch)
    found = here.lock_voltage(3, 150e6)
    print(f"hold: a band 60 MHz short locks at {found:.3f} V")
    assert found == pytest.approx(4 / 3, abs=1e-6)
    assert found > 0.80


def test_the_jump_saves_the_walk_from_a_far_guess(monkeypatch):
    cache = {}
    ladder_runs(ladder(6.65e9, 25e6), monkeypatch)
    print("hold: guess 4 bands from band 10, with the spacing known")
    assert hold.bracket_band(None, 0.576, 14, cache, 25e6) == 10
    assert sorted(cache) == [10, 11, 14]


def test_the_spacing_is_the_median_step_of_the_search():
    print("hold: bands 8, 4, 6 and 7 of a 25 MHz ladder")
    frequencies = ladder(6.65e9, 25e6)
    assert hold.spacing_of({band: frequencies[band] for band in (8, 4, 6, 7)}) == pytest.approx(25e6)
    assert hold.spacing_of({8: 6.4e9}) is None



def test_the_first_level_of_an_unrun_band_follows_its_neighbours():
    print("hold: band 9 estimated from band 7 at 6.41 GHz, 25 MHz a code, 150 MHz/V")
    here = hold.Point.__new__(hold.Point)
    here.bands = {7: 6.41e9, 12: 6.29e9}
    assert here.preset_estimate(9, 25e6) == pytest.approx(6.36e9)
    assert here.preset_estimate(9, -25e6) == pytest.approx(6.36e9)
    assert here.preset_estimate(11, 25e6) == pytest.approx(6.315e9)
    assert here.preset_estimate(9, None) is None
    assert hold.next_level({}, 0.576, 150e6, 6.36e9) == pytest.approx(0.576 + 0.04 / 0.15, abs=1e-9)
    assert hold.next_level({0.6: 6.39e9}, 0.576, 150e6, 6.36e9) == pytest.approx(0.6 + 0.01 / 0.15, abs=1e-9)


@pytest.mark.parametrize("slope, runs", [(None, 2), (181e6, 1)])
def test_an_unrun_band_locks_from_the_estimate(monkeypatch, slope, runs):
    def curve(volts):
        return 6.30e9 + 180e6 * volts - 60e6 * (volts - 0.6) ** 2

    here = point(curve, monkeypatch)
    here.bands = {5: curve(0.576) - 2 * 25e6}
    volts = np.linspace(0.2, 1.0, 80001)
    exact = volts[np.argmin(np.abs(curve(volts) - lock.TARGET))]
    found = here.lock_voltage(3, 170e6, 25e6, slope=slope)
    print(f"hold: band 3 locks at {found:.4f} V against {exact:.4f} V in {here.runs} runs, slope {slope}")
    assert found == pytest.approx(exact, abs=2e-3)
    assert here.runs == runs


def test_the_local_slope_is_the_line_through_the_two_runs_nearest_the_target():
    print("hold: 6.39 GHz at 0.50 V, 6.41 GHz at 0.60 V and 6.30 GHz at 0.20 V")
    known = {0.50: 6.39e9, 0.60: 6.41e9, 0.20: 6.30e9}
    assert hold.local_slope(known) == pytest.approx(200e6)
    assert hold.local_slope({0.60: 6.41e9, 0.50: 6.39e9}) == pytest.approx(200e6)
    assert hold.local_slope({0.5: 6.39e9}) is None
    assert hold.local_slope({0.30: 6.39e9, 0.60: 6.41e9}) is None
    assert hold.local_slope({0.50: 6.41e9, 0.60: 6.39e9}) is None


def test_one_close_run_and_a_slope_pin_the_crossing_down():
    print("hold: 6.4015 GHz at 0.40 V with 150 MHz/V, and 6.405 GHz too far for one run")
    assert hold.crossing({0.40: 6.4015e9}, 150e6) == pytest.approx(0.39, abs=1e-9)
    assert hold.crossing({0.40: 6.3985e9}, 150e6) == pytest.approx(0.41, abs=1e-9)
    assert hold.crossing({0.40: 6.405e9}, 150e6) is None
    assert hold.crossing({0.40: 6.4015e9}) is None
