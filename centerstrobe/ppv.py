"""Perturbation projection vector from impulse kicks"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import BSpline


class PpvError(ValueError):
    """Crossings or kicks from which no phase response can be read."""


@dataclass
class Ppv:
    """Phase sensitivity of one input against oscillator phase, in cycles per volt-second (Hz/V).

    Phase 0 is a rising differential zero crossing, and phase runs from 0 to 1 over a cycle."""

    frequency: float
    mean: float
    cosines: np.ndarray
    sines: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.mean)
        for n, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(2 * np.pi * n * phase) + b * np.sin(2 * np.pi * n * phase)
        return value

    @property
    def harmonics(self):
        return len(self.cosines)


@dataclass
class KickResponse:
    """Phase of each kick's centre and the lasting phase step that it left, in cycles."""

    phases: np.ndarray
    steps: np.ndarray
    period: float


def checked_crossings(crossings, tolerance=0.2):
    """Crossing times as an array, refused if garbled or if a cycle is missing or doubled."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8:
        raise PpvError(f"{crossings.size} crossings are too few")
    if not np.all(np.isfinite(crossings)):
        raise PpvError("crossing times are not finite")
    intervals = np.diff(crossings)
    if np.any(intervals <= 0):
        raise PpvError("crossing times do not rise")
    typical = np.median(intervals)
    odd = np.flatnonzero(np.abs(intervals / typical - 1) > tolerance)
    if odd.size:
        raise PpvError(f"{odd.size} cycles differ from the median period by more than {tolerance:.0%}, "
                       f"first after {crossings[odd[0]]:.4g} s")
    return crossings


def kick_steps(crossings, kicks, guard, settle, span):
    """Lasting phase step of each kick, from straight lines with one period fitted before and after it.

    guard: time before a kick's centre that its pulse may reach. settle: time after the centre for
    the amplitude to settle. span: length of each fitted stretch. A later kick must not fall inside
    the stretch after an earlier one."""
    crossings = checked_crossings(crossings)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)):
        raise PpvError("kick times are missing or not finite")
    if np.any(np.diff(kicks) < guard + settle + span):
        raise PpvError("kicks are closer together than their fitted stretches")
    index = np.arange(crossings.size)
    phases, steps, periods = [], [], []

    for kick in kicks:
        before = (crossings >= kick - guard - span) & (crossings < kick - guard)
        after = (crossings > kick + settle) & (crossings <= kick + settle + span)
        if before.sum() < 4 or after.sum() < 4:
            raise PpvError(f"the kick at {kick:.4g} s has too few crossings around it")

        # fit one period, two intercepts
        n = np.concatenate([index[before], index[after]])
        side = np.concatenate([np.zeros(before.sum()), np.ones(after.sum())])
        design = np.column_stack([n, 1 - side, side])
        times = np.concatenate([crossings[before], crossings[after]])
        (period, start_before, start_after), *_ = np.linalg.lstsq(design, times, rcond=None)

        # convert to phase in cycles
        phases.append(((kick - start_before) / period) % 1.0)
        steps.append(-(start_after - start_before) / period)
        periods.append(period)

    return KickResponse(np.array(phases), np.array(steps), float(np.median(periods)))


def pulse_factors(time, value, frequency, harmonics):
    """Complex factor by which a pulse of finite width scales each harmonic of a PPV.

    time and value sample the pulse with its base level removed, time measured from the pulse
    centre. Element 0 is 1 for any pulse of nonzero area."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    area = np.trapezoid(value, time)
    if not np.isfinite(area) or area == 0:
        raise PpvError("the kick pulse has no area")
    n = np.arange(harmonics + 1)[:, None]
    return np.trapezoid(value * np.exp(2j * np.pi * n * frequency * time), time, axis=1) / area


