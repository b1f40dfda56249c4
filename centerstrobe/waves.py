"""Edge times, frequency, phase error and cycle counts from sampled waveforms"""

import numpy as np


class WaveformError(ValueError):
    """A waveform that is too short, not finite or has no edge where one is needed."""


def checked(time, value, least=2):
    """time and value as arrays, or WaveformError where they are short, unequal, not finite or unordered."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < least:
        raise WaveformError(f"time and value must be one-dimensional and of equal length, at least {least}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise WaveformError(f"edge is rise, fall or both, not {edge!r}")
    time, value = checked(time, value)
    above = value >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, plus, minus, edge="rise"):
    """Zero crossings of plus - minus."""
    time, plus = checked(time, plus)
    _, minus = checked(time, minus)
    return crossings(time, plus - minus, 0.0, edge)


def frequency(edges, start=None, stop=None):
    """Mean frequency from edge times: a straight line fitted to edge number against time."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges are too few for a frequency")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / slope


def nearest_offsets(reference, feedback):
    """For each reference edge with a feedback edge within half its period, feedback minus reference.

    A positive offset means that the feedback edge comes late."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise WaveformError("phase error needs at least two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(reference))
    position = np.searchsorted(feedback, reference)
    before = feedback[np.clip(position - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(position, 0, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    offsets = nearest - reference
    keep = np.abs(offsets) <= half
    return reference[keep], offsets[keep]


def worst_phase_error(reference, feedback, last):
    """Largest |feedback - reference| over the last `last` reference edges, each of which must have a partner."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < last:
        raise WaveformError(f"only {reference.size} reference edges, {last} wanted")
    chosen = reference[-last:]
    paired, offsets = nearest_offsets(chosen, feedback)
    if paired.size != last:
        raise WaveformError(f"{last - paired.size} of the last {last} reference edges have no feedback edge near them")
    return float(np.max(np.abs(offsets)))


def counts_between(marks, edges):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    marks = np.asarray(marks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if marks.size < 2:
        raise WaveformError("counting needs at least two marks")
    if np.any(np.diff(marks) <= 0):
        raise WaveformError("marks must rise strictly")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def charge(time, current, start, stop):
    """Integral of current from start to stop (trapezoidal, with the ends interpolated)."""
    time, current = checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(i, t))


def average(time, value, start, stop):
    """Time average of value from start to stop."""
    return charge(time, value, start, stop) / (stop - start)
