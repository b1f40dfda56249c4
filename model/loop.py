"""Phase-domain charge-pump loop"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, optimize


class LoopError(ValueError):
    """A loop whose figures have no meaning, or a margin that can't be found."""


@dataclass
class Loop:
    pump_current_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    gain_hz_per_v: float
    ratio: int = 32
    reference_hz: float = 200e6
    latency_s: float = 0.0
    gain_window: np.ndarray = field(default=None)

    def __post_init__(self):
        for name in ("pump_current_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "gain_hz_per_v", "reference_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} of {value!r} is not a positive number")
        if self.ratio < 1 or self.latency_s < 0 or not math.isfinite(self.latency_s):
            raise LoopError(f"ratio {self.ratio!r} or latency {self.latency_s!r} s has no meaning")
        if self.gain_window is not None:
            self.gain_window = np.asarray(self.gain_window, dtype=float)
            if self.gain_window.size == 0 or not np.all(np.isfinite(self.gain_window) & (self.gain_window > 0)):
                raise LoopError("the gain window holds no positive gains")

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def delay_s(self):
        """Loop delay: the measured latency and half a reference period for the sampling detector."""
        return self.latency_s + self.period_s / 2

    def with_gain(self, gain_hz_per_v):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(gain_hz_per_v=gain_hz_per_v, gain_window=None)
        return Loop(**values)

    def filter_nodes(self, f, injection):
        """Node voltages (vctl, zero, vtune) of the filter for a unit injection at each frequency.

        injection is "pump" (1 A into vctl), "r1" or "r3" (1 V in series with that resistor,
        entered as its Norton current)."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        g1, g3 = 1 / self.r1_ohm, 1 / self.r3_ohm
        admittance = np.zeros((s.size, 3, 3), dtype=complex)
        admittance[:, 0, 0] = s * self.c2_f + g1 + g3
        admittance[:, 0, 1] = admittance[:, 1, 0] = -g1
        admittance[:, 0, 2] = admittance[:, 2, 0] = -g3
        admittance[:, 1, 1] = g1 + s * self.c1_f
        admittance[:, 2, 2] = g3 + s * self.c3_f
        sources = {"pump": (1, 0, 0), "r1": (-g1, g1, 0), "r3": (-g3, 0, g3)}
        if injection not in sources:
            raise LoopError(f"no injection point named {injection!r}")
        currents = np.broadcast_to(np.array(sources[injection], dtype=complex), (s.size, 3))
        return np.linalg.solve(admittance, currents[..., None])[..., 0]

    def impedance(self, f):
        """Transimpedance from pump current to vtune, in Ohm."""
        return self.filter_nodes(f, "pump")[:, 2]

    def forward(self, f):
        """Output phase in rad for one volt of vtune, the oscillator as an integrator."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        return 2 * np.pi * self.gain_hz_per_v / s

    def open_loop(self, f):
        """Loop gain around the detector, with the loop delay."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        detector = self.pump_current_a / (2 * np.pi)
        return detector * self.impedance(f) * self.forward(f) / self.ratio * np.exp(-s * self.delay_s)

    def transfers(self, f):
        """Closed-loop transfers to the output phase (rad) from each injection point.

        reference in rad/rad of reference phase, pump in rad/A, vco in rad/rad, r1 and r3 in rad/V."""
        gain = self.open_loop(f)
        closed = 1 / (1 + gain)
        forward = self.forward(f)
        return {
            "reference": self.ratio * gain * closed,
            "pump": self.impedance(f) * forward * closed,
            "vco": closed,
            "r1": self.filter_nodes(f, "r1")[:, 2] * forward * closed,
            "r3": self.filter_nodes(f, "r3")[:, 2] * forward * closed,
        }


def crossover_hz(loop, low=1e3, high=None):
    """Lowest frequency where the loop gain falls through one."""
    high = high or loop.reference_hz / 2
    grid = np.geomspace(low, high, 2000)
    magnitude = np.abs(loop.open_loop(grid))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or falls.size == 0:
        raise LoopError("the loop gain does not cross one between "
                        f"{low / 1e3:.0f} kHz and {high / 1e6:.0f} MHz")
    index = falls[0]
    return optimize.brentq(lambda f: abs(loop.open_loop(f)[0]) - 1, grid[index], grid[index + 1], xtol=1e-3)


def margin_at_gain(loop):
    """Phase margin in degrees at the loop's own gain."""
    f = crossover_hz(loop)

    # take the delay's phase apart, so that no angle wraps
    s = 2j * np.pi * f
    undelayed = loop.open_loop(f)[0] * np.exp(s * loop.delay_s)
    return math.degrees(np.angle(-undelayed)) - 360 * f * loop.delay_s