def fit(phases, values, frequency, harmonics, factors=None):
    """Fourier fit of the phase response, each harmonic divided by its pulse factor."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise PpvError("phases and responses do not match or are not finite")
    if phases.size < 2 * harmonics + 3:
        raise PpvError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    spread = np.sort(phases)
    gaps = np.diff(np.concatenate([spread, [spread[0] + 1]]))
    if gaps.max() > 1.0 / (2 * harmonics + 1):
        raise PpvError(f"the kicks leave a gap of {gaps.max():.2f} cycles in phase")

    # least squares on cosines and sines
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    complex_terms = solution[1::2] - 1j * solution[2::2]

    # undo the pulse width
    if factors is not None:
        factors = np.asarray(factors)
        if factors.size < harmonics + 1 or np.any(np.abs(factors[1:harmonics + 1]) < 0.3):
            raise PpvError("the kick pulse is too wide for the harmonics asked for")
        complex_terms = complex_terms / factors[1:harmonics + 1]
        mean = solution[0] / factors[0].real
    else:
        mean = solution[0]
    return Ppv(float(frequency), float(mean), complex_terms.real.copy(), -complex_terms.imag.copy())


def extract(crossings, kicks, area, guard, settle, span, harmonics=3, pulse=None):
    """PPV from kick times and the area of each kick (volt-seconds, one value or one a kick).

    pulse: (time from centre, value) of one kick of unit height, to undo a width that is not
    short against a cycle. Returns the fitted PPV and the raw responses in Hz/V."""
    response = kick_steps(crossings, kicks, guard, settle, span)
    area = np.broadcast_to(np.asarray(area, dtype=float), response.steps.shape)
    if np.any(area == 0) or not np.all(np.isfinite(area)):
        raise PpvError("a kick has no area")
    values = response.steps / area
    frequency = 1.0 / response.period
    factors = None if pulse is None else pulse_factors(pulse[0], pulse[1], frequency, harmonics)
    return fit(response.phases, values, frequency, harmonics, factors), response.phases, values


def kick_times(start, period, count, spacing):
    """Centres of count kicks, one every spacing cycles, each a further period/count later in phase."""
    if count < 1 or spacing < 1:
        raise PpvError("a kick train needs at least one kick and one cycle between kicks")
    k = np.arange(count)
    return start + period * (k * spacing + k / count)


def triangle_train(times, width, height, base):
    """PWL points of triangular kicks of the given base width centred on times, one height or one a kick."""
    heights = np.broadcast_to(np.asarray(height, dtype=float), np.shape(times))
    points = [(0.0, base)]
    for centre, peak in zip(times, heights):
        points += [(centre - width / 2, base), (centre, base + peak), (centre + width / 2, base)]
    return points


@dataclass
class Record:
    """Kicks of several pins read from one phase record.

    steps are the lasting phase steps in cycles (an advance is positive) and phases the oscillator
    phase at each kick's centre. settling maps each pin to (delays, phase still to come) after its
    probe kick, in seconds and in cycles for a kick of positive sign. rms is the crossing-time
    residual of the fit in seconds."""

    phases: np.ndarray
    steps: np.ndarray
    period: float
    settling: dict
    rms: float


def spline_knots(start, stop, first, last):
    """Inner knots from start to stop, first apart at the start and spreading to last apart."""
    knots = [start]
    while True:
        spacing = min(first + 0.5 * (knots[-1] - start), last)
        if knots[-1] + 1.5 * spacing > stop:
            return np.array(knots[1:])
        knots.append(knots[-1] + spacing)


def record_steps(crossings, kicks, pins, signs, guard, settle, knot, probes, span, taus=(), average=16, least=4):
    """Lasting step of every kick in one record, over a smooth baseline.

    The record is fitted as a cubic spline in time, one step a kick and, for each pin, exponentials
    of the time constants taus that each of its kicks starts with its own sign. knot gives the
    spline's first and largest knot spacing, because the bias drifts fastest just after start-up.
    Kicks of changing sign keep the steps apart from that drift. Crossings from guard before a kick
    to settle after it are left out, and after a probe kick (probes marks them) everything but the
    last `span` seconds before the next kick. Those left-out crossings, less the fit without the
    probe's own exponentials and averaged over `average` cycles, give the settling of the phase."""
    crossings = checked_crossings(crossings)
    kicks = np.asarray(kicks, dtype=float)
    signs = np.asarray(signs, dtype=float)
    probes = np.asarray(probes, dtype=bool)
    settle = np.broadcast_to(np.asarray(settle, dtype=float), kicks.shape)
    pins = list(pins)
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)):
        raise PpvError("kick times are missing or not finite")
    if len(pins) != kicks.size or signs.shape != kicks.shape or not np.all(np.abs(signs) == 1):
        raise PpvError("every kick needs one pin and a sign of +1 or -1")
    if probes.shape != kicks.shape:
        raise PpvError("every kick must be marked as a probe or not")
    if np.any(np.diff(kicks) <= guard + settle[:-1]):
        raise PpvError("kicks are not in time order or overlap their settling")
    if np.count_nonzero(crossings < kicks[0] - guard) < 4 * average:
        raise PpvError("the record holds too few crossings before the first kick")

    # leave out each kick and the early part of each probe's settling
    ends = np.append(kicks[1:] - guard, crossings[-1] + guard)
    keep = np.ones(crossings.size, dtype=bool)
    for kick, end, wait, probe in zip(kicks, ends, settle, probes):
        begin = end - span if probe else kick + wait
        count = np.count_nonzero((crossings > begin) & (crossings < end))
        if begin < kick + wait or count < least:
            raise PpvError(f"the kick at {kick:.4g} s has {count} settled crossings after it, fewer than {least}")
        keep &= ~((crossings > kick - guard) & (crossings <= begin))

    # refer the crossings to a constant period
    index = np.arange(crossings.size)
    period = float(np.median(np.diff(crossings)))
    deviation = (crossings - crossings[0] - index * period) * 1e15

    # fit a spline baseline and one step a kick
    inner = spline_knots(crossings[0], crossings[-1], *knot)
    knots = np.concatenate([[crossings[0]] * 4, inner, [crossings[-1]] * 4])
    baseline = BSpline.design_matrix(crossings, knots, 3).toarray()
    steps = (crossings[:, None] > kicks[None, :]).astype(float)

    # let each pin's kicks share a settling of fixed time constants
    after = np.clip(crossings[:, None] - kicks[None, :], 0, None)
    tails = {}
    for pin in sorted(set(pins)):
        mine = np.array([name == pin for name in pins])
        tails[pin] = [steps[:, mine] * np.exp(-after[:, mine] / tau) * signs[mine] for tau in taus]
    columns = [shape.sum(axis=1) for pin in sorted(tails) for shape in tails[pin]]
    design = np.column_stack([baseline, steps, *columns])
    solution, *_ = np.linalg.lstsq(design[keep], deviation[keep], rcond=None)
    error = design @ solution - deviation
    rms = float(np.sqrt(np.mean(error[keep] ** 2))) * 1e-15
    shifts = solution[baseline.shape[1]:baseline.shape[1] + kicks.size] * 1e-15
    amplitudes = dict(zip(sorted(tails), solution[baseline.shape[1] + kicks.size:].reshape(len(tails), len(taus))))

    # read the settling after each probe
    settling = {}
    for k in np.flatnonzero(probes):
        inside = np.flatnonzero((crossings > kicks[k] + settle[k]) & (crossings < ends[k]))
        own = sum(amplitude * signs[k] * steps[:, k] * np.exp(-after[:, k] / tau)
                  for amplitude, tau in zip(amplitudes[pins[k]], taus))
        late = np.convolve((error - own)[inside], np.ones(average) / average, mode="valid") * 1e-15
        delays = np.convolve(crossings[inside], np.ones(average) / average, mode="valid") - kicks[k]
        if pins[k] in settling:
            raise PpvError(f"pin {pins[k]} has more than one probe kick")
        settling[pins[k]] = (delays, late / period * signs[k])

    # phase of each kick from the last crossing before it
    last = np.searchsorted(crossings, kicks - guard) - 1
    if np.any(last < 0):
        raise PpvError("a kick comes before the first crossing")
    phases = ((kicks - crossings[last]) / period) % 1.0
    return Record(phases, -shifts / period, period, settling, rms)


def consistent(phases, values, harmonics, tolerance=0.25):
    """Refuse responses where one kick departs from the Fourier fit of the others.

    The departure of each kick is its leave-one-out residual, and the limit is tolerance times the
    rms of the fitted PPV over a cycle, so a kick that never reached the oscillator stands out."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    design = np.column_stack(columns)
    if phases.size <= design.shape[1] or phases.shape != values.shape:
        raise PpvError(f"{phases.size} kicks are too few to check {harmonics} harmonics")
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    leverage = np.einsum("ij,ji->i", design, np.linalg.pinv(design))
    if np.any(leverage > 1 - 1e-9):
        raise PpvError("a kick's phase is not covered by any other kick")
    departure = (values - design @ solution) / (1 - leverage)
    scale = np.sqrt(solution[0] ** 2 + np.sum(solution[1:] ** 2) / 2)
    worst = int(np.argmax(np.abs(departure)))
    if abs(departure[worst]) > tolerance * scale:
        raise PpvError(f"the kick at phase {phases[worst]:.3f} departs by {departure[worst]:.4g} from the "
                       f"others, more than {tolerance:.0%} of the PPV's rms {scale:.4g}")
