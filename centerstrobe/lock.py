"""Closed-loop decks and lock measurements"""

import re
from pathlib import Path

import numpy as np

from centerstrobe import waves

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "pll_analog.sp"
REFERENCE = 200e6
RATIO = 32
TARGET = REFERENCE * RATIO


class LockError(ValueError):
    """A lock run whose edges, currents or netlist can't give the figure asked for."""


def top_instances(path=TOP, ground="0"):
    """Instance lines of the analog top, so that a deck can place them at its own top level.

    ngspice probes currents only at pins of top-level instances, so the benches that measure the
    pump charge take the top's own instance list rather than a copy of it. Its port names become
    the deck's nets, and vss becomes ground."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+pll_analog\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise LockError(f"{path} holds no pll_analog subcircuit")
    lines = [line.split(" ; ")[0].rstrip() for line in match[1].splitlines()]
    instances = [" ".join(ground if word == "vss" else word for word in line.split())
                 for line in lines if line[:1].lower() == "x"]
    if len(instances) < 10:
        raise LockError(f"pll_analog holds only {len(instances)} instances")
    return "\n".join(instances)


def free_preset(instances, net="preset_hold"):
    """Instance lines with the preset's hold pin moved to a net of its own, tied low."""
    lines = instances.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:2] == ["xpreset", "hold"]]
    if len(found) != 1:
        raise LockError("the instances hold no single xpreset with hold as its first pin")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join([words[0], net, *words[2:]])
    return "\n".join(lines + [f"v{net} {net} 0 0"])


