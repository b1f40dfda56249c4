"""Closed loop bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import lock, oscillator, ppv, spice, waves  # noqa: E402
from centerstrobe.blocks import Stopwatch, block_runs, progress  # noqa: E402

MACROMODEL = "benches/macromodel.sp"
PHASE_ERROR = 500e-12
SETTLING = 1.6e-6
SETTLING_CAP = 3.2e-6
LAST_CYCLES = 20
SETTLED_SHARE = 0.01
REFERENCE_EDGE = 100e-12
STEP = 20e-12
BEFORE = 6
AFTER = 10
DRIFT_LIMIT = 0.2e-12
ALIGN_LATEST = 9e-9
HELD_PAUSE = 6e-9
SETTLING_TRTOL = 1
SETTLING_MAX_STEP = 100e-12


def macromodel_line(name, nodes, corner, fit, extra=""):
    """Instance line of the macromodel with the parameters fitted at this corner."""
    harmonics = " ".join(f"tune_cos{n}={fit['ppv'].cosines[n - 1]:.6e} tune_sin{n}={fit['ppv'].sines[n - 1]:.6e}"
                         for n in range(1, fit["ppv"].harmonics + 1))
    fstatic, gain1, gain2, gain3 = fit["static"]
    return (f"{name} {nodes} macromodel fnominal={lock.TARGET:.6e} ratio={lock.RATIO} vlock={fit['vlock']:.6f} "
            f"vsupply={corner.vdd:.6f} fstatic={fstatic:.6e} gain1={gain1:.6e} gain2={gain2:.6e} gain3={gain3:.6e} "
            f"pushing={fit['pushing']:.6e} {harmonics} latency={fit['latency']:.6e} cin={fit['cin']:.6e} "
            f"rise={fit['rise']:.6e} high={corner.vdd:.6f} {extra}")


def preset_level(corner):
    """Level at which vtune_preset holds vctl while hold is high, from an operating point on transistors."""
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vhold hold 0 {vdd}",
        "vreference ref 0 0",
        "vfeedback fb 0 0",
        "vclock clk_logic 0 0",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; stands for the core's mirror diode",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "xfilter vctl vtune 0 loop_filter",
        "xpreset hold vctl vdd 0 vtune_preset",
        "xmonitor clk_logic vtune tune_low tune_high vdd 0 tune_monitor",
        spice.control("op", "print v(vctl) v(vtune)"),
    ])
    log = spice.run(corner, "preset", body)
    found = dict(re.findall(r"^\s*(v\(\w+\))\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    if "v(vctl)" not in found or "v(vtune)" not in found:
        raise spice.SimulationError("the preset run printed no tune voltage")
    return float(found["v(vctl)"])


def start_offset(fit, volts):
    """Static frequency of the macromodel at a tune voltage, less the target."""
    fstatic, gain1, gain2, gain3 = fit["static"]
    d = volts - fit["vlock"]
    return fstatic + gain1 * d + gain2 * d ** 2 + gain3 * d ** 3 - lock.TARGET


def settled_offsets(data, level):
    """Reference edges, and the times and fb - ref offsets of the edges that have an fb edge near them."""
    reference = waves.crossings(data["time"], data["v(ref)"], level, "rise")
    feedback = waves.crossings(data["time"], data["v(fb)"], level, "rise")
    times, offsets = waves.nearest_offsets(reference, feedback)
    return reference, feedback, times, offsets


def settling(corner, fit, start, stop=SETTLING, cap=SETTLING_CAP):
    """Settling run: the macromodel around the transistor pfd, cp, filter, bias, preset, refbuf and monitor.

    The tune node starts at the preset's level and hold falls 2 ns before the first reference edge.
    The run pauses at stop and ends there if the offset over the last LAST_CYCLES edges moves by
    less than DRIFT_LIMIT a cycle. Otherwise it goes on to cap, and must meet that limit there."""
    reference_start = 5e-9
    reference_at_pfd = reference_start + fit["reference_delay"]
    feedback = reference_at_pfd + PHASE_ERROR
    running = lock.TARGET + start_offset(fit, start)
    phase0 = -((running * (feedback - fit["latency"]) / lock.RATIO) % 1.0)
    table = corner.folder / "settling.txt"
    saves = ("v(ref)", "v(fb)", "v(vtune)", "v(vctl)", "v(xfilter.zero)")
    body = "\n".join([
        "* supplies, enable and hold",
        "vsupply vdd 0 {vdd}",
        "vcore_supply vdd_vco 0 {vdd}",
        "venable en 0 {vdd}",
        "vhold hold 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)",
        "",
        "* reference through 50 Ohm",
        f"vreference reference_source 0 pulse(0 {{vdd}} {reference_start - REFERENCE_EDGE / 2:.6e} "
        f"{REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {0.5 / lock.REFERENCE - REFERENCE_EDGE:.6e} {1 / lock.REFERENCE:.6e})",
        "rreference reference_source ref_in 50",
        "",
        "* transistor blocks",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; stands for the core's mirror diode",
        "xrefbuf ref_in ref clk_logic vdd 0 refbuf",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "xfilter vctl vtune 0 loop_filter",
        "xpreset hold vctl vdd 0 vtune_preset",
        "xmonitor clk_logic vtune tune_low tune_high vdd 0 tune_monitor",
        "clow tune_low 0 2f  ; logic input estimate",
        "chigh tune_high 0 2f  ; logic input estimate",
        "",
        "* oscillator and dividers",
        macromodel_line("xoscillator", "vtune vdd_vco fb 0", corner, fit, f"phase0={phase0:.9f} rsource=500"),
        "cw_fb fb 0 3f  ; wire load estimate",
        "",
        f".ic v(vctl)={start:.6f} v(vtune)={start:.6f} v(xfilter.zero)={start:.6f} v(xoscillator.excess)=0",
        "",
        "* step by the truncation error, not by the maximum step",
        "* With the default trtol of 7 the logic edges were crossed at the 20 ps maximum step, and the",
        "* offset depended on that step. trtol=1 makes the solver resolve each edge, so the quiet",
        "* stretches between them can take 100 ps steps.",
        f".option trtol={SETTLING_TRTOL}",
        f".save {' '.join(saves)}",
    ])

    # go on past stop only while the offset still moves
    def moving(data):
        slope = lock.tail_slope(settled_offsets(data, corner.vdd / 2)[3], LAST_CYCLES)
        progress(f"loop: the settling offset moves by {slope * 1e12:+.4f} ps a cycle over the last {LAST_CYCLES} "
                 f"edges at {data['time'][-1] * 1e6:.2f} us")
        return abs(slope) >= DRIFT_LIMIT

    went_on, _ = spice.paused_run(corner, "settling", body, f"tran 5p {cap:.6e} 0 {SETTLING_MAX_STEP:.0e}", table,
                                  saves, stop, lambda data: moving(started_at(data, start)), includes=[MACROMODEL])
    data = started_at(spice.table(table, ["time", *saves]), start)
    if not went_on:
        # drop the steps past the pause, which a run that ends at stop does not have
        return {name: values[data["time"] <= stop] for name, values in data.items()}
    if moving(data):
        raise lock.LockError(f"the settling offset still moves by {DRIFT_LIMIT * 1e12:g} ps a cycle or more at "
                             f"{cap * 1e6:g} us")
    return data


def started_at(data, volts):
    """The run's data, refused unless C1 started at volts, which shows that .ic took hold."""
    if abs(data["v(xfilter.zero)"][0] - volts) > 5e-3:
        raise spice.SimulationError(f"C1 started at {data['v(xfilter.zero)'][0]:.3f} V, not at {volts:.3f} V")
    return data


