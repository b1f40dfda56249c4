# Divider toggle tests

import numpy as np
import pytest

from centerstrobe import toggle
from centerstrobe.waves import WaveformError


def test_divides_by_two_and_not_by_one_or_four():
    clock = np.arange(40) * 1e-10
    half = clock[::2] + 3e-11
    assert toggle.divides(clock, half, 2, 0, 4e-9)
    assert not toggle.divides(clock, clock, 2, 0, 4e-9)
    assert not toggle.divides(clock, clock[::4], 2, 0, 4e-9)
    assert toggle.divides(clock, clock[::4], 4, 0, 4e-9)


def test_divides_allows_one_edge_cut_at_the_window():
    clock = np.arange(40) * 1e-10
    half = clock[::2] + 3e-11
    assert toggle.divides(clock, half[:-1], 2, 0, 4e-9)
    assert not toggle.divides(clock, half[:-2], 2, 0, 4e-9)


def test_divides_rejects_short_or_empty_windows():
    clock = np.arange(40) * 1e-10
    with pytest.raises(WaveformError):
        toggle.divides(clock, clock, 2, 1e-9, 1.2e-9)
    with pytest.raises(WaveformError):
        toggle.divides(clock, clock, 2, 2e-9, 1e-9)
    with pytest.raises(WaveformError):
        toggle.divides([], [], 2, 0, 1e-9)


def test_highest_passing_stops_at_the_first_failure_in_either_order():
    frequencies = [6e9, 7e9, 8e9, 9e9]
    assert toggle.highest_passing(frequencies, [True, True, False, True]) == 7e9
    assert toggle.highest_passing(frequencies[::-1], [True, False, True, True]) == 7e9
    assert toggle.highest_passing(frequencies, [True] * 4) == 9e9
    assert toggle.highest_passing(frequencies, [False, True, True, True]) is None


def test_highest_passing_rejects_garbled_sweeps():
    with pytest.raises(WaveformError):
        toggle.highest_passing([], [])
    with pytest.raises(WaveformError):
        toggle.highest_passing([6e9, 7e9], [True])
    with pytest.raises(WaveformError):
        toggle.highest_passing([6e9, 6e9], [True, True])
    with pytest.raises(WaveformError):
        toggle.highest_passing([6e9, np.nan], [True, True])


def test_full_swing_edges_skip_a_runt_and_keep_full_edges():
    time = np.linspace(0, 4e-9, 4001)
    value = np.interp(time, [0, 1e-9, 1.1e-9, 1.3e-9, 1.4e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9],
                      [1.2, 1.2, 0.5, 0.5, 1.2, 1.2, 0.0, 0.0, 1.2])
    falls = toggle.full_swing_edges(time, value, 1.2, "fall")
    rises = toggle.full_swing_edges(time, value, 1.2, "rise")
    print(f"falling edges {falls}, rising edges {rises}")
    assert falls == pytest.approx([2.05e-9], abs=2e-12)
    assert rises == pytest.approx([3.05e-9], abs=2e-12)


def test_full_swing_edges_reject_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        toggle.full_swing_edges(time, time, 1.2, "both")
    with pytest.raises(WaveformError):
        toggle.full_swing_edges(time, time[:-1], 1.2, "rise")
    with pytest.raises(WaveformError):
        toggle.full_swing_edges(time, np.full(11, np.nan), 1.2, "rise")
    with pytest.raises(WaveformError):
        toggle.full_swing_edges(time, time, 1.2, "rise", low=0.6)


def test_search_finds_the_edge_in_few_runs():
    grid = [6.4e9, 7.0e9, 7.4e9, 7.8e9, 8.2e9, 8.6e9, 9.0e9, 9.5e9, 10.0e9, 11.0e9, 12.0e9, 13.0e9]
    for edge, runs in ((11.0e9, 4), (7.8e9, 4), (13.0e9, 5), (6.4e9, 4)):
        tried = toggle.search(grid, lambda frequency: frequency <= edge)
        print(f"edge {edge / 1e9:.1f} GHz found in {len(tried)} runs: {tried}")
        assert len(tried) == runs
        assert toggle.highest_passing(*zip(*tried)) == edge
        failures = [frequency for frequency, ok in tried if not ok]
        if edge < grid[-1]:
            assert min(failures) == grid[grid.index(edge) + 1]


def test_search_stops_at_a_failing_bottom_in_either_order():
    grid = [9e9, 6e9, 8e9, 7e9]
    tried = toggle.search(grid, lambda frequency: False)
    assert tried == [(6e9, False)]
    assert toggle.highest_passing(*zip(*tried)) is None
    tried = toggle.search(grid[::-1], lambda frequency: frequency < 7.5e9)
    assert tried[0] == (6e9, True)
    assert toggle.highest_passing(*zip(*tried)) == 7e9


def test_search_rejects_garbled_grids_and_a_spent_cap():
    for grid in ([], [6e9, 6e9], [6e9, np.inf]):
        with pytest.raises(WaveformError):
            toggle.search(grid, lambda frequency: True)
    with pytest.raises(WaveformError):
        toggle.search([6e9, 7e9, 8e9, 9e9], lambda frequency: True, runs=2)