def reference_pwl(rising, high, rise, width):
    """PWL points of a square wave with linear edges whose rising edges cross half-way at the given times."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < 1 or np.any(np.diff(rising) <= width + rise) or rising[0] <= rise:
        raise LockError("reference edges must be ordered, start after one edge time, and leave room for the high phase")
    points = [(0.0, 0.0)]
    for edge in rising:
        start = edge - rise / 2
        points += [(start, 0.0), (start + rise, high), (start + rise + width, high), (start + 2 * rise + width, 0.0)]
    return points


def pwl_text(points):
    """PWL source argument from (time, value) points."""
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def cycle_charges(time, current, marks):
    """Charge of current in each interval between successive marks."""
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2 or np.any(np.diff(marks) <= 0):
        raise LockError("charge windows need at least two rising marks")
    return np.array([waves.charge(time, current, a, b) for a, b in zip(marks[:-1], marks[1:])])


def correction_ratio(time, current, reference, step_index, step, pump_current, lead):
    """Extra pump charge in the cycle after a reference step over the charge that the step asks for.

    current flows into vctl. Windows start lead seconds before each reference edge, so that a
    down pulse started by an early feedback edge falls in the window of its reference edge. A later
    reference (positive step) must draw charge out of vctl, so the right sign gives a positive ratio."""
    reference = np.asarray(reference, dtype=float)
    if not 1 <= step_index < reference.size - 1:
        raise LockError(f"step at edge {step_index} leaves no cycle before and after it")
    if step == 0 or pump_current <= 0:
        raise LockError("a correction needs a nonzero step and a positive pump current")
    marks = reference[step_index - 1:step_index + 2] - lead
    before, after = cycle_charges(time, current, marks)
    return float(-(after - before) / (pump_current * step))


def step_room(crossings, edge):
    """Time from edge to the nearest oscillator crossing before and after it."""
    crossings = np.asarray(crossings, dtype=float)
    earlier = crossings[crossings < edge]
    later = crossings[crossings >= edge]
    if earlier.size == 0 or later.size == 0:
        raise LockError("the edge has no oscillator crossing on both sides")
    return float(edge - earlier[-1]), float(later[0] - edge)


def supply_power(time, currents, volts, start, stop):
    """Mean power drawn from supplies whose source currents (ngspice sign: negative when sourcing) are given."""
    if len(currents) != len(volts) or not currents:
        raise LockError("one supply voltage is needed for each current")
    return float(sum(-volt * waves.average(time, current, start, stop) for current, volt in zip(currents, volts)))


def lock_point(curve, preset, reach):
    """Tune voltage at which a cubic tuning curve (in volts from preset) meets the target, and its slope there."""
    roots = np.roots(np.asarray(curve, dtype=float) - np.array([0, 0, 0, TARGET]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    inside = real[np.abs(real) <= reach]
    if inside.size == 0:
        raise LockError(f"the tuning curve does not reach {TARGET / 1e9:g} GHz within {reach:g} V of the preset")
    offset = inside[np.argmin(np.abs(inside))]
    return preset + float(offset), float(np.polyval(np.polyder(curve), offset))


def taylor(curve, offset):
    """Value and the first three Taylor terms of a cubic at offset."""
    return tuple(float(np.polyval(np.polyder(curve, n), offset) / np.prod(np.arange(1, n + 1))) for n in range(4))


def first_regular_edge(time, fb, level):
    """First rising edge of fb that ends a low phase of half a reference period, within 5%."""
    rising = waves.crossings(time, fb, level, "rise")
    falling = waves.crossings(time, fb, level, "fall")
    for edge in rising:
        before = falling[falling < edge]
        if before.size and abs((edge - before[-1]) * REFERENCE - 0.5) < 0.025:
            return float(edge)
    raise LockError("fb has no low phase of half a reference period")


def in_order_past(time, fb, level, after):
    """Whether fb has run in order (see first_regular_edge) and time reaches after seconds past that edge."""
    try:
        edge = first_regular_edge(time, fb, level)
    except LockError:
        return False
    return bool(time[-1] >= edge + after)


def chain_latency(stages, settle, least=0.25):
    """Sum of each stage's delay from the rising clock edge before its output edge, at the last output edge.

    stages: rising edge times of the clock and of each output in turn. A stage near its speed limit
    can take longer than one clock period, so a delay under least of a clock period is taken to
    belong to the clock edge before, and each stage is read from a quarter to one and a quarter
    periods."""
    latency = 0.0
    for clock, output in zip(stages[:-1], stages[1:]):
        clock = np.asarray(clock, dtype=float)
        output = np.asarray(output, dtype=float)
        output = output[output > settle]
        if output.size < 2 or clock.size < 3 or clock[0] >= output[-1]:
            raise LockError("a stage of the chain has no edges after its clock started")
        period = float(np.median(np.diff(clock[clock > settle])))
        delay = output[-1] - clock[np.searchsorted(clock, output[-1]) - 1]
        latency += delay + (period if delay < least * period else 0.0)
    return float(latency)


def step_capacitance(time, current, step_time, step, before, after):
    """Capacitance seen by a source that steps by step volts at step_time, from its charge.

    The charge is averaged over the windows before and after, each a whole number of cycles of any
    ripple, so that the tank's current through the varactor drops out. current is the source's
    branch current in ngspice's sign (positive into the source)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    early = (time > step_time - before[1]) & (time < step_time - before[0])
    late = (time > step_time + after[0]) & (time < step_time + after[1])
    if early.sum() < 2 or late.sum() < 2:
        raise LockError("the step's averaging windows lie outside the run")
    return float(-(np.mean(charge[late]) - np.mean(charge[early])) / step)


