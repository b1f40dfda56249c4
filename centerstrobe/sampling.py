"""Charge per clock cycle, clocked-comparator thresholds and edge times"""

import numpy as np

from centerstrobe import waves


def charge_per_cycle(time, current, marks):
    """Swing and net charge of current in each cycle between successive marks.

    The swing is the largest minus the smallest running charge inside the cycle, counted from zero at its
    start, so a kick that leaves and returns within the cycle still shows. Returns two arrays, one entry a
    cycle."""
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise waves.WaveformError("charge per cycle needs at least two marks")
    if np.any(np.diff(marks) <= 0):
        raise waves.WaveformError("marks must rise strictly")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    swings, nets = [], []
    for start, stop in zip(marks[:-1], marks[1:]):
        net = waves.charge(time, current, start, stop)

        # running charge over the cycle
        inside = (time > start) & (time < stop)
        moments = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(moments, time, current)
        running = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(moments))])

        swings.append(running.max() - running.min())
        nets.append(net)
    return np.array(swings), np.array(nets)


def ramp_thresholds(time, ramp, output, decisions, level, latency):
    """Input level at each change of a clocked comparator's output while its input ramps slowly.

    decisions are the moments at which the comparator samples its input. An output change at time t is
    put down to the last decision at least latency before t, and the threshold is the mean of the input
    at that decision and at the decision before it. Returns change times, thresholds and directions (+1
    where the output rises, -1 where it falls), in time order."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if decisions.size < 2:
        raise waves.WaveformError("thresholds need at least two decisions")
    if np.any(np.diff(decisions) <= 0):
        raise waves.WaveformError("decisions must rise strictly")
    if ramp.shape != time.shape or not np.all(np.isfinite(ramp)):
        raise waves.WaveformError("the ramp must be finite and sampled with the output")
    rising = waves.crossings(time, output, level, "rise")
    falling = waves.crossings(time, output, level, "fall")
    changes = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(changes)
    changes, directions = changes[order], directions[order]

    thresholds = []
    for moment in changes:
        index = np.searchsorted(decisions, moment - latency, side="right") - 1
        if index < 1:
            raise waves.WaveformError(f"no two decisions precede the change at {moment:g} s")
        thresholds.append(0.5 * (np.interp(decisions[index], time, ramp)
                                 + np.interp(decisions[index - 1], time, ramp)))
    return changes, np.array(thresholds), directions


def transition_times(time, value, low, high, edge):
    """Time that each rising edge takes from low to high, or each falling edge from high to low."""
    if not low < high:
        raise waves.WaveformError(f"low {low:g} must lie below high {high:g}")
    if edge == "rise":
        starts = waves.crossings(time, value, low, "rise")
        ends = waves.crossings(time, value, high, "rise")
    elif edge == "fall":
        starts = waves.crossings(time, value, high, "fall")
        ends = waves.crossings(time, value, low, "fall")
    else:
        raise waves.WaveformError(f"edge is rise or fall, not {edge!r}")
    if starts.size == 0:
        raise waves.WaveformError(f"no {edge} edge")

    # pair each start with the first end after it; an edge that stops short is a runt
    index = np.searchsorted(ends, starts)
    complete = index < ends.size
    starts, index = starts[complete], index[complete]
    if starts.size == 0:
        raise waves.WaveformError(f"no {edge} edge completes")
    finish = ends[index]
    if np.any(finish[:-1] > starts[1:]):
        raise waves.WaveformError(f"a {edge} edge stops between {low:g} and {high:g}")
    return finish - starts