def phase_margin_deg(loop):
    """Least phase margin over the band's tune window, or at the loop's gain where no window is given."""
    gains = loop.gain_window if loop.gain_window is not None else [loop.gain_hz_per_v]
    return min(margin_at_gain(loop.with_gain(gain)) for gain in gains)


def phase_step_response(loop, step_s, cycles):
    """Change of the (fb - ref) offset at each reference edge after the reference is delayed by step_s.

    Edge 0 is the first delayed reference edge."""
    return sampled_offsets(loop, np.zeros(4), step_s, cycles)


def sampled_offsets(loop, initial, step_s, cycles):
    """(fb - ref) offset at each reference edge, from a state of vctl, zero and vtune about the lock
    voltage and the fb offset, with the reference delayed by step_s.

    The pump drives the filter for the time between the two edges, up when ref leads, and the
    oscillator integrates vtune between pulses. fb at the detector follows the oscillator's phase
    after the latency. A pulse is cut at one period, where the detector saturates."""
    if cycles < 1:
        raise LoopError(f"{cycles!r} cycles asked")
    period = loop.period_s
    if loop.latency_s >= period:
        raise LoopError(f"a latency of {loop.latency_s * 1e9:.2f} ns exceeds the reference period")

    # order the state as vctl, zero, vtune and the fb offset
    g1, g3 = 1 / loop.r1_ohm, 1 / loop.r3_ohm
    state_matrix = np.array([
        [-(g1 + g3) / loop.c2_f, g1 / loop.c2_f, g3 / loop.c2_f, 0],
        [g1 / loop.c1_f, -g1 / loop.c1_f, 0, 0],
        [g3 / loop.c3_f, 0, -g3 / loop.c3_f, 0],
        [0, 0, -loop.gain_hz_per_v / (loop.ratio * loop.reference_hz), 0],
    ])
    pump_input = np.array([1 / loop.c2_f, 0, 0, 0])
    propagators = {}

    def advance(state, duration, current=0.0):
        if duration <= 0:
            return state
        key = (round(duration * 1e16), current)
        if key not in propagators:
            augmented = np.zeros((5, 5))
            augmented[:4, :4] = state_matrix
            augmented[:4, 4] = pump_input * current
            propagators[key] = linalg.expm(augmented * duration)
        return (propagators[key] @ np.append(state, 1.0))[:4]

    # step each edge through one period
    state = np.array(initial, dtype=float)
    now = -loop.latency_s
    offsets = np.empty(cycles)
    for k in range(cycles):
        edge = k * period
        feedback = state[3]
        offsets[k] = feedback - step_s
        current = loop.pump_current_a if feedback > step_s else -loop.pump_current_a

        # pump between the edges, then run free to the next sample of fb
        begin = max(edge + min(feedback, step_s), now)
        end = min(max(edge + max(feedback, step_s), begin), begin + period - loop.latency_s)
        state = advance(state, begin - now)
        state = advance(state, end - begin, current)
        now = edge + period - loop.latency_s
        state = advance(state, now - end)
    return offsets