def finite(values, least, what):
    """values as a one-dimensional array of at least least finite numbers, or LockError."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise LockError(f"{what} must be at least {least} finite numbers")
    return values


def drift(offsets):
    """Slope of a straight line through offsets taken once a reference cycle, in seconds a cycle."""
    offsets = finite(offsets, 3, "the offsets before the step")
    return float(np.polyfit(np.arange(offsets.size), offsets, 1)[0])


def tail_slope(offsets, cycles):
    """Slope of a straight line through the last cycles offsets of a settling run, in seconds a cycle."""
    offsets = finite(offsets, max(cycles, 3), "the settling offsets")
    return drift(offsets[-cycles:])


def step_change(before, after):
    """Change of the (fb - ref) offset at each edge from the first delayed one, with the trend taken off.

    A straight line through the offsets before the step is carried on over the edges after it
    and subtracted, so that a drift that began before the step does not count as response."""
    before = finite(before, 3, "the offsets before the step")
    after = finite(after, 1, "the offsets after the step")
    slope, start = np.polyfit(np.arange(before.size), before, 1)
    carried = start + slope * np.arange(before.size, before.size + after.size)
    return after - carried


def step_agreement(before, after, predicted, step):
    """Largest difference of the measured and predicted offset change after a reference step, in % of the step."""
    change = step_change(before, after)
    predicted = finite(predicted, 1, "the predicted response")
    if predicted.size != change.size:
        raise LockError(f"{change.size} measured edges against {predicted.size} predicted")
    if not np.isfinite(step) or step == 0:
        raise LockError("the agreement needs a nonzero step")
    return float(100 * np.max(np.abs(change - predicted)) / abs(step))


def secant_voltage(volts, frequency, gain, reach, target=TARGET):
    """Tune voltage at which a line of slope gain through (volts, frequency) meets target, moved reach at most."""
    if not all(np.isfinite([volts, frequency, gain, reach])) or gain <= 0 or reach <= 0:
        raise LockError("a secant step needs a finite point, a positive gain and a positive reach")
    return float(volts + np.clip((target - frequency) / gain, -reach, reach))


def retune_voltage(volts, drift, gain, target=TARGET, reference=REFERENCE):
    """Tune voltage that cancels a drift of fb against ref (seconds a reference cycle, positive when fb lags).

    fb lags more each cycle when the oscillator runs slow, by -(f - target) / (target x reference)."""
    if not all(np.isfinite([volts, drift, gain])) or gain <= 0:
        raise LockError("a retune needs a finite voltage and drift and a positive gain")
    return float(volts + target * drift * reference / gain)


def lift(time, vctl, zero, lag, edge, early=1.5e-9, late=0.5e-9):
    """How far the tank's start lifts vctl above C1: lag plus the mean of vctl - C1 just before edge."""
    if not np.isfinite(lag):
        raise LockError("the lift needs a finite lag")
    difference = np.asarray(vctl, dtype=float) - np.asarray(zero, dtype=float)
    return float(lag + waves.average(time, difference, edge - early, edge - late))


def crossing_voltage(volts, frequencies, target=TARGET):
    """Tune voltage at which the straight line through two (volts, frequency) points meets target."""
    volts = finite(volts, 2, "the tune voltages")
    frequencies = finite(frequencies, 2, "the frequencies")
    if volts.size != 2 or frequencies.size != 2:
        raise LockError("the lock voltage is read from exactly two points")
    if volts[0] == volts[1] or frequencies[0] == frequencies[1]:
        raise LockError("two points at one voltage or one frequency give no slope")
    slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
    return float(volts[0] + (target - frequencies[0]) / slope), float(slope)


def settle_time(times, offsets, tolerance, judged):
    """Time of the last offset outside tolerance of the mean of the last judged offsets.

    A run whose last offset outside lies among the judged ones has not settled before them, and
    raises LockError."""
    times = finite(times, judged + 1, "the edge times")
    offsets = finite(offsets, judged + 1, "the offsets")
    if times.size != offsets.size:
        raise LockError(f"{times.size} edge times against {offsets.size} offsets")
    settled = np.mean(offsets[-judged:])
    outside = np.flatnonzero(np.abs(offsets - settled) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= offsets.size - judged:
        raise LockError(f"the offset was still settling {offsets.size - outside[-1]} edges before the end, "
                        f"inside the last {judged} judged")
    return float(times[outside[-1]])
