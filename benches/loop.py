"""Closed loop bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import lock, oscillator, ppv, spice, waves  # noqa: E402
from centerstrobe.blocks import Stopwatch, block_runs, progress  # noqa: E402

MACROMODEL = "benches/macromodel.sp"
PHASE_ERROR = 500e-12
SETTLING = 2.05e-6
LAST_CYCLES = 20
REFERENCE_EDGE = 100e-12
STEP = 20e-12
STEP_CYCLE = 4
CYCLES = 10


def macromodel_line(name, nodes, corner, fit, extra=""):
    """Instance line of the macromodel with the parameters fitted at this corner."""
    harmonics = " ".join(f"tune_cos{n}={fit['ppv'].cosines[n - 1]:.6e} tune_sin{n}={fit['ppv'].sines[n - 1]:.6e}"
                         for n in range(1, fit["ppv"].harmonics + 1))
    fstatic, gain1, gain2, gain3 = fit["static"]
    return (f"{name} {nodes} macromodel fnominal={lock.TARGET:.6e} ratio={lock.RATIO} vlock={fit['vlock']:.6f} "
            f"vsupply={corner.vdd:.6f} fstatic={fstatic:.6e} gain1={gain1:.6e} gain2={gain2:.6e} gain3={gain3:.6e} "
            f"pushing={fit['pushing']:.6e} {harmonics} latency={fit['latency']:.6e} cin={fit['cin']:.6e} "
            f"rise={fit['rise']:.6e} high={corner.vdd:.6f} {extra}")


def settling(corner, fit, stop=SETTLING):
    """Settling run: the macromodel around the transistor pfd, cp, filter, bias, preset, refbuf and monitor."""
    reference_start = 5e-9
    reference_at_pfd = reference_start + fit["reference_delay"]
    feedback = reference_at_pfd + PHASE_ERROR
    phase0 = -((lock.TARGET * (feedback - fit["latency"]) / lock.RATIO) % 1.0)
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
        f".ic v(vctl)={fit['vlock']:.6f} v(vtune)={fit['vlock']:.6f} v(xfilter.zero)={fit['vlock']:.6f} "
        "v(xoscillator.excess)=0",
        f".save {' '.join(saves)}",
        spice.control(f"tran 5p {stop:.6e} 0 20p", f"wrdata {table} {' '.join(saves)}"),
    ])
    spice.run(corner, "settling", body, includes=[MACROMODEL])
    return started_at_lock(spice.table(table, ["time", *saves]), fit)


def started_at_lock(data, fit):
    """The run's data, refused unless C1 started at the lock voltage, which shows that .ic took hold."""
    if abs(data["v(xfilter.zero)"][0] - fit["vlock"]) > 5e-3:
        raise spice.SimulationError(f"C1 started at {data['v(xfilter.zero)'][0]:.3f} V, not at the lock voltage")
    return data


def transistor_run(corner, fit, band, name, hold_release, reference_edges, stop):
    """All transistors from the analog top, started in lock with the tank kicked."""
    table = corner.folder / f"{name}.txt"
    common, amplitude = fit["tank"]
    saves = ("v(tank_p)", "v(tank_n)", "v(ref)", "v(fb)", "v(vctl)", "v(vtune)", "v(xfilter.zero)", "i(xcp:vctl)",
             "i(vsupply)", "i(vcore_supply)")
    hold = [(0.0, corner.vdd), (hold_release - 25e-12, corner.vdd), (hold_release + 25e-12, 0.0)]
    reference = lock.reference_pwl(reference_edges, corner.vdd, REFERENCE_EDGE, 0.5 / lock.REFERENCE - REFERENCE_EDGE)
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
        lock.top_instances(),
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
        "* tank kick, lock voltage and a legal counter state",
        "* The operating point drives the kick's difference through the coil's series resistance, so a",
        "* difference of 1/Q of the settled differential peak (Q of 10) starts the coil at the peak current",
        "* of the settled swing, and the tank starts near full swing without overshoot.",
        f".ic v(tank_p)={common + amplitude / 10:.4f} v(tank_n)={common - amplitude / 10:.4f} "
        f"v(vctl)={fit['vlock']:.6f} v(vtune)={fit['vlock']:.6f} "
        f"v(xfilter.zero)={fit['vlock']:.6f} v(phase0)=0 v(phase1)=0 v(phase2)=0 v(phase3)=0",
        f".save {' '.join(saves)}",
        spice.control(f"tran 1p {stop:.6e} 0 3p", f"wrdata {table} {' '.join(saves)}"),
    ]
    spice.run(corner, name, "\n".join(lines))
    return started_at_lock(spice.table(table, ["time", *saves]), fit)


