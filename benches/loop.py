"""Closed loop bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import lock, oscillator, ppv, spice, waves  # noqa: E402

MACROMODEL = "benches/macromodel.sp"
PRESET_SHARE = 0.48
PHASE_ERROR = 500e-12
SETTLING = 2.05e-6
LAST_CYCLES = 20
KICKS = 25
KICK_SPACING = 100
KICK_WIDTH = 20e-12
KICK_HEIGHT = 0.15
HARMONICS = 6
TUNE_LEVELS = (-0.12, -0.06, 0.0, 0.06, 0.12)
SUPPLY_STEP = 0.03
REFERENCE_EDGE = 100e-12
STEP = 20e-12
STEP_CYCLE = 4
CYCLES = 10


def progress(text):
    print(text, flush=True)


class Stopwatch:
    """Prints each step's run time as a progress line."""

    def __init__(self):
        self.start = time.monotonic()

    def lap(self, what):
        now = time.monotonic()
        progress(f"{what} took {now - self.start:.0f} s")
        self.start = now


def oscillator_run(corner, name, band, tune, stop, step, extra="", saves=("v(tank_p)", "v(tank_n)")):
    """Transient of the oscillator bench with extra lines, returning the saved columns by name."""
    body = oscillator.netlist(band, tune) + extra
    table = corner.folder / f"{name}.txt"
    body += f"\n.save {' '.join(saves)}\n" + spice.control(
        f"tran {step} {stop:.6e}", f"wrdata {table} {' '.join(saves)}")
    spice.run(corner, name, body)
    return spice.table(table, ["time", *saves])



def filter_drive(volts):
    """vctl held at volts, with vtune behind the loop filter as in the loop.

    The varactor draws a large current at twice the oscillator frequency, so the frequency at a
    given DC tune voltage depends on the impedance of the tune node. The band search and the
    tuning curve see the filter's, as the loop does."""
    return f"vtune_drive vctl 0 {volts:.6f}\nxfilter vctl vtune 0 loop_filter"


def band_frequency(corner, band, volts, cache):
    """Oscillator frequency of one band with the tune node at volts."""
    if band not in cache:
        data = oscillator_run(corner, f"band{band}", band, filter_drive(volts), 14e-9, "2p")
        frequency, swing = oscillator.oscillation(data["time"], data["v(tank_p)"], data["v(tank_n)"], 8e-9, 14e-9)
        cache[band] = frequency
        progress(f"loop: band {band} at {volts:.3f} V gives {frequency / 1e9:.4f} GHz, swing {swing:.2f} V")
    return cache[band]


def choose_band(corner, preset):
    """Band nearest the target at the preset voltage, by the logic's binary search and neighbour check."""
    cache = {}
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        if band_frequency(corner, trial, preset, cache) >= lock.TARGET:
            code = trial
    candidates = [code] + ([code + 1] if code < oscillator.BANDS - 1 else [])
    if code == 0 and band_frequency(corner, 0, preset, cache) < lock.TARGET:
        candidates = [0]
    return min(candidates, key=lambda band: abs(band_frequency(corner, band, preset, cache) - lock.TARGET))


def level_frequency(corner, name, band, tune, supply, stop=14e-9):
    """Frequency of a fresh run at one tune voltage and core supply, with its table."""
    netlist_supply = "vcore_supply vdd_vco 0 {vdd}"
    text = oscillator.netlist(band, tune)
    if netlist_supply not in text:
        raise spice.SimulationError("the oscillator bench no longer feeds vdd_vco from vcore_supply")
    text = text.replace(netlist_supply, f"vcore_supply vdd_vco 0 {supply:.6f}")
    table = corner.folder / f"{name}.txt"
    saves = ("v(tank_p)", "v(tank_n)", "i(vtune_drive)")
    text += f"\n.save {' '.join(saves)}\n" + spice.control(f"tran 2p {stop:.6e}", f"wrdata {table} {' '.join(saves)}")
    spice.run(corner, name, text)
    data = spice.table(table, ["time", *saves])
    frequency, _ = oscillator.oscillation(data["time"], data["v(tank_p)"], data["v(tank_n)"], 8e-9, 14e-9)
    return frequency, data