def transistor_run(corner, fit, band, name, hold_release, reference_edges, stop, start, lag=0.0, preset_free=True,
                   pause=None, finish=None):
    """All transistors from the analog top, with the tank kicked, C1 at start and vctl lag below it.

    With preset_free, the preset sees hold low from the first instant, as it does in lock, and only
    the detector waits for hold. vctl then floats on C1 until the detector is released. With a
    pause, the run goes on past it only if finish(data) says so, and the data then carry a
    finished flag."""
    table = corner.folder / f"{name}.txt"
    common, amplitude = fit["tank"]
    saves = ("v(tank_p)", "v(tank_n)", "v(ref)", "v(fb)", "v(vctl)", "v(vtune)", "v(xfilter.zero)", "i(xcp:vctl)",
             "i(vsupply)", "i(vcore_supply)")
    hold = [(0.0, corner.vdd), (hold_release - 25e-12, corner.vdd), (hold_release + 25e-12, 0.0)]
    reference = lock.reference_pwl(reference_edges, corner.vdd, REFERENCE_EDGE, 0.5 / lock.REFERENCE - REFERENCE_EDGE)
    instances = lock.top_instances()
    lines = [
        "* supplies, enable, hold and band",
        "vsupply vdd 0 {vdd}",
        "vcore_supply vdd_vco 0 {vdd}",
        "venable en 0 {vdd}",
        f"vhold hold 0 {lock.pwl_text(hold)}",
    ]
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"vband{bit} band_drive{bit} 0 {level}",
                  f"rband{bit} band_drive{bit} band{bit} {oscillator.BAND_SOURCE_OHMS}"]
    lines += [
        "",
        "* reference through 50 Ohm",
        f"vreference reference_source 0 {lock.pwl_text(reference)}",
        "rreference reference_source ref_in 50",
        "",
        "* analog top",
        lock.free_preset(instances) if preset_free else instances,
        "",
        "* loads outside the top",
        "cclock_tree clk_out 0 100f",
        *[f"cphase{k} phase{k} 0 2f  ; logic input estimate" for k in range(4)],
        "clow tune_low 0 2f  ; logic input estimate",
        "chigh tune_high 0 2f  ; logic input estimate",
        "",
        "* pump output current",
        ".probe i(xcp,6)",
        "",
        "* tank kick, tune voltage and a legal counter state",
        "* The operating point drives the kick's difference through the coil's series resistance, so a",
        "* difference of 1/Q of the settled differential peak (Q of 10) starts the coil at the peak current",
        "* of the settled swing, and the tank starts near full swing without overshoot.",
        f".ic v(tank_p)={common + amplitude / 10:.4f} v(tank_n)={common - amplitude / 10:.4f} "
        f"v(vctl)={start - lag:.6f} v(vtune)={start - lag:.6f} v(xfilter.zero)={start:.6f} v(phase0)=0 v(phase1)=0 v(phase2)=0 v(phase3)=0",
        f".save {' '.join(saves)}",
    ]
    analysis = f"tran 1p {stop:.6e} 0 3p"
    if pause is None:
        spice.run(corner, name, "\n".join(lines + [spice.control(analysis, f"wrdata {table} {' '.join(saves)}")]))
        return started_at(spice.table(table, ["time", *saves]), start)
    finished, _ = spice.paused_run(corner, name, "\n".join(lines), analysis, table, saves, pause,
                                   lambda data: finish(started_at(data, start)))
    return dict(started_at(spice.table(table, ["time", *saves]), start), finished=finished)


