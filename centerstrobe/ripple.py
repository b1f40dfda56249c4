"""Supply ripple on the oscillator core"""

import re

import numpy as np

LEAST_PERIODS = 5


class RippleError(ValueError):
    """A core netlist, path split or edge record from which no ripple figure can be read."""


def core_subcircuit(text, name="vco_core"):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise RippleError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def split_supply(subcircuit, paths, supply="vdd_vco", name="vco_core_split"):
    """The subcircuit with each path's devices on a supply port of their own.

    paths maps a path name to the instance names that it holds. The new ports follow the old
    ones as supply_PATH, in the order of paths. Every device on the supply must belong to exactly
    one path, so that the paths add up to the whole pin."""
    lines = subcircuit.splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt" or supply not in header[2:]:
        raise RippleError(f"the subcircuit has no port {supply}")
    owner = {}
    for path, devices in paths.items():
        for device in devices:
            if device in owner:
                raise RippleError(f"{device} is in both the {owner[device]} and the {path} path")
            owner[device] = path
    moved = set()
    result = [" ".join([header[0], name, *header[2:], *(f"{supply}_{path}" for path in paths)])]
    for line in lines[1:]:
        body, _, _ = line.partition(";")
        tokens = body.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            result.append(line)
            continue
        device = tokens[0]
        if supply not in tokens[1:]:
            if device in owner:
                raise RippleError(f"{device} of the {owner[device]} path is not on {supply}")
            result.append(line)
            continue
        if device not in owner:
            raise RippleError(f"{device} is on {supply} but in no path")
        port = f"{supply}_{owner[device]}"
        result.append(" ".join([device, *(port if token == supply else token for token in tokens[1:])]))
        moved.add(device)
    missing = sorted(set(owner) - moved)
    if missing:
        raise RippleError("no such device in the subcircuit: " + ", ".join(missing))
    result[-1] = re.sub(r"^\.ends\b.*", f".ends {name}", result[-1], flags=re.IGNORECASE)
    return "\n".join(result)


def lock_side(preset, at_preset, target, offset):
    """Level offset from the preset toward the voltage where the frequency meets target."""
    if offset <= 0:
        raise RippleError(f"offset of {offset!r} V")
    return preset - offset if at_preset > target else preset + offset


def crossing(points, target):
    """Voltage at which the straight line through two (volts, Hz) points of a rising curve meets target."""
    (first, low), (second, high) = sorted(points)
    if not second > first or not high > low:
        raise RippleError(f"the frequency does not rise from {first:.3f} to {second:.3f} V")
    return first + (target - low) * (second - first) / (high - low)


def phase_fit(edges, ripple_hz, start, stop):
    """Timing modulation of edges at the ripple frequency, by least squares.

    The edge times from start to stop are fitted with a quadratic trend in the edge count, which
    takes up the carrier frequency and a slow drift, and a cosine and a sine at ripple_hz.
    Returns (carrier Hz, cosine s, sine s, rms residual s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise RippleError("edge times must be a finite list")
    if ripple_hz <= 0 or not stop > start:
        raise RippleError(f"ripple of {ripple_hz!r} Hz over {start!r} to {stop!r} s is no window")
    if (stop - start) * ripple_hz < LEAST_PERIODS - 1e-9:
        raise RippleError(f"the window holds {(stop - start) * ripple_hz:.2f} ripple periods, "
                          f"fewer than {LEAST_PERIODS}")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 20 * LEAST_PERIODS:
        raise RippleError(f"only {inside.size} edges from {start:g} to {stop:g} s")
    spacing = np.diff(inside)
    if np.any(spacing <= 0) or spacing.max() > 1.5 * np.median(spacing):
        raise RippleError("edges are out of order or one is missing")
    count = np.arange(inside.size, dtype=float)
    scale = count[-1]
    angle = 2 * np.pi * ripple_hz * inside
    basis = np.column_stack([np.ones_like(count), count / scale, (count / scale) ** 2, np.cos(angle), np.sin(angle)])
    solution, _, _, _ = np.linalg.lstsq(basis, inside, rcond=None)
    residual = inside - basis @ solution
    period = solution[1] / scale
    return 1 / period, float(solution[3]), float(solution[4]), float(np.sqrt(np.mean(residual ** 2)))


def modulation(edges, ripple_hz, ripple_v, start, stop, phase=0.0):
    """Peak phase (rad) and complex pushing (Hz/V) of a ripple ripple_v * sin(2 pi ripple_hz t + phase).

    The pushing's real part is the frequency rise in phase with the ripple, and its angle is
    negative where the frequency lags the ripple. A carrier f with real pushing K has its edges
    late by K ripple_v / (2 pi f ripple_hz) cos(2 pi ripple_hz t), which is what is inverted here."""
    if ripple_v <= 0:
        raise RippleError(f"ripple of {ripple_v!r} V")
    carrier, cosine, sine, residual = phase_fit(edges, ripple_hz, start, stop)
    timing = complex(cosine, sine)
    peak = 2 * np.pi * carrier * abs(timing)
    pushing = 2 * np.pi * carrier * ripple_hz * timing.conjugate() * np.exp(-1j * phase) / ripple_v
    return {"carrier_hz": carrier, "phase_peak_rad": float(peak), "pushing": complex(pushing),
            "residual_s": residual}


def sine_amplitude(time, value, frequency, start, stop):
    """Peak of the component of value at frequency from start to stop, by least squares."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise RippleError("time and value must be finite and of equal length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or (stop - start) * frequency < 1 - 1e-9:
        raise RippleError(f"window {start:g} to {stop:g} s holds less than one period")
    angle = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.ones(angle.size), time[inside] - start, np.cos(angle), np.sin(angle)])
    solution, _, _, _ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(np.hypot(solution[2], solution[3]))
