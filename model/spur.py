"""Spurs of small periodic frequency modulation"""

import math

from scipy import special


class SpurError(ValueError):
    """A spur asked of a modulation that has no meaning."""


def sideband_dbc(phase_peak_rad):
    """First sideband over the carrier for a sinusoidal phase of this peak, J1 over J0."""
    if not math.isfinite(phase_peak_rad) or phase_peak_rad <= 0:
        raise SpurError(f"phase peak {phase_peak_rad!r} rad is not a positive number")
    if phase_peak_rad >= 2.4:
        raise SpurError(f"phase peak {phase_peak_rad:.3g} rad passes the first zero of J0")
    ratio = special.jv(1, phase_peak_rad) / special.jv(0, phase_peak_rad)
    return 20 * math.log10(ratio)


def fm_spur_dbc(sensitivity_hz_per_v, ripple_v, ripple_hz):
    """Sideband of a ripple of this peak and frequency on a node that moves the frequency by sensitivity."""
    if ripple_hz <= 0 or ripple_v <= 0:
        raise SpurError(f"ripple of {ripple_v!r} V at {ripple_hz!r} Hz is not a modulation")
    return sideband_dbc(abs(sensitivity_hz_per_v) * ripple_v / ripple_hz)