def window(align):
    """Start and end of the cycles over which the drift before the step is read."""
    period = 1 / lock.REFERENCE
    return align + period, align + (BEFORE - 1) * period


def in_order_for(corner, after):
    """Pause test of a held run: go on unless fb already runs in order and the data reach after seconds past it."""
    return lambda data: not lock.in_order_past(data["time"], data["v(fb)"], corner.vdd / 2, after)


def held_run(corner, fit, band, name, volts, lag):
    """Frequency and mean vctl over the drift window, with the detector held and vctl floating.

    The run has no reference edge before its end, because the count of the dividers' first runt
    cycles depends on the time grid, and any breakpoint before fb runs in order can move fb by
    whole counter cycles against the ten-cycle run. For the same reason the run keeps its stop time
    and only pauses, and it ends at the pause if fb ran in order early enough to fill the window."""
    period = 1 / lock.REFERENCE
    stop = ALIGN_LATEST + (BEFORE - 1) * period + 0.5e-9
    data = transistor_run(corner, fit, band, name, 2 * stop, [stop - 0.2e-9], stop, volts, lag,
                          pause=HELD_PAUSE + (BEFORE - 1) * period,
                          finish=in_order_for(corner, (BEFORE - 1) * period + 0.2e-9))
    t = data["time"]
    align = lock.first_regular_edge(t, data["v(fb)"], corner.vdd / 2)
    if align > ALIGN_LATEST:
        raise lock.LockError(f"fb runs in order only from {align * 1e9:.2f} ns in {name}")
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    first, last = window(align)
    frequency = waves.frequency(tank, first, last)
    mean = waves.average(t, data["v(vctl)"], first, last)
    rise = lock.lift(t, data["v(vctl)"], data["v(xfilter.zero)"], lag, align)
    progress(f"loop: C1 at {volts:.4f} V and vctl {lag * 1e3:.1f} mV below it run the whole deck at "
             f"{frequency / 1e9:.6f} GHz with vctl at {mean:.4f} V, fb in order from {align * 1e9:.3f} ns")
    return dict(align=align, frequency=frequency, mean=mean, rise=rise, tank=tank)


