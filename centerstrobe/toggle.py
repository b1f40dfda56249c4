"""Division checks and the highest toggle frequency of a divider sweep"""

import numpy as np

from centerstrobe.waves import WaveformError


def divides(input_edges, output_edges, ratio, start, stop, slack=1):
    """True when output_edges holds one edge for every ratio input edges between start and stop.

    slack allows for the edges cut at the window's ends."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if ratio < 1 or not start < stop:
        raise WaveformError("division needs a ratio of at least 1 and a window of positive length")
    clocks = np.count_nonzero((input_edges >= start) & (input_edges < stop))
    if clocks < 2 * ratio:
        raise WaveformError(f"{clocks} input edges in the window are too few to check division by {ratio}")
    outputs = np.count_nonzero((output_edges >= start) & (output_edges < stop))
    return abs(outputs * ratio - clocks) <= slack * ratio


def highest_passing(frequencies, passed):
    """The highest frequency below which every tried frequency passed, or None if the lowest failed."""
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if frequencies.ndim != 1 or frequencies.size < 1 or frequencies.shape != passed.shape:
        raise WaveformError("frequencies and results must be equal, non-empty lists")
    if not np.all(np.isfinite(frequencies)) or np.unique(frequencies).size != frequencies.size:
        raise WaveformError("frequencies must be finite and distinct")
    order = np.argsort(frequencies)
    best = None
    for frequency, ok in zip(frequencies[order], passed[order]):
        if not ok:
            break
        best = float(frequency)
    return best


def full_swing_edges(time, value, vdd, edge, low=0.2, high=0.8):
    """Times at which value crosses vdd/2 on an edge that runs from beyond one threshold to beyond the other.

    A runt pulse that turns back before the far threshold (low*vdd or high*vdd) is no edge."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge is rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be one-dimensional and of equal length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise strictly and every value must be finite")
    if not (vdd > 0 and 0 < low < 0.5 < high < 1):
        raise WaveformError("thresholds must lie on either side of vdd/2")
    above = value >= vdd / 2
    edges = []
    level = None
    middle = None
    for k in range(time.size):
        if k and above[k] != above[k - 1]:
            fraction = (vdd / 2 - value[k - 1]) / (value[k] - value[k - 1])
            middle = time[k - 1] + fraction * (time[k] - time[k - 1])
        if value[k] >= high * vdd:
            if level == "low" and edge == "rise":
                edges.append(middle)
            level = "high"
        elif value[k] <= low * vdd:
            if level == "high" and edge == "fall":
                edges.append(middle)
            level = "low"
    return np.asarray(edges, dtype=float)


def search(frequencies, check, runs=None):
    """(frequency, passed) of each frequency that check was called with, in the order tried.

    The lowest frequency is tried first, then the edge between passing and failing is found by
    bisection of the sorted grid, so the result holds the lowest failure above the highest pass.
    This takes a pass to mean that every lower frequency passes too. runs caps the calls, and a
    search that needs more raises."""
    grid = np.sort(np.asarray(frequencies, dtype=float))
    if grid.ndim != 1 or grid.size < 1 or not np.all(np.isfinite(grid)) or np.unique(grid).size != grid.size:
        raise WaveformError("a toggle search needs a list of finite, distinct frequencies")
    runs = grid.size if runs is None else runs
    tried = []

    def run(index):
        if len(tried) == runs:
            raise WaveformError(f"the toggle search needs more than {runs} runs")
        passed = bool(check(float(grid[index])))
        tried.append((float(grid[index]), passed))
        return passed

    # try the bottom of the grid, then halve the gap to the lowest failure
    if not run(0):
        return tried
    low, high = 0, grid.size
    while high - low > 1:
        middle = (low + high) // 2
        if run(middle):
            low = middle
        else:
            high = middle
    return tried
