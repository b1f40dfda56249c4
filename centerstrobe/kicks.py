"""PPV extraction from small kicks on the oscillator's pins"""

import resource
from dataclasses import dataclass

import numpy as np
from scipy.linalg import hadamard

from centerstrobe import lock, oscillator, ppv, spice, waves

PINS = ("vtune", "vdd_vco", "tank")
KICKS = 16
HARMONICS = 6
LEAST_HARMONICS = 3
CHECK_HARMONICS = 4
CHECK_TOLERANCE = 0.5
KICK_WIDTH = 20e-12
KICK_HEIGHT = 0.15
TANK_CHARGE = 5e-15
GAPS = {"vtune": 32, "vdd_vco": 56, "tank": 24}
PROBE_CYCLES = 160
SETTLE_CYCLES = 8
SPAN_CYCLES = 32
FIRST_KICK = 36e-9
FIT_FROM = 12e-9
KNOTS = (12e-9, 128e-9)
TAUS = (1e-9, 3e-9, 10e-9)
STEP = f"{oscillator.KICK_STEP * 1e12:g}p"
STATIC_STEP = 0.03
STATIC_WINDOW = (8e-9, 14e-9)
PLACING_WINDOW = (16e-9, 26e-9)
SETTLED_SHARE = 0.01
SUPPLY_LINE = "vcore_supply vdd_vco 0 {vdd}"