def alignment_run(corner, fit, band, name, volts, lag):
    """First regular fb edge, the step room there and the tank's lift of vctl, from a short held run with
    the ten cycles' start.

    The run ends soon after the latest allowed alignment. Its only reference edge lies past that,
    so up to the detector's release the ten cycles see the same deck and the same time grid. The
    run ends at a pause if fb already runs in order there."""
    stop = ALIGN_LATEST + 0.5e-9
    data = transistor_run(corner, fit, band, name, 2 * stop, [stop - 0.2e-9], stop, volts, lag,
                          pause=HELD_PAUSE + 1e-9, finish=in_order_for(corner, 0.3e-9))
    t = data["time"]
    align = lock.first_regular_edge(t, data["v(fb)"], corner.vdd / 2)
    if align > ALIGN_LATEST:
        raise lock.LockError(f"fb runs in order only from {align * 1e9:.2f} ns in {name}")
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    progress(f"loop: C1 at {volts:.4f} V and vctl {lag * 1e3:.1f} mV below it put fb in order from "
             f"{align * 1e9:.3f} ns")
    rise = lock.lift(t, data["v(vctl)"], data["v(xfilter.zero)"], lag, align)
    return dict(align=align, room=lock.step_room(tank, align), rise=rise)


def lock_search(corner, fit, band, drop=0.0):
    """Lock voltage of the whole transistor deck, by a secant step from the block runs' lock point.

    The held run has no pump current, so the step lands on the vctl of lock, and C1 is then set
    below it by the drop that the pump's current puts across R1 in the settling run's last cycles.

    The tank's start lifts vctl by about 10 mV above C1 within 2 ns, and vctl then falls back
    through R1 over tens of nanoseconds, which would sweep the frequency across the cycles before
    the step. The held run measures that lift at the block runs' lock point, a short run at the
    stepped C1 measures it again with vctl started that far below C1, and the cycles start vctl
    below C1 by the second lift. The held run lasts as long as those cycles, and its frequency is
    read against the mean of vctl over them, so that the slow settling of the core's bias is the
    same as in the ten cycles."""
    held = held_run(corner, fit, band, "held_first", fit["vlock"], 0.0)

    # step with the pin-driven gain
    # A second held run gave the deck's own gain within 2.5% of it. The pump's draw after release,
    # which no held run has, is taken off by the drop, and the retune corrects what is left.
    volts = lock.secant_voltage(held["mean"], held["frequency"], fit["direct"], 0.1) - drop
    progress(f"loop: C1 set {drop * 1e3:+.2f} mV below the lock vctl of the held run for the pump's drop on R1")
    lifted = alignment_run(corner, fit, band, "lift_lock", volts, held["rise"])

    # repeat the start that the ten cycles will have
    # A change of a few mV in the initial tune voltage can change the count of the dividers' runt
    # cycles and move fb by whole counter cycles, so fb is found with the very start of the ten cycles.
    final = alignment_run(corner, fit, band, "align_lock", volts, lifted["rise"])
    return dict(volts=volts, slope=fit["direct"], lag=lifted["rise"], offset=held["frequency"] - lock.TARGET,
                **final)


