"""Detector and pump runs and measurements"""

import math

import numpy as np

from centerstrobe import lock, spice, waves
from centerstrobe.blocks import progress

PERIOD = 1 / lock.REFERENCE
EDGE = 100e-12
RELEASE = 1e-9
FIRST_EDGE = 2e-9
LEAD = 1e-9
STEP = "50p"
LEVEL_OHMS = (1.0, 1e6)
COLUMNS = ["time", "i(xcp:vctl)", "v(ref_in)", "v(fb_in)", "v(up)", "v(dn)"]


class PumpError(ValueError):
    """Charges, pulses or ripple from which a detector or pump figure can't be read."""


def zero_offset(offsets, charges):
    """Offset at which the line through two (offset, charge) points crosses zero charge, and its slope.

    Charge flows into vctl and offsets are fb minus ref, so a later fb must give more charge."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != (2,) or charges.shape != (2,):
        raise PumpError("a zero-charge offset needs exactly two points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("offsets and charges must be finite")
    if offsets[1] == offsets[0]:
        raise PumpError("the two points share one offset")
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if slope <= 0:
        raise PumpError(f"charge falls as fb comes later ({slope * 1e-6:.3g} fC/ps), the detector or pump is reversed")
    return float(offsets[0] - charges[0] / slope), float(slope)


def bracketed(offsets, zero):
    """True where zero lies between the two offsets."""
    low, high = sorted(offsets)
    return bool(low <= zero <= high)


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("a worst case needs finite values")
    return float(values[np.argmax(np.abs(values))])


def high_intervals(time, value, level):
    """(start, stop) of each stretch above level that begins and ends inside the run."""
    rising = waves.crossings(time, value, level, "rise")
    falling = waves.crossings(time, value, level, "fall")
    intervals = []
    for start in rising:
        later = falling[falling > start]
        if later.size:
            intervals.append((float(start), float(later[0])))
    return intervals


def overlap(time, up, down, level, start, stop):
    """Time for which up and down are both above level, in pulses that rise between start and stop."""
    ups = [pulse for pulse in high_intervals(time, up, level) if start <= pulse[0] < stop]
    downs = [pulse for pulse in high_intervals(time, down, level) if start <= pulse[0] < stop]
    if not ups or not downs:
        raise PumpError(f"up or down gives no whole pulse between {start:g} and {stop:g} s")
    both = 0.0
    for up_start, up_stop in ups:
        for down_start, down_stop in downs:
            both += max(0.0, min(up_stop, down_stop) - max(up_start, down_start))
    return both


def dead_zone(offsets, charges, share=0.5):
    """Width of the offsets over which charge rises by less than share of the live gain, and that gain.

    The sweep must cross zero charge, and the mean slope of its two end segments stands for the
    live gain."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 4:
        raise PumpError("a dead-zone sweep needs at least four points of offset and charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("offsets and charges must be finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise PumpError("the sweep repeats an offset")
    if not charges[0] < 0 < charges[-1]:
        raise PumpError("the sweep does not cross zero charge from below")
    slopes = np.diff(charges) / np.diff(offsets)
    gain = float(slopes[0] + slopes[-1]) / 2
    if gain <= 0:
        raise PumpError("the sweep's end segments do not rise")
    return float(np.sum(np.diff(offsets)[slopes < share * gain])), gain


def harmonics(time, value, start, period, cycles, count):
    """Complex peak amplitudes of harmonics 1 to count of value over whole periods from start."""
    time, value = waves.checked(time, value)
    stop = start + cycles * period
    if cycles < 1 or count < 1 or not time[0] <= start < stop <= time[-1]:
        raise PumpError(f"{cycles} periods from {start:g} s do not fit in the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    orders = np.arange(1, count + 1)
    rotation = np.exp(-2j * np.pi * np.outer(orders, t - start) / period)
    return 2 * np.trapezoid(rotation * v, t, axis=1) / (stop - start)


def cycle_drift(time, value, start, period, cycles):
    """Slope (per second) of the means of whole periods from start, first to last."""
    time, value = waves.checked(time, value)
    if cycles < 2:
        raise PumpError("a drift needs at least two periods")
    first = waves.average(time, value, start, start + period)
    last = waves.average(time, value, start + (cycles - 1) * period, start + cycles * period)
    return (last - first) / ((cycles - 1) * period)


def phase_peaks(gain_hz_per_v, amplitudes_v, reference_hz):
    """Peak phase (rad) of the oscillator for each tune harmonic, harmonic n of the reference."""
    amplitudes = np.abs(np.asarray(amplitudes_v))
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise PumpError("tune harmonics must be a finite list")
    if not math.isfinite(gain_hz_per_v) or gain_hz_per_v == 0 or not reference_hz > 0:
        raise PumpError(f"gain {gain_hz_per_v!r} Hz/V or reference {reference_hz!r} Hz has no meaning")
    orders = np.arange(1, amplitudes.size + 1)
    return abs(gain_hz_per_v) * amplitudes / (orders * reference_hz)



def deck(corner, offsets, band, oscillator=False):
    """Bench around refbuf, pfd, cp, loop_filter, vtune_preset and the oscillator, fb offset per cycle.

    With oscillator set, the tank carries the buffer and divider and starts with a kick. Only the
    feedback edges change from one run to the next, so every run of a mismatch sample draws the
    same devices. Returns the text and the time by which the last cycle's charge window closes."""
    vdd = corner.vdd
    references = FIRST_EDGE + PERIOD * np.arange(len(offsets))
    feedbacks = references + np.asarray(offsets)
    width = PERIOD / 2 - EDGE
    lines = [
        "* supplies and enable",
        "vsupply vdd 0 {vdd}",
        "vcore_supply vdd_vco 0 {vdd}",
        "venable en 0 {vdd}",
        "",
        "* preset off, detector reset until the first edges",
        "vhold hold 0 0",
        f"vreset detector_hold 0 pwl(0 {vdd} {RELEASE:.3e} {vdd} {RELEASE + 50e-12:.3e} 0)",
        "",
        "* band code",
    ]
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"vband{bit} band_drive{bit} 0 {level}", f"rband{bit} band_drive{bit} band{bit} 1k"]
    lines += [
        "",
        "* reference and feedback through 50 Ohm",
        "* fb passes through a second refbuf, whose last two stages are those of the fb output of div8.",
        f"vreference reference_source 0 {lock.pwl_text(lock.reference_pwl(references, vdd, EDGE, width))}",
        "rreference reference_source ref_in 50",
        f"vfeedback feedback_source 0 {lock.pwl_text(lock.reference_pwl(feedbacks, vdd, EDGE, width))}",
        "rfeedback feedback_source fb_in 50",
        "xrefbuf ref_in ref clk_logic vdd 0 refbuf",
        "xfbbuf fb_in fb fb_logic vdd 0 refbuf",
        "",
        "* detector, pump, filter and preset",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xpfd ref fb detector_hold up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "xfilter vctl vtune 0 loop_filter",
        "xpreset hold vctl vdd 0 vtune_preset",
        "",
        "* oscillator on vtune",
        "xcore tank_p tank_n vtune ibias_vco vdd_vco 0 vco_core",
        "xbank tank_p tank_n band0 band1 band2 band3 vdd 0 capbank",
        "xcoil tank_p tank_n 0 coil",
    ]
    if oscillator:
        lines += [
            "xbuffer tank_p tank_n clk_out clk_div vdd 0 vco_buffer",
            "cclock_tree clk_out 0 100f  ; clock tree, wire load estimate",
            "xprescale clk_div div_q div_qb vdd 0 tspc_div2",
            ".ic v(tank_p)=0.55 v(tank_n)=0.45",
        ]
    lines += [
        "",
        "* tune level",
        "* rlevel is 1 Ohm for the leakage operating points and 1 MOhm in the periodic runs, where it",
        "* only sets the DC level of vctl and the loop filter's C1 holds it.",
        "vlevel level 0 0",
        f"rlevel level vctl {LEVEL_OHMS[0]:g}",
        ".probe i(xcp,6)",
        "",
        "* The operating point skips gmin stepping, which meets a singular matrix in some samples, and",
        "* takes source stepping at once. A trtol of 1 keeps the detector's edges within about 1 ps of",
        "* a run with 5 ps steps.",
        ".options trtol=1 gminsteps=0",
    ]
    return "\n".join(lines), references[-1] + PERIOD - LEAD + 0.5e-9


def leakage_lines(level, volts):
    """Operating point at volts with the detector idle and the oscillator biased."""
    return [f"alter vlevel dc={volts:.6f}", "op",
            f"let total_{level} = i(vlevel)", f"let pin_{level} = i(xcp:vctl)", f"print total_{level} pin_{level}"]


def run(corner, name, offsets, band, leakage=(), periodic=(), oscillator=False, saves=COLUMNS, step=STEP):
    """One ngspice process: leakage points, then periodic runs, each at a named tune level.

    Without oscillator set, the core is unpowered in the periodic runs, because a 6.4 GHz tank
    would take a hundred times the steps. Its DC current at vtune then comes from the leakage
    point instead (rest_current)."""
    body, stop = deck(corner, offsets, band, oscillator)
    lines = []
    for level, volts in leakage:
        lines += leakage_lines(level, volts)
    if not oscillator:
        lines.append("alter vcore_supply dc=0")
    lines.append(f"alter rlevel resistance={LEVEL_OHMS[1]:g}")
    tables = {}
    for level, volts in periodic:
        tables[level] = corner.folder / f"{name}_{level}.txt"
        lines += [f"alter vlevel dc={volts:.6f}", f"tran {step} {stop:.6e}",
                  f"wrdata {tables[level]} {' '.join(saves[1:])}"]
    log = spice.run(corner, name, body + "\n" + spice.control(*lines))
    found = spice.measures(log, [f"{kind}_{level}" for level, _ in leakage for kind in ("total", "pin")])
    currents = {level: (found[f"total_{level}"], found[f"pin_{level}"]) for level, _ in leakage}
    return currents, {level: spice.table(table, list(saves)) for level, table in tables.items()}


def rest_current(currents):
    """DC current that preset, filter and oscillator push into vctl at a leakage point."""
    total, pin = currents
    return total + pin


def same_sample(first, again):
    """Refuse a later run whose first leakage point differs from the first run's, which would mean other draws.

    Both points are solved from scratch in the same order, so equal draws give equal currents. Later
    points start from the one before and differ by tens of pA."""
    if not np.allclose(first, again, rtol=1e-9, atol=0):
        raise spice.SimulationError(f"a later run drew other devices than the first ({again} A against {first} A)")


def cycles(corner, data, rest):
    """Offset (fb minus ref at the inputs), net charge into vctl and the reference edge of each cycle."""
    t = data["time"]
    half = corner.vdd / 2
    reference = waves.crossings(t, data["v(ref_in)"], half, "rise")
    paired, offsets = waves.nearest_offsets(reference, waves.crossings(t, data["v(fb_in)"], half, "rise"))
    if paired.size != reference.size:
        raise PumpError("a reference edge has no feedback edge near it")
    marks = np.concatenate([reference - LEAD, [reference[-1] + PERIOD - LEAD]])
    charges = -lock.cycle_charges(t, data["i(xcp:vctl)"], marks) + rest * PERIOD
    return offsets, charges, reference


def pair(first, second):
    """Offsets of a periodic run that holds each offset for two cycles and measures the second."""
    return [first, first, second, second]


def zero_search(corner, name, band, level, volts, data, rest, check, rounds=3, spread=6e-12):
    """Zero-charge offset, gain and overlap at one level from the two measured cycles of a pair run.

    Where the zero lies outside the pair, a new pair of spread either side of it is run, up to
    rounds runs in all. check is the first run's first leakage point (level, volts, currents),
    which each new run solves again to show that it drew the same devices."""
    for attempt in range(rounds):
        offsets, charges, reference = cycles(corner, data, rest)
        points = offsets[[1, 3]], charges[[1, 3]]
        zero, slope = zero_offset(*points)
        progress(f"pump: {level} {volts:.3f} V, fb {points[0][0] * 1e12:+.2f} ps gives {points[1][0] * 1e15:+.4f} fC, "
                 f"{points[0][1] * 1e12:+.2f} ps gives {points[1][1] * 1e15:+.4f} fC, zero at {zero * 1e12:+.2f} ps")
        if bracketed(points[0], zero):
            break
        if attempt == rounds - 1:
            raise PumpError(f"no pair of offsets bracketed zero charge at {volts:.3f} V in {rounds} runs")
        again, more = run(corner, f"{name}_{level}_refine{attempt + 1}", pair(zero - spread, zero + spread), band,
                          [check[:2]], [(level, volts)])
        same_sample(check[2], again[check[0]])
        data = more[level]

    # overlap at the zero, between the two measured cycles
    measured = [overlap(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2, reference[k],
                        reference[k] + PERIOD) for k in (1, 3)]
    order = np.argsort(points[0])
    return zero, slope, float(np.interp(zero, points[0][order], np.array(measured)[order]))