def progress(text):
    print(text, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class KickSet:
    """PPVs of several pins from one kick transient, with their checks against static runs.

    residual_pct is the largest phase still to come at the next kick after a pin's probe kick, as
    a share of the step that a kick leaves at the PPV's mean, or at the amplitude of its first
    harmonic for the tank. settling_cycles is the delay after which that share stays under
    SETTLED_SHARE. The tank's PPV is in Hz/A, or cycles a coulomb. early holds each static pin's
    two frequencies over STATIC_WINDOW, pin driven low and high."""

    ppv: dict
    residual_pct: dict
    settling_cycles: dict
    static: dict
    mean_error_pct: dict
    phases: dict
    values: dict
    frequency: float
    rms_fs: float
    cpu_s: float
    early: dict


def schedule(pins, frequency, start=FIRST_KICK):
    """Kick times, pins, signs and probe marks for KICKS kicks a pin, interleaved.

    Each pin's kicks step through the cycle in phase, with signs from sign_patterns. The middle
    round holds one probe kick a pin, followed by PROBE_CYCLES quiet cycles in which the phase
    settles."""
    period = 1 / frequency
    pattern = sign_patterns(len(pins))
    times, names, signs, probes = [], [], [], []
    moment = start
    for round_index in range(KICKS):
        for order, pin in enumerate(pins):
            probe = round_index == KICKS // 2
            phase = (round_index + order / len(pins)) / KICKS
            times.append(moment + phase * period)
            names.append(pin)
            signs.append(pattern[order, round_index])
            probes.append(probe)
            moment += (PROBE_CYCLES if probe else GAPS[pin]) * period
    return np.array(times), names, np.array(signs), np.array(probes), moment + SPAN_CYCLES * period


def sign_patterns(count):
    """Signs of each pin's kicks: Walsh rows of the highest sequency, one a pin.

    Any two rows are orthogonal, so a slow settling after one pin's kicks adds nothing to another
    pin's mean, and every row changes sign often enough to stay apart from the drift of the bias."""
    rows = hadamard(KICKS)
    changes = np.count_nonzero(np.diff(rows, axis=1), axis=1)
    return rows[np.argsort(-changes)[:count]]


def areas(pin):
    """Area of one kick of positive sign: volt-seconds, or coulombs for the tank."""
    return TANK_CHARGE if pin == "tank" else KICK_HEIGHT * KICK_WIDTH / 2


def kick_netlist(corner, band, volts, times, names, signs):
    """Oscillator bench with every pin's kicks as triangles of KICK_WIDTH."""
    def train(pin, base, height):
        mine = np.array([name == pin for name in names])
        return lock.pwl_text(ppv.triangle_train(times[mine], KICK_WIDTH, height * signs[mine], base))

    tune = (f"vtune_drive vtune 0 {train('vtune', volts, KICK_HEIGHT)}" if "vtune" in names
            else f"vtune_drive vtune 0 {volts:.6f}")
    body = oscillator.netlist(band, tune, load=oscillator.divider_load(corner))
    if "vdd_vco" in names:
        if SUPPLY_LINE not in body:
            raise spice.SimulationError("the oscillator bench no longer feeds vdd_vco from vcore_supply")
        body = body.replace(SUPPLY_LINE, f"vcore_supply vdd_vco 0 {train('vdd_vco', corner.vdd, KICK_HEIGHT)}")
    if "tank" in names:
        body += f"\n* charge kicks into tank_p\nikick 0 tank_p {train('tank', 0.0, 2 * TANK_CHARGE / KICK_WIDTH)}\n"
    return body


def run_crossings(corner, name, body, stop, step=STEP):
    """Rising differential zero crossings of the tank from one transient."""
    table = corner.folder / f"{name}.txt"
    saves = "v(tank_p) v(tank_n)"
    body += f"\n.save {saves}\n" + spice.control(f"tran {step} {stop:.6e}", f"wrdata {table} {saves}")
    spice.run(corner, name, body)
    data = spice.table(table, ["time", "v(tank_p)", "v(tank_n)"])
    return waves.differential_crossings(data["time"], data["v(tank_p)"], data["v(tank_n)"], "rise")


def static_sensitivity(corner, band, volts, pin, name, window=STATIC_WINDOW):
    """Gain (vtune) or pushing (vdd_vco) in Hz/V and the mean frequency, from two runs with the pin
    driven STATIC_STEP either side and measured over window, with the frequencies of both runs over
    STATIC_WINDOW as well."""
    frequencies, early = [], []
    load = oscillator.divider_load(corner)
    for sign in (-1, 1):
        if pin == "vtune":
            body = oscillator.netlist(band, f"vtune_drive vtune 0 {volts + sign * STATIC_STEP:.6f}", load=load)
        else:
            body = oscillator.netlist(band, f"vtune_drive vtune 0 {volts:.6f}", load=load)
            if SUPPLY_LINE not in body:
                raise spice.SimulationError("the oscillator bench no longer feeds vdd_vco from vcore_supply")
            body = body.replace(SUPPLY_LINE, f"vcore_supply vdd_vco 0 {corner.vdd + sign * STATIC_STEP:.6f}")
        crossings = run_crossings(corner, f"{name}_{pin}{sign:+d}", body, max(window[1], STATIC_WINDOW[1]))
        frequencies.append(waves.frequency(crossings, *window))
        early.append(waves.frequency(crossings, *STATIC_WINDOW))
    gain = (frequencies[1] - frequencies[0]) / (2 * STATIC_STEP)
    return gain, (frequencies[0] + frequencies[1]) / 2, tuple(early)


def settling(delays, late, step, gap):
    """Largest phase still to come from gap on, and the delay from which it stays small, as shares of step."""
    share = np.abs(late) / abs(step)
    after = delays >= gap
    if not np.any(after):
        raise ppv.PpvError("the probe ends before the next kick would come")
    above = np.flatnonzero(share > SETTLED_SHARE)
    if above.size == 0:
        settled = delays[0]
    elif above[-1] + 1 < delays.size:
        settled = delays[above[-1] + 1]
    else:
        settled = np.inf
    return float(np.max(share[after])), float(settled)


def covered_harmonics(phases):
    """Most harmonics, up to HARMONICS, that the largest gap between kick phases allows.

    The bias drifts by a few tenths of a MHz after start-up, which moves the kicks of a 330 ns run
    by up to a tenth of a cycle, so a pin may lose its highest harmonics at one corner."""
    spread = np.sort(np.asarray(phases, dtype=float) % 1.0)
    gap = np.max(np.diff(np.concatenate([spread, [spread[0] + 1]])))
    harmonics = min(HARMONICS, int(np.floor((1 / gap - 1) / 2)))
    if harmonics < LEAST_HARMONICS:
        raise ppv.PpvError(f"the kicks leave a gap of {gap:.2f} cycles in phase, too wide for "
                           f"{LEAST_HARMONICS} harmonics")
    return harmonics


def extract_set(corner, band, volts, frequency, pins=("vtune", "vdd_vco"), name="kicks"):
    """PPVs of the given pins from one transient of interleaved kicks, checked against static runs.

    The mean frequency of the first pin's static runs spaces the kicks, and frequency serves only
    for the tank alone, where it must be the core's own at volts or the kicks bunch in phase."""
    pins = tuple(pins)
    unknown = [pin for pin in pins if pin not in PINS]
    if unknown or not pins or len(set(pins)) != len(pins):
        raise ppv.PpvError(f"pins must be distinct names from {PINS}, not {pins}")
    began = cpu_seconds()

    # measure the static figures
    static, centres, early = {}, [], {}
    for pin in pins:
        if pin != "tank":
            window = PLACING_WINDOW if not centres else STATIC_WINDOW
            static[pin], centre, early[pin] = static_sensitivity(corner, band, volts, pin, name, window)
            centres.append(centre)
            progress(f"kicks: static {'gain' if pin == 'vtune' else 'pushing'} of {pin} is "
                     f"{static[pin] / 1e6:.1f} MHz/V with the pin driven, at {centre / 1e9:.4f} GHz")

    # space the kicks by the measured period
    # A frequency 1.6 MHz off moves the kicks of a 330 ns run by half a cycle in phase, so the first
    # pair of static runs sets the period, measured late enough that the bias has nearly settled.
    if centres:
        progress(f"kicks: the core runs {(centres[0] - frequency) / 1e6:+.2f} MHz from the given frequency")
        frequency = centres[0]
    period = 1 / frequency

    # run the kick train
    times, names, signs, probes, stop = schedule(pins, frequency)
    progress(f"kicks: {times.size} kicks on {', '.join(pins)} in one run of {stop * 1e9:.0f} ns at {STEP} steps")
    crossings = run_crossings(corner, name, kick_netlist(corner, band, volts, times, names, signs), stop)
    crossings = crossings[crossings > FIT_FROM]
    settle = SETTLE_CYCLES * period
    record = ppv.record_steps(crossings, times, names, signs, guard=KICK_WIDTH, settle=settle, knot=KNOTS,
                              probes=probes, span=SPAN_CYCLES * period, taus=TAUS)
    progress(f"kicks: record fitted to {record.rms * 1e15:.2f} fs rms, period {record.period * 1e12:.3f} ps")

    # fit each pin's PPV and check it
    pulse_time = np.linspace(-KICK_WIDTH / 2, KICK_WIDTH / 2, 201)
    pulse = (pulse_time, 1 - 2 * np.abs(pulse_time) / KICK_WIDTH)
    factors = ppv.pulse_factors(*pulse, 1 / record.period, HARMONICS)
    result = {key: {} for key in ("ppv", "residual", "settling", "error", "phases", "values")}
    for pin in pins:
        mine = np.array([item == pin for item in names])
        values = record.steps[mine] / (signs[mine] * areas(pin))
        harmonics = covered_harmonics(record.phases[mine])
        ppv.consistent(record.phases[mine], values, min(CHECK_HARMONICS, harmonics), CHECK_TOLERANCE)
        found = ppv.fit(record.phases[mine], values, 1 / record.period, harmonics, factors)
        delays, late = record.settling[pin]
        scale = np.hypot(found.cosines[0], found.sines[0]) if pin == "tank" else found.mean
        residual, settled = settling(delays, late, scale * areas(pin), GAPS[pin] * period)
        result["ppv"][pin] = found
        result["residual"][pin] = 100 * residual
        result["settling"][pin] = settled / period
        result["phases"][pin] = record.phases[mine]
        result["values"][pin] = values
        if pin == "tank":
            text = f"kicks: tank PPV first harmonic {np.hypot(found.cosines[0], found.sines[0]):.4g} Hz/A"
        else:
            text = f"kicks: {pin} PPV mean {found.mean / 1e6:.1f} MHz/V"
        text += f" from {harmonics} harmonics"
        if pin in static:
            result["error"][pin] = 100 * (found.mean - static[pin]) / static[pin]
            text += f", {result['error'][pin]:+.1f}% against static"
        progress(text + f", residual at the next kick {100 * residual:.2f}% of a step, "
                 f"settled within {SETTLED_SHARE:.0%} after {settled / period:.0f} cycles")
    cpu = cpu_seconds() - began
    progress(f"kicks: {cpu:.0f} s of CPU for the static and kick runs")
    return KickSet(result["ppv"], result["residual"], result["settling"], static, result["error"],
                   result["phases"], result["values"], 1 / record.period, record.rms * 1e15, cpu, early)
