"""Supply ripple measurement tests"""

import numpy as np
import pytest

from centerstrobe import ripple

CARRIER = 6.4e9
RIPPLE_HZ = 50e6
RIPPLE_V = 0.01

CORE = """.subckt vco_core tank_p tank_n vtune ibias vdd_vco vss
* tail
xtail tail gate vdd_vco vdd_vco sg13_lv_pmos w=10u l=0.5u  ; tail
xpair tank_p tank_n tail tail sg13_lv_pmos w=9u l=0.13u
* bias
xtop vdd_vco center vss rppd w=1u l=20u
.ends vco_core"""


def edges(pushing_hz_per_v, lag=0.0, stop=160e-9, drift=0.0, phase=0.0):
    """Rising edges of a carrier whose frequency follows RIPPLE_V sin(w t + phase - lag) through the pushing."""
    time = np.linspace(0, stop, 400001)
    deviation = pushing_hz_per_v * RIPPLE_V * np.sin(2 * np.pi * RIPPLE_HZ * time + phase - lag) + drift * time
    phase = 2 * np.pi * np.cumsum(np.concatenate([[0], np.diff(time)]) * (CARRIER + deviation))
    turns = phase / (2 * np.pi)
    index = np.flatnonzero(np.floor(turns[1:]) > np.floor(turns[:-1]))
    whole = np.floor(turns[index + 1])
    share = (whole - turns[index]) / (turns[index + 1] - turns[index])
    return time[index] + share * (time[index + 1] - time[index])


def test_known_pushing_and_its_sign():
    for pushing in (-100e6, 30e6):
        print(f"ripple: carrier pushed by {pushing / 1e6:.0f} MHz/V")
        found = ripple.modulation(edges(pushing), RIPPLE_HZ, RIPPLE_V, 40e-9, 140e-9)
        assert found["pushing"].real == pytest.approx(pushing, rel=0.01)
        assert abs(found["pushing"].imag) < 0.01 * abs(pushing)
        assert found["phase_peak_rad"] == pytest.approx(abs(pushing) * RIPPLE_V / RIPPLE_HZ, rel=0.01)
        assert found["carrier_hz"] == pytest.approx(CARRIER, rel=1e-6)


def test_lag_shows_as_a_negative_angle():
    print("ripple: frequency 60 degrees behind the ripple")
    found = ripple.modulation(edges(50e6, lag=np.pi / 3), RIPPLE_HZ, RIPPLE_V, 40e-9, 140e-9)
    assert np.angle(found["pushing"]) == pytest.approx(-np.pi / 3, abs=0.01)
    assert abs(found["pushing"]) == pytest.approx(50e6, rel=0.01)


def test_cosine_ripple_gives_the_same_pushing():
    print("ripple: ripple that starts at its peak, pushing -80 MHz/V with a 30 degree lag")
    times = edges(-80e6, lag=np.pi / 6, phase=np.pi / 2)
    found = ripple.modulation(times, RIPPLE_HZ, RIPPLE_V, 40e-9, 140e-9, phase=np.pi / 2)
    assert abs(found["pushing"]) == pytest.approx(80e6, rel=0.01)
    assert np.angle(-found["pushing"]) == pytest.approx(-np.pi / 6, abs=0.01)
    unaligned = ripple.modulation(times, RIPPLE_HZ, RIPPLE_V, 40e-9, 140e-9)
    assert abs(np.angle(unaligned["pushing"] / found["pushing"])) == pytest.approx(np.pi / 2, abs=0.01)


def test_drift_does_not_read_as_ripple():
    print("ripple: slow frequency drift with no ripple on top")
    found = ripple.modulation(edges(20e6, drift=2e6 / 100e-9), RIPPLE_HZ, RIPPLE_V, 40e-9, 140e-9)
    assert abs(found["pushing"]) == pytest.approx(20e6, rel=0.02)


def test_short_window_and_bad_edges_fail():
    print("ripple: windows and edge lists that can't be fitted")
    times = edges(30e6)
    with pytest.raises(ripple.RippleError, match="fewer than 5"):
        ripple.phase_fit(times, RIPPLE_HZ, 40e-9, 120e-9)
    with pytest.raises(ripple.RippleError, match="missing"):
        ripple.phase_fit(np.delete(times, 400), RIPPLE_HZ, 40e-9, 140e-9)
    with pytest.raises(ripple.RippleError, match="finite"):
        ripple.phase_fit(np.append(times, np.nan), RIPPLE_HZ, 40e-9, 140e-9)
    with pytest.raises(ripple.RippleError):
        ripple.phase_fit([], RIPPLE_HZ, 40e-9, 140e-9)