def tuning(corner, band, preset):
    """Static tuning curve near the preset, the pushing, and the varactor input capacitance.

    Each point is a fresh run measured over the same window as the band search, because the
    core's bias settles slowly after a step of vtune."""
    levels = [preset + offset for offset in TUNE_LEVELS]
    frequencies = []
    for index, level in enumerate(levels):
        frequency, _ = level_frequency(corner, f"tune{index}", band, filter_drive(level), corner.vdd)
        frequencies.append(frequency)
        progress(f"loop: band {band}, vtune {level:.3f} V gives {frequency / 1e9:.4f} GHz")
    curve = np.polyfit(np.array(levels) - preset, frequencies, 3)

    # push the core supply both ways
    pushed = []
    for sign in (-1, 1):
        supply = corner.vdd + sign * SUPPLY_STEP
        frequency, _ = level_frequency(corner, f"supply{sign:+d}", band, filter_drive(preset), supply)
        pushed.append(frequency)
        progress(f"loop: vdd_vco {supply:.3f} V gives {frequency / 1e9:.4f} GHz")
    pushing = (pushed[1] - pushed[0]) / (2 * SUPPLY_STEP)

    # step vtune once and take its charge between cycle averages
    step_time, step = 15e-9, 0.02
    points = [(0.0, preset), (step_time - 0.1e-9, preset), (step_time + 0.1e-9, preset + step)]
    _, data = level_frequency(corner, "input", band, f"vtune_drive vtune 0 {lock.pwl_text(points)}", corner.vdd,
                              stop=19e-9)
    capacitance = lock.step_capacitance(data["time"], data["i(vtune_drive)"], step_time, step,
                                        before=(0.5e-9, 2.0e-9), after=(2.0e-9, 3.5e-9))
    return curve, pushing, capacitance


def direct_gain(corner, band, volts, step=0.03):
    """Static gain and frequency at volts with vtune held by a source at the pin, as the PPV kicks drive it."""
    frequencies = [level_frequency(corner, f"direct{sign:+d}", band, f"vtune_drive vtune 0 {volts + sign * step:.6f}",
                                   corner.vdd)[0] for sign in (-1, 1)]
    return (frequencies[1] - frequencies[0]) / (2 * step), (frequencies[0] + frequencies[1]) / 2


def extract_ppv(corner, band, volts, frequency):
    """PPV of the vtune pin from triangular kicks spread over one cycle.

    frequency must be the core's own at volts with this drive, or the kicks bunch in phase."""
    period = 1 / frequency
    kicks = ppv.kick_times(20e-9, period, KICKS, KICK_SPACING)
    points = ppv.triangle_train(kicks, KICK_WIDTH, KICK_HEIGHT, volts)
    tune = f"vtune_drive vtune 0 {lock.pwl_text(points)}"
    stop = kicks[-1] + KICK_SPACING * period
    data = oscillator_run(corner, "ppv", band, tune, stop, "0.5p")
    crossings = waves.differential_crossings(data["time"], data["v(tank_p)"], data["v(tank_n)"])
    crossings = crossings[crossings > 6e-9]
    pulse_time = np.linspace(-KICK_WIDTH / 2, KICK_WIDTH / 2, 201)
    pulse = (pulse_time, 1 - 2 * np.abs(pulse_time) / KICK_WIDTH)
    spacing = KICK_SPACING * period
    return ppv.extract(crossings, kicks, KICK_HEIGHT * KICK_WIDTH / 2, guard=KICK_WIDTH,
                       settle=0.5 * spacing, span=0.4 * spacing, harmonics=HARMONICS, pulse=pulse)