def edge_offsets(data, edges, half, lock_offset):
    """Reference edges at the detector and the fb - ref offset at each, checked against the edges sent."""
    t = data["time"]
    reference = waves.crossings(t, data["v(ref)"], half, "rise")
    if reference.size != edges.size:
        raise spice.SimulationError(f"{reference.size} reference edges reached the detector, {edges.size} sent")
    feedback = waves.crossings(t, data["v(fb)"], half, "rise")
    paired, offsets = waves.nearest_offsets(reference, feedback)
    if paired.size != reference.size:
        raise lock.LockError(f"{reference.size - paired.size} reference edges have no fb edge near them, "
                             "so fb did not start where the held runs put it")
    if abs(offsets[0] - lock_offset) > 2e-12:
        raise lock.LockError(f"fb met the first reference edge {offsets[0] * 1e12:+.1f} ps from it, "
                             f"{lock_offset * 1e12:+.1f} ps expected")
    return reference, offsets


def ten_cycles(corner, fit, band, search, lock_offset, judge=False):
    """Reference cycles on transistors from the deck's own lock voltage and the settled offset of fb,
    BEFORE of them in lock, then a reference step and AFTER more.

    With judge, the run pauses half a cycle after the last edge before the step and ends there if
    fb drifts by DRIFT_LIMIT or more a cycle, because a retune will run the cycles anew. Such a
    result holds only the offsets before the step and no counts."""
    half = corner.vdd / 2
    period = 1 / lock.REFERENCE
    earlier, later = search["room"]
    step = min(STEP, 0.4 * later) if later >= earlier else -min(STEP, 0.4 * earlier)

    # place ref at the settled offset from fb, then step it
    edges = search["align"] - lock_offset + period * np.arange(BEFORE + AFTER)
    edges[BEFORE:] += step
    stop = edges[-1] + 0.5e-9

    # judge the drift at the pause
    def in_lock(data):
        _, offsets = edge_offsets(data, edges[:BEFORE], half, lock_offset)
        trend = lock.drift(offsets[1:BEFORE])
        progress(f"loop: fb drifts by {trend * 1e12:+.3f} ps a cycle before the step")
        return abs(trend) < DRIFT_LIMIT

    pause = edges[BEFORE - 1] + period / 2 if judge else None
    data = transistor_run(corner, fit, band, "ten_cycles", search["align"] - 1e-9, edges - fit["reference_delay"],
                          stop, search["volts"], search["lag"], pause=pause, finish=in_lock)
    if judge and not data["finished"]:
        _, offsets = edge_offsets(data, edges[:BEFORE], half, lock_offset)
        return dict(offsets=offsets, finished=False)
    t = data["time"]
    reference, offsets = edge_offsets(data, edges, half, lock_offset)
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    counts = waves.counts_between(reference, tank)
    pump = -data["i(xcp:vctl)"]
    power = lock.supply_power(t, [data["i(vsupply)"], data["i(vcore_supply)"]], [corner.vdd, corner.vdd],
                              reference[1], reference[BEFORE])
    first, last = window(search["align"])
    mean = waves.average(t, data["v(vctl)"], first, last)
    return dict(counts=counts, power=power, step=step, offsets=offsets, data=data, reference=reference,
                pump=pump, mean=mean, finished=True)


