"""Detector and pump runs and measurements"""

import math
import re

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
DRAWN = ["n.xbias.xdiode.nsg13_lv_nmos", "n.xrefbuf.xnout.nsg13_lv_nmos", "n.xfbbuf.xnout.nsg13_lv_nmos",
         "n.xpfd.xu_fire_clk.nsg13_lv_nmos", "n.xcp.xup_source.nsg13_lv_pmos", "n.xcp.xdown_source.nsg13_lv_nmos",
         "n.xcp.xda_nplus.nsg13_lv_nmos", "n.xpreset.xf_pplus.nsg13_lv_pmos"]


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
    """Width of the stretch around zero charge over which charge rises by less than share of the live gain.

    The stretch is each run of segments below share of the live gain that holds zero charge. The
    live gain is the mean slope of the sweep's two end segments, and is also returned."""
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

    # take each run of slow segments that holds zero charge
    dead = slopes < share * gain
    holds_zero = (charges[:-1] <= 0) & (charges[1:] >= 0)
    width, start = 0.0, None
    for k in range(dead.size + 1):
        if k < dead.size and dead[k]:
            start = k if start is None else start
            continue
        if start is not None and np.any(holds_zero[start:k]):
            width += offsets[k] - offsets[start]
        start = None
    return float(width), gain


def harmonics(time, value, start, period, cycles, count, points=2000):
    """Complex peak amplitudes of harmonics 1 to count of value over whole periods from start.

    The waveform is interpolated onto points samples a period before the sums, because a
    simulator's uneven steps leave the rotating sum of the DC level far from zero."""
    time, value = waves.checked(time, value)
    stop = start + cycles * period
    if cycles < 1 or count < 1 or not time[0] <= start < stop <= time[-1]:
        raise PumpError(f"{cycles} periods from {start:g} s do not fit in the run")
    t = start + period * np.arange(cycles * points) / points
    v = np.interp(t, time, value)
    v = v - np.mean(v)
    orders = np.arange(1, count + 1)
    return 2 * np.exp(-2j * np.pi * np.outer(orders, t - start) / period) @ v / v.size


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


def deck(corner, offsets, band=None, varactor=0.0):
    """Bench around refbuf, pfd, cp, loop_filter and vtune_preset, with fb offset from ref in each cycle.

    With band given, the oscillator is biased on vtune with its tank. Otherwise cvaractor stands
    for the varactor input on vtune, its small-signal capacitance at the lock level, because a
    running 6.4 GHz tank would take a hundred times the steps.
    Returns the text and the time by which the last cycle's charge window closes."""
    vdd = corner.vdd
    references = FIRST_EDGE + PERIOD * np.arange(len(offsets))
    feedbacks = references + np.asarray(offsets)
    width = PERIOD / 2 - EDGE
    lines = [
        "* supplies and enable",
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "",
        "* preset off, detector reset until the first edges",
        "vhold hold 0 0",
        f"vreset detector_hold 0 pwl(0 {vdd} {RELEASE:.3e} {vdd} {RELEASE + 50e-12:.3e} 0)",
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
    ]
    if band is None:
        lines += [
            "* varactor input and the oscillator's bias diode",
            f"cvaractor vtune 0 {max(varactor, 1e-18):.4e}",
            "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1  ; the core's mirror diode",
            "",
            "* tune level, held only at DC by 1 MOhm",
            "vlevel level 0 0",
            f"rlevel level vctl {LEVEL_OHMS[1]:g}",
            ".probe i(xcp,6)",
        ]
    else:
        lines += ["* oscillator on vtune", "vcore_supply vdd_vco 0 {vdd}",
                  "xcore tank_p tank_n vtune ibias_vco vdd_vco 0 vco_core",
                  "xbank tank_p tank_n band0 band1 band2 band3 vdd 0 capbank",
                  "xcoil tank_p tank_n 0 coil"]
        for bit in range(4):
            level = "{vdd}" if band >> bit & 1 else "0"
            lines += [f"vband{bit} band_drive{bit} 0 {level}", f"rband{bit} band_drive{bit} band{bit} 1k"]
        lines += [
            "",
            "* tune level held through 1 Ohm",
            "vlevel level 0 0 ac 1",
            f"rlevel level vctl {LEVEL_OHMS[0]:g}",
            ".probe i(xcp,6) i(xcore,3)",
        ]
    lines += [
        "",
        "* Some mismatch samples find no operating point, by gmin or by source stepping, without a",
        "* shunt at each node. At 1 TOhm it adds under 1 pA to vctl. A trtol of 1 keeps the detector's",
        "* edges within about 1 ps of a run with 5 ps steps.",
        ".options trtol=1 rshunt=1e12",
    ]
    return "\n".join(lines), references[-1] + PERIOD - LEAD + 0.5e-9