def ten_cycles(corner, fit, band):
    """Open-loop run to find fb, then ten reference cycles in lock with a reference step.

    The tank starts at full swing, so that the dividers count from the first cycle and the two
    runs agree on fb until the detector is released."""
    half = corner.vdd / 2
    period = 1 / lock.REFERENCE

    # find fb with the detector held
    open_run = transistor_run(corner, fit, band, "open_loop", 22e-9, [21e-9], 20e-9)
    align = lock.first_regular_edge(open_run["time"], open_run["v(fb)"], half)
    tank = waves.differential_crossings(open_run["time"], open_run["v(tank_p)"], open_run["v(tank_n)"])
    earlier, later = lock.step_room(tank, align)
    step = min(STEP, 0.4 * later) if later >= earlier else -min(STEP, 0.4 * earlier)
    progress(f"loop: fb first meets the reference at {align * 1e9:.3f} ns, "
             f"oscillator crossings {earlier * 1e12:.0f} ps before and {later * 1e12:.0f} ps after it")

    # close the loop on the measured edge
    edges = align + period * np.arange(CYCLES + 2)
    edges[STEP_CYCLE:] += step
    stop = edges[-1] + 0.5e-9
    data = transistor_run(corner, fit, band, "ten_cycles", align - 1e-9, edges - fit["reference_delay"], stop)
    t = data["time"]
    reference = waves.crossings(t, data["v(ref)"], half, "rise")
    if reference.size != edges.size:
        raise spice.SimulationError(f"{reference.size} reference edges reached the detector, {edges.size} sent")
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    counts = waves.counts_between(reference[:CYCLES + 1], tank)
    pump = -data["i(xcp:vctl)"]
    ratio = lock.correction_ratio(t, pump, reference, STEP_CYCLE, step, fit["pump_current"], lead=1e-9)
    power = lock.supply_power(t, [data["i(vsupply)"], data["i(vcore_supply)"]], [corner.vdd, corner.vdd],
                              reference[CYCLES - 4], reference[CYCLES])
    feedback = waves.crossings(t, data["v(fb)"], half, "rise")
    _, offsets = waves.nearest_offsets(reference, feedback)
    return dict(counts=counts, ratio=ratio, power=power, step=step, offsets=offsets, data=data, reference=reference)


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

    # settle from the preset phase error
    data = settling(corner, fit)
    clock.lap("loop: settling run with the PPV macromodel")
    half = corner.vdd / 2
    reference = waves.crossings(data["time"], data["v(ref)"], half, "rise")
    feedback = waves.crossings(data["time"], data["v(fb)"], half, "rise")
    _, offsets = waves.nearest_offsets(reference[:2], feedback)
    figure("initial_phase_error_ps", offsets[0] * 1e12)
    figure("lock_phase_error_ps", waves.worst_phase_error(reference, feedback, LAST_CYCLES) * 1e12)
    figure("lock_vtune_v", float(np.mean(data["v(vtune)"][data["time"] > data["time"][-1] - 100e-9])))
    plot(corner, data, reference, feedback)

    # run ten cycles on transistors
    result = ten_cycles(corner, fit, band)
    clock.lap("loop: ten reference cycles on transistors")
    for count in result["counts"]:
        figure("vco_cycles_per_reference", count)
    figure("reference_step_ps", result["step"] * 1e12)
    for index, offset in enumerate(result["offsets"][:CYCLES + 1]):
        progress(f"loop: transistor cycle {index} has fb {offset * 1e12:+.1f} ps from ref")
    figure("correction_ratio", result["ratio"])
    figure("power_mw", result["power"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError,
            oscillator.OscillatorError) as failure:
        print(f"loop: failed: {failure}", file=sys.stderr)
        sys.exit(1)