def divider_chain(corner, band, volts):
    """Latency from the tank to fb, the rise time of fb, the delay of refbuf and the tank's swing, on transistors."""
    extra = "\n".join([
        "",
        "* second prescaler, counter and detector as the load of fb",
        "xprescale2 div_q quarter quarter_b vdd 0 tspc_div2",
        "xcounter quarter en fb phase0 phase1 phase2 phase3 vdd 0 div8",
        *[f"cphase{k} phase{k} 0 2f  ; logic input estimate" for k in range(4)],
        "vhold hold 0 {vdd}",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "",
        "* reference through 50 Ohm",
        "vreference reference_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)",
        "rreference reference_source ref_in 50",
        "xrefbuf ref_in ref clk_logic vdd 0 refbuf",
        ".ic v(phase0)=0 v(phase1)=0 v(phase2)=0 v(phase3)=0",
    ])
    saves = ("v(tank_p)", "v(tank_n)", "v(clk_div)", "v(div_q)", "v(quarter)", "v(fb)", "v(ref_in)", "v(ref)")
    data = oscillator_run(corner, "dividers", band, filter_drive(volts), 26e-9, "2p", extra, saves)
    t = data["time"]
    half = corner.vdd / 2

    # chain each stage's delay from the rising clock edge before it
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"], "rise")
    stages = [tank] + [waves.crossings(t, data[name], half, "rise")
                       for name in ("v(clk_div)", "v(div_q)", "v(quarter)", "v(fb)")]
    latency = lock.chain_latency(stages, settle=7e-9)
    low = waves.crossings(t, data["v(fb)"], 0.2 * corner.vdd, "rise")
    high = waves.crossings(t, data["v(fb)"], 0.8 * corner.vdd, "rise")
    rise_time = float(np.median(high[1:] - low[np.searchsorted(low, high[1:]) - 1]))

    # time the reference buffer
    source = waves.crossings(t, data["v(ref_in)"], half, "rise")
    buffered = waves.crossings(t, data["v(ref)"], half, "rise")
    delay = float(np.median(buffered[:source.size] - source[:buffered.size]))

    # keep the tank's settled level and single-ended amplitude for the kick
    settled = t > t[-1] - 5e-9
    common = float(np.mean(data["v(tank_p)"][settled] + data["v(tank_n)"][settled]) / 2)
    amplitude = float(np.ptp(data["v(tank_p)"][settled] - data["v(tank_n)"][settled]) / 4)
    return latency, rise_time, delay, (common, amplitude)


def pump_current(corner, volts):
    """Up and down currents of the transistor pump fed by the bias cell, vctl held at volts."""
    vdd = f"{corner.vdd:.6f}"
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; load of the other output",
        "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        f"vhold_vctl vctl 0 {volts:.6f}",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        spice.control("op", "print i(vhold_vctl)", "alter vup dc=0", f"alter vupb dc={vdd}",
                      f"alter vdn dc={vdd}", "alter vdnb dc=0", "op", "print i(vhold_vctl)"),
    ])
    log = spice.run(corner, "pump", body)
    values = [float(value) for value in re.findall(r"i\(vhold_vctl\)\s*=\s*([-+0-9.eE]+)", log)]
    if len(values) != 2:
        raise spice.SimulationError("the pump run printed no currents")
    return values[0], -values[1]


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


def block_runs(corner, clock):
    """Band, lock point, PPV, divider latency and pump current at this corner."""
    preset = PRESET_SHARE * corner.vdd
    band = choose_band(corner, preset)
    clock.lap(f"loop: band search chose band {band}")
    curve, pushing, capacitance = tuning(corner, band, preset)
    vlock, gain = lock.lock_point(curve, preset, 1.5 * max(np.abs(TUNE_LEVELS)))
    clock.lap(f"loop: tuning puts the lock point at {vlock:.3f} V")
    direct, frequency = direct_gain(corner, band, vlock)
    clock.lap(f"loop: with vtune driven at the pin the core runs at {frequency / 1e9:.4f} GHz")
    found, _, _ = extract_ppv(corner, band, vlock, frequency)
    clock.lap(f"loop: PPV from {KICKS} kicks")
    latency, rise, reference_delay, tank = divider_chain(corner, band, vlock)
    clock.lap("loop: divider and reference buffer timing")
    up, down = pump_current(corner, vlock)
    clock.lap("loop: pump current")

    figure("band", band)
    figure("lock_voltage_v", vlock)
    figure("tuning_gain_mhz_per_v", gain / 1e6)
    figure("tuning_gain_direct_mhz_per_v", direct / 1e6)
    figure("ppv_tune_mean_mhz_per_v", found.mean / 1e6)
    for n in range(1, found.harmonics + 1):
        amplitude = np.hypot(found.cosines[n - 1], found.sines[n - 1])
        progress(f"loop: PPV harmonic {n} of vtune has amplitude {amplitude / 1e6:.1f} MHz/V")
    figure("pushing_mhz_per_v", pushing / 1e6)
    figure("varactor_input_ff", capacitance * 1e15)
    figure("divider_latency_ps", latency * 1e12)
    figure("fb_rise_ps", rise * 1e12)
    figure("reference_delay_ps", reference_delay * 1e12)
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    figure("pump_current_ua", (up + down) / 2 * 1e6)
    return band, dict(vlock=vlock, static=lock.taylor(curve, vlock - preset), pushing=pushing, ppv=found,
                      latency=latency, cin=capacitance, rise=rise, reference_delay=reference_delay,
                      pump_current=(up + down) / 2, tank=tank)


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