def model_response(corner, fit, step, cycles):
    """Offset change after the reference step, from the phase-domain loop with this bench's block runs."""
    from centerstrobe import filter as loop_filter
    from model.loop import Loop, phase_step_response

    values = loop_filter.values(corner)
    values["c2_f"] += fit["vctl_load"]
    values["c3_f"] += fit["vtune_load"] + fit["cin"]
    progress("loop: phase-domain loop with " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    loop = Loop(pump_current_a=fit["pump_current"], gain_hz_per_v=fit["ppv"].mean, latency_s=fit["latency"],
                **values)
    return phase_step_response(loop, step, cycles)


def model_check(corner, fit, cycles=40, offset=0.01):
    """Error of the macromodel's fb period against its static curve, vtune held near the lock voltage.

    The offset keeps the edges moving against the time grid, which the lock voltage itself would
    not, since there the period is a whole number of maximum steps."""
    table = corner.folder / "model_check.txt"
    stop = (cycles + 1.5) / lock.REFERENCE
    body = "\n".join([
        f"vtune_drive vtune 0 {fit['vlock'] + offset:.6f}",
        "vcore_supply vdd_vco 0 {vdd}",
        macromodel_line("xoscillator", "vtune vdd_vco fb 0", corner, fit, "phase0=0.25"),
        "cw_fb fb 0 8f  ; detector input and wire estimate",
        ".ic v(xoscillator.excess)=0",
        ".save v(fb)",
        spice.control(f"tran 1p {stop:.6e} 0 5p", f"wrdata {table} v(fb)"),
    ])
    spice.run(corner, "model_check", body, includes=[MACROMODEL])
    data = spice.table(table, ["time", "v(fb)"])
    edges = waves.crossings(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
    fstatic, gain1, gain2, gain3 = fit["static"]
    expected = lock.RATIO / (fstatic + gain1 * offset + gain2 * offset ** 2 + gain3 * offset ** 3)
    if edges.size < cycles:
        raise spice.SimulationError(f"the macromodel gave {edges.size} fb edges, {cycles} expected")
    drift = 1 / waves.frequency(edges) - expected
    worst = np.max(np.abs(np.diff(edges) - expected))
    return float(drift), float(worst)


def plot(corner, data, reference, feedback, name="lock_transient.png", title="Settling with the PPV macromodel"):
    """Tune voltage and phase error against time, as a small picture in the run's folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, offsets = waves.nearest_offsets(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.6), sharex=True, dpi=100)
    top.plot(data["time"] * 1e6, data["v(vtune)"], linewidth=0.8)
    top.set_ylabel("vtune (V)")
    bottom.plot(times * 1e6, offsets * 1e12, linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"{title}, {corner.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(corner.folder / name)
    plt.close(figure)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    corner = spice.Corner()
    clock = Stopwatch()
    progress(f"loop: corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")
    band, fit = block_runs(corner, clock)

    # check the macromodel on its own
    drift, worst = model_check(corner, fit)
    clock.lap("loop: macromodel check")
    figure("model_period_error_ps", drift * 1e12)
    figure("model_cycle_error_ps", worst * 1e12)

    # settle from the preset's level, the searched band and the phase error
    start = preset_level(corner)
    figure("start_vtune_v", start)
    figure("start_band", band)
    figure("start_frequency_error_mhz", start_offset(fit, start) / 1e6)
    data = settling(corner, fit, start)
    clock.lap("loop: settling run with the PPV macromodel")
    reference, feedback, times, offsets = settled_offsets(data, corner.vdd / 2)
    figure("initial_phase_error_ps", offsets[0] * 1e12)
    figure("lock_phase_error_ps", waves.worst_phase_error(reference, feedback, LAST_CYCLES) * 1e12)
    settled = float(np.mean(offsets[-LAST_CYCLES:]))
    figure("lock_offset_ps", settled * 1e12)
    figure("settle_time_us", lock.settle_time(times, offsets, SETTLED_SHARE * PHASE_ERROR, LAST_CYCLES) * 1e6)
    figure("settle_slope_ps_per_cycle", lock.tail_slope(offsets, LAST_CYCLES) * 1e12)
    figure("lock_vtune_v", float(np.mean(data["v(vtune)"][data["time"] > data["time"][-1] - 100e-9])))
    plot(corner, data, reference, feedback)

    # read the pump's drop across R1 at the settled offset
    # The pump's mean current at the settled offset still charges C1 through R1 when the run ends,
    # and the reference cycles on transistors start at that offset, so their vctl sits above C1 by
    # the same drop.
    drop = waves.average(data["time"], data["v(vctl)"] - data["v(xfilter.zero)"], reference[-LAST_CYCLES - 1],
                         reference[-1])
    figure("settle_vctl_above_c1_mv", drop * 1e3)

    # find the lock voltage of the whole transistor deck
    search = lock_search(corner, fit, band, drop)
    clock.lap(f"loop: the whole deck locks at {search['volts']:.4f} V")
    figure("deck_offset_at_block_lock_mhz", search["offset"] / 1e6)
    progress(f"loop: the lock search stepped with the pin-driven gain of {search['slope'] / 1e6:.1f} MHz/V")

    # run the cycles on transistors, stopping before the step if a retune must follow
    result = ten_cycles(corner, fit, band, search, settled, judge=True)
    trend = lock.drift(result["offsets"][1:BEFORE])
    ended = "" if result["finished"] else ", ended before the step"
    clock.lap(f"loop: reference cycles on transistors, drift {trend * 1e12:+.3f} ps a cycle{ended}")

    # retune once by the drift and run the cycles again
    # The alignment run finds fb again at the new voltage.
    if abs(trend) >= DRIFT_LIMIT:
        volts = lock.retune_voltage(search["volts"], trend, search["slope"])
        progress(f"loop: retuning the deck from {search['volts']:.4f} V to {volts:.4f} V")
        search = dict(search, volts=volts, **alignment_run(corner, fit, band, "align_retune", volts, search["lag"]))
        result = ten_cycles(corner, fit, band, search, settled)
        trend = lock.drift(result["offsets"][1:BEFORE])
        clock.lap(f"loop: reference cycles on transistors after retuning, drift {trend * 1e12:+.3f} ps a cycle")
    figure("deck_lock_voltage_v", search["volts"])

    for count in result["counts"]:
        figure("vco_cycles_per_reference", count)
    figure("power_mw", result["power"] * 1e3)
    for index, offset in enumerate(result["offsets"]):
        progress(f"loop: transistor cycle {index - BEFORE:+d} has fb {offset * 1e12:+.2f} ps from ref")
    figure("ten_cycles_vctl_v", result["mean"])

    # read the trend from the second edge on
    # The pump's first pulse after the detector is released has no tail of an earlier pulse before
    # it and carries about 0.4 fC more down charge than the pulses after it.
    before = result["offsets"][1:BEFORE]
    after = result["offsets"][BEFORE:]
    figure("drift_before_step_ps_per_cycle", trend * 1e12)
    figure("reference_step_ps", result["step"] * 1e12)

    # leave the step's figures out of a run that did not start in lock
    # The lock figures above still stand, and the rows of the step read as not measured.
    if abs(trend) >= DRIFT_LIMIT:
        progress(f"loop: fb drifts by {trend * 1e12:+.2f} ps a cycle before the step, so the cycles did not "
                 "start in lock, and correction_ratio and step_agreement_pct are not given")
        figure("cpu_s", clock.cpu(), 5)
        return
    figure("correction_ratio", lock.correction_ratio(result["data"]["time"], result["pump"], result["reference"],
                                                     BEFORE, result["step"], fit["pump_current"], lead=1e-9))

    # compare the response with the phase-domain loop
    predicted = model_response(corner, fit, result["step"], AFTER)
    change = lock.step_change(before, after)
    for index, (measured, model) in enumerate(zip(change, predicted)):
        progress(f"loop: edge {index} after the step moved {measured * 1e12:+.2f} ps, model {model * 1e12:+.2f} ps")
    figure("step_agreement_pct", lock.step_agreement(before, after, predicted, result["step"]))
    figure("cpu_s", clock.cpu(), 5)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError,
            oscillator.OscillatorError) as failure:
        print(f"loop: failed: {failure}", file=sys.stderr)
        sys.exit(1)
