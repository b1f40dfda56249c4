"""Perturbation projection vector from impulse kicks"""

from dataclasses import dataclass

import numpy as np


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
    """PWL points of triangular kicks of the given base width centred on times."""
    points = [(0.0, base)]
    for centre in times:
        points += [(centre - width / 2, base), (centre, base + height), (centre + width / 2, base)]
    return points
