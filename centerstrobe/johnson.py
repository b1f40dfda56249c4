"""Johnson counter states and recovery counts from sampled divider phases"""

import numpy as np

from centerstrobe.waves import WaveformError

BITS = 4

# legal states in counting order, bit k is phase k
SEQUENCE = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)
LEGAL = frozenset(SEQUENCE)
UNDECIDED = -1


def legal_successor(state):
    """The state that follows a legal state."""
    if state not in LEGAL:
        raise ValueError(f"{state:04b} is not a legal Johnson state")
    return SEQUENCE[(SEQUENCE.index(state) + 1) % len(SEQUENCE)]


def plain_successor(state):
    """The next state of a plain Johnson counter: phase 0 takes the inverse of phase 3, the rest shift up."""
    return ((state << 1) & 0b1110) | (0 if state & 0b1000 else 1)


def corrected_successor(state):
    """The next state with div8's gated feedback, in which phase 0 takes not q3 and (q0 or not q2)."""
    q = [(state >> k) & 1 for k in range(BITS)]
    d0 = (1 - q[3]) & (q[0] | (1 - q[2]))
    return ((state << 1) & 0b1110) | d0


def decode(levels, vdd, margin=0.2):
    """States from phase voltages, one row per sample and one column per phase (phase 0 first).

    A voltage within margin*vdd of vdd/2 makes its sample UNDECIDED."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != BITS or levels.shape[0] < 1:
        raise WaveformError(f"phase levels must have {BITS} columns and at least one row")
    if not np.all(np.isfinite(levels)):
        raise WaveformError("phase levels hold values that are not finite")
    if not vdd > 0:
        raise WaveformError(f"vdd must be positive, not {vdd}")
    high = levels > vdd / 2
    unsure = np.abs(levels - vdd / 2) < margin * vdd
    states = (high * (1 << np.arange(BITS))).sum(axis=1)
    states[unsure.any(axis=1)] = UNDECIDED
    return states.astype(int)


def sample_times(clock_edges, start, lead=0.2):
    """Times just ahead of each rising clock edge, lead periods early, and never before start.

    Sample k shows the state after k clock edges."""
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise WaveformError("sampling needs at least three clock edges")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("clock edges must rise strictly")
    period = float(np.median(np.diff(edges)))
    return np.maximum(edges - lead * period, start)


def states_at(time, phases, vdd, times):
    """Decoded states at the given times, from phase waveforms sampled on a common time axis."""
    if len(phases) != BITS:
        raise WaveformError(f"{len(phases)} phase waveforms given, {BITS} wanted")
    time = np.asarray(time, dtype=float)
    times = np.asarray(times, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("time must be one-dimensional, rise strictly and hold at least two points")
    if times.ndim != 1 or times.size < 1:
        raise WaveformError("no sample times given")
    if times.min() < time[0] or times.max() > time[-1]:
        raise WaveformError("a sample time lies outside the run")
    columns = []
    for phase in phases:
        phase = np.asarray(phase, dtype=float)
        if phase.shape != time.shape:
            raise WaveformError("a phase waveform and the time axis differ in length")
        columns.append(np.interp(times, time, phase))
    return decode(np.column_stack(columns), vdd)


def recovery_cycles(states, settle=len(SEQUENCE)):
    """Clock cycles until the counter is in the legal sequence for good.

    states[k] is the state after k clock edges. The answer is the least k from which every state is
    legal and follows its predecessor in the legal order, with at least settle steps after it to show
    that it stays. None means that the run never shows that."""
    states = np.asarray(states)
    if states.ndim != 1 or states.size < 1:
        raise WaveformError("recovery needs a sequence of states")
    if not np.issubdtype(states.dtype, np.integer):
        raise WaveformError("states must be integers")
    if np.any((states < UNDECIDED) | (states >= 1 << BITS)):
        raise WaveformError("a state lies outside the counter's range")
    start = states.size - 1
    if states[start] not in LEGAL:
        return None
    while start > 0 and states[start - 1] in LEGAL and legal_successor(int(states[start - 1])) == states[start]:
        start -= 1
    if states.size - 1 - start < settle:
        return None
    return start
