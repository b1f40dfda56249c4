"""Amplitude envelope and settling of sampled waveforms"""

import numpy as np

from centerstrobe import waves


class EnvelopeError(waves.WaveformError):
    """A waveform with no oscillation, no settled end or no point where a level is held."""


def _checked(time, value, least):
    try:
        return waves.checked(time, value, least)
    except waves.WaveformError as error:
        raise EnvelopeError(str(error)) from None


def half_cycle_peaks(time, value):
    """Largest |value| between each pair of neighbouring zero crossings, and the time of that sample."""
    try:
        crossings = waves.crossings(time, value, 0.0, "both")
    except waves.WaveformError as error:
        raise EnvelopeError(str(error)) from None
    if crossings.size < 3:
        raise EnvelopeError(f"{crossings.size} zero crossings are too few for an envelope")
    time = np.asarray(time, dtype=float)
    magnitude = np.abs(np.asarray(value, dtype=float))

    # take the largest sample inside each half cycle
    bounds = np.searchsorted(time, crossings)
    times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last > first:
            index = first + int(np.argmax(magnitude[first:last]))
            times.append(time[index])
            peaks.append(magnitude[index])
    return np.array(times), np.array(peaks)


def final_level(time, value, window, tolerance):
    """Mean of value over the last `window` seconds.

    The means of the window's two halves must agree within tolerance (a share of the mean), or the
    run ended before the level settled and this raises."""
    time, value = _checked(time, value, 4)
    start = time[-1] - window
    middle = time[-1] - window / 2
    early = value[(time >= start) & (time < middle)]
    late = value[time >= middle]
    if window <= 0 or start < time[0] or early.size < 2 or late.size < 2:
        raise EnvelopeError(f"a window of {window:g} s does not fit the run with two points in each half")
    level = float(np.mean(value[time >= start]))
    if level == 0 or abs(np.mean(late) - np.mean(early)) > tolerance * abs(level):
        raise EnvelopeError(f"level moves from {np.mean(early):.4g} to {np.mean(late):.4g} in the last "
                            f"{window:g} s, so it has not settled")
    return level


def held_from(time, value, level, start):
    """First time at or after start from which value stays at or above level to the end of the run."""
    time, value = _checked(time, value, 2)
    after = time >= start
    if not np.any(after):
        raise EnvelopeError(f"no sample at or after {start:g} s")
    times = time[after]
    below = np.flatnonzero(value[after] < level)
    if below.size == 0:
        return float(times[0])
    if below[-1] == times.size - 1:
        raise EnvelopeError(f"value is still below {level:.4g} at the end of the run")
    return float(times[below[-1] + 1])