def draw_lines():
    """Print the threshold shift that each listed device drew."""
    return ["print " + " ".join(f"@{device}[delvto]" for device in DRAWN)]


def draws(log):
    """Threshold shifts by device from a log of draw_lines."""
    found = dict(re.findall(r"^@(\S+)\[delvto\]\s*=\s*(\S+)", log, re.MULTILINE))
    missing = [device for device in DRAWN if device not in found]
    if missing:
        raise spice.SimulationError("threshold shifts not in the log: " + ", ".join(missing))
    return {device: float(found[device]) for device in DRAWN}


def same_sample(first, again):
    """Refuse a run whose devices drew other threshold shifts than the first run's."""
    differ = [device for device in DRAWN if first[device] != again[device]]
    if differ:
        raise spice.SimulationError("a later run drew other devices than the first: " + ", ".join(differ))


def leakage(corner, name, band, levels):
    """Net DC current into vctl, the pump's share and the varactor input at each level, with the detector idle.

    The oscillator is biased and sits at its balanced operating point. The varactor input is the
    capacitance at the core's vtune pin at 10 MHz."""
    body, _ = deck(corner, [0.0], band)
    lines = []
    for level, volts in levels:
        lines += [f"alter vlevel dc={volts:.6f}", "op",
                  f"let total_{level} = i(vlevel)", f"let pin_{level} = i(xcp:vctl)", f"print total_{level} pin_{level}",
                  "ac lin 1 10meg 10meg",
                  f"let input_{level} = imag(i(xcore:vtune) / v(vtune)) / (2 * pi * 10e6)", f"print input_{level}"]
    log = spice.run(corner, name, body + "\n" + spice.control(*lines, *draw_lines()))
    found = spice.measures(log, [f"{kind}_{level}" for level, _ in levels for kind in ("total", "pin", "input")])
    points = {level: {kind: found[f"{kind}_{level}"] for kind in ("total", "pin", "input")} for level, _ in levels}
    return points, draws(log)


def periodic(corner, name, offsets, runs, saves=COLUMNS):
    """Transients of the same fb offsets at each (level, volts, varactor), as tables by level, and the draws."""
    body, stop = deck(corner, offsets)
    lines, tables = [], {}
    for level, volts, varactor in runs:
        tables[level] = corner.folder / f"{name}_{level}.txt"
        lines += [f"alter vlevel dc={volts:.6f}", f"alter cvaractor = {varactor:.4e}", f"tran {STEP} {stop:.6e}",
                  f"wrdata {tables[level]} {' '.join(saves[1:])}"]
    log = spice.run(corner, name, body + "\n" + spice.control(*lines, *draw_lines()))
    return {level: spice.table(table, list(saves)) for level, table in tables.items()}, draws(log)


def rest_current(point):
    """DC current that preset, filter and oscillator push into vctl at a leakage point."""
    return point["total"] + point["pin"]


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


def zero_search(corner, name, level, volts, varactor, data, rest, first, rounds=3, spread=6e-12):
    """Zero-charge offset, gain and overlap at one level from the two measured cycles of a pair run.

    Where the zero lies outside the pair, a new pair of spread either side of it is run, up to
    rounds runs in all, each checked against the draws of the first run."""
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
        tables, again = periodic(corner, f"{name}_{level}_refine{attempt + 1}", pair(zero - spread, zero + spread),
                                 [(level, volts, varactor)])
        same_sample(first, again)
        data = tables[level]

    # interpolate the overlap to the zero
    measured = [overlap(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2, reference[k],
                        reference[k] + PERIOD) for k in (1, 3)]
    order = np.argsort(points[0])
    return zero, slope, float(np.interp(zero, points[0][order], np.array(measured)[order]))