def test_sine_amplitude_of_a_known_ripple():
    print("ripple: 10 mV at 50 MHz on a 1.2 V supply")
    time = np.linspace(0, 120e-9, 6001)
    value = 1.2 + RIPPLE_V * np.sin(2 * np.pi * RIPPLE_HZ * time + 0.4)
    assert ripple.sine_amplitude(time, value, RIPPLE_HZ, 20e-9, 120e-9) == pytest.approx(RIPPLE_V, rel=1e-3)


def test_split_puts_each_path_on_its_own_port():
    print("ripple: tail and divider on their own supply ports")
    text = ripple.split_supply(CORE, {"tail": ["xtail"], "divider": ["xtop"]})
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_core_split tank_p tank_n vtune ibias vdd_vco vss vdd_vco_tail vdd_vco_divider"
    assert "xtail tail gate vdd_vco_tail vdd_vco_tail sg13_lv_pmos w=10u l=0.5u" in lines
    assert "xtop vdd_vco_divider center vss rppd w=1u l=20u" in lines
    assert "xpair tank_p tank_n tail tail sg13_lv_pmos w=9u l=0.13u" in lines
    assert lines[-1] == ".ends vco_core_split"


def test_split_refuses_a_device_left_out_or_unknown():
    print("ripple: path splits that do not cover the supply")
    with pytest.raises(ripple.RippleError, match="xtop is on vdd_vco but in no path"):
        ripple.split_supply(CORE, {"tail": ["xtail"]})
    with pytest.raises(ripple.RippleError, match="xpair of the tail path is not on vdd_vco"):
        ripple.split_supply(CORE, {"tail": ["xtail", "xpair"], "divider": ["xtop"]})
    with pytest.raises(ripple.RippleError, match="no such device"):
        ripple.split_supply(CORE, {"tail": ["xtail", "xgone"], "divider": ["xtop"]})
    with pytest.raises(ripple.RippleError, match="no subcircuit"):
        ripple.core_subcircuit("* empty netlist\n")


def test_core_subcircuit_is_cut_from_a_netlist():
    print("ripple: vco_core between two other cells")
    text = ".subckt coil a b vss\nl1 a b 1n\n.ends coil\n" + CORE + "\n.subckt bias en vdd vss\n.ends bias\n"
    assert ripple.core_subcircuit(text) == CORE


def test_lock_side_runs_toward_the_target():
    print("ripple: second lock level below the preset for a fast band, above it for a slow one")
    assert ripple.lock_side(0.576, 6.414e9, 6.4e9, 0.06) == pytest.approx(0.516)
    assert ripple.lock_side(0.576, 6.386e9, 6.4e9, 0.06) == pytest.approx(0.636)
    with pytest.raises(ripple.RippleError, match="offset"):
        ripple.lock_side(0.576, 6.414e9, 6.4e9, 0.0)


def test_crossing_of_a_known_line():
    print("ripple: 180 MHz/V through 6.414 GHz at 0.576 V meets 6.4 GHz at 0.4982 V")
    points = [(0.576, 6.414e9), (0.516, 6.4032e9)]
    assert ripple.crossing(points, 6.4e9) == pytest.approx(0.576 - 0.014 / 0.18, abs=1e-6)
    assert ripple.crossing(points[::-1], 6.4e9) == ripple.crossing(points, 6.4e9)
    assert ripple.crossing([(0.5, 6.3e9), (0.6, 6.5e9)], 6.45e9) == pytest.approx(0.575)


def test_crossing_refuses_a_falling_or_flat_curve():
    print("ripple: lock points that can't be interpolated")
    with pytest.raises(ripple.RippleError, match="does not rise"):
        ripple.crossing([(0.516, 6.42e9), (0.576, 6.41e9)], 6.4e9)
    with pytest.raises(ripple.RippleError, match="does not rise"):
        ripple.crossing([(0.576, 6.41e9), (0.576, 6.42e9)], 6.4e9)
