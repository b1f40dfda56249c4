"""Temperature span of one calibration"""

import math
from dataclasses import dataclass

MONITOR_LOW = 0.35
MONITOR_HIGH = 0.80


class HoldError(ValueError):
    """A case whose temperatures, lock voltages or window give no span."""


def drift_span(calibration_c, other_c, calibrated_v, moved_v, low=MONITOR_LOW, high=MONITOR_HIGH):
    """Span (C) from the calibration temperature toward the other one over which the lock voltage stays in the window.

    The lock voltage is taken linear in temperature between its two ends,
    v(T) = v_c + (v_o - v_c) (T - T_c) / (T_o - T_c), and leaves the window where v(T) meets its edge."""
    values = (calibration_c, other_c, calibrated_v, moved_v, low, high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise HoldError(f"temperatures, voltages and window must be finite numbers, not {values}")
    if calibration_c == other_c:
        raise HoldError(f"calibration and other temperature are both {calibration_c:g} C")
    if not low < high:
        raise HoldError(f"the window from {low:g} to {high:g} V is empty")
    full = abs(other_c - calibration_c)

    # outside already at the calibration
    if not low <= calibrated_v <= high:
        return 0.0

    # inside all the way
    if low <= moved_v <= high:
        return float(full)

    # share of the way to the edge it leaves by
    edge = high if moved_v > high else low
    return float(full * (edge - calibrated_v) / (moved_v - calibrated_v))


@dataclass(frozen=True)
class Case:
    """One calibration: supply, the temperature it is made at, the one it moves to, and the lock voltage at each."""

    supply_v: float
    calibration_c: float
    other_c: float
    calibrated_v: float
    moved_v: float

    def span(self, low=MONITOR_LOW, high=MONITOR_HIGH):
        return drift_span(self.calibration_c, self.other_c, self.calibrated_v, self.moved_v, low, high)


def calibration_hold(cases, low=MONITOR_LOW, high=MONITOR_HIGH):
    """Least span over the cases, and the case that sets it."""
    cases = list(cases)
    if not cases:
        raise HoldError("no calibration case to take a span from")
    if not all(isinstance(case, Case) for case in cases):
        raise HoldError("every case must be a hold.Case")
    spans = [case.span(low, high) for case in cases]
    index = min(range(len(cases)), key=spans.__getitem__)
    return spans[index], cases[index]
