"""Block runs at one corner, shared by the loop and model benches"""

import os
import re
import time

import numpy as np

from centerstrobe import kicks, lock, oscillator, spice, waves

PRESET_SHARE = 0.48
TUNE_LEVELS = (-0.12, -0.06, 0.0, 0.06, 0.12)
SUPPLY_STEP = 0.03

# kicked and settled runs of the tank
FULL_RUN = (8e-9, 14e-9)
SHORT_RUN = (2e-9, 6e-9)
SAMPLE_SPAN = 4e-9
CHECK_HZ = 0.5e6


def progress(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def processor_seconds():
    """CPU time of this process and of every simulator run that it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


class Stopwatch:
    """Prints each step's run time as a progress line, and keeps the CPU time since it started."""

    def __init__(self):
        self.start = time.monotonic()
        self.first = processor_seconds()

    def lap(self, what):
        now = time.monotonic()
        progress(f"{what} took {now - self.start:.0f} s")
        self.start = now

    def cpu(self):
        return processor_seconds() - self.first


def oscillator_run(corner, name, band, tune, stop, step, extra="", saves=("v(tank_p)", "v(tank_n)")):
    """Transient of the oscillator bench with extra lines, returning the saved columns by name."""
    body = oscillator.netlist(band, tune) + extra
    table = corner.folder / f"{name}.txt"
    body += f"\n.save {' '.join(saves)}\n" + spice.control(
        f"tran {step} {stop:.6e}", f"wrdata {table} {' '.join(saves)}")
    spice.run(corner, name, body)
    return spice.table(table, ["time", *saves])


class Starts:
    """Settled starts of this bench's own runs, by corner, supply, tune path and tune level.

    A run at a level that an earlier run of any band had, at the same corner, supply and tune
    path, starts from that run's settled node voltages, and the others start from the kick. A run
    at a level between two others is not started from their interpolation, because its frequency
    would then come out more settled than its neighbours' and bend the slopes read from them.
    Nothing is kept beyond the bench's own process."""

    def __init__(self):
        self.samples = {}
        self.checked = False

    @staticmethod
    def key(corner, supply, path):
        return (str(corner.folder), corner.name, round(corner.vdd, 6), round(corner.temp, 6), round(supply, 6), path)

    def record(self, key, level, start):
        self.samples.setdefault(key, {}).setdefault(round(level, 6), start)

    def estimate(self, key, level, band, tune_node=True):
        """Node voltages for a start at level, or None where no earlier run had that level."""
        start = self.samples.get(key, {}).get(round(level, 6))
        return start.for_band(band, tune_node) if start else None


STARTS = Starts()
FILTER_TUNE = re.compile(r"vtune_drive vctl 0 ([-+0-9.eE]+)\nxfilter vctl vtune 0 loop_filter")
PIN_TUNE = re.compile(r"vtune_drive vtune 0 ([-+0-9.eE]+)")


def tune_path(tune):
    """Path and DC level of a tune drive, or None for any other drive."""
    for path, pattern in (("filter", FILTER_TUNE), ("pin", PIN_TUNE)):
        if match := pattern.fullmatch(tune.strip()):
            return path, float(match[1])
    return None


def tank_run(corner, name, band, tune, supply, saves=("v(tank_p)", "v(tank_n)")):
    """Frequency, swing and table of one run of the oscillator bench at a DC tune level and core supply.

    Where the bench's earlier runs give a settled start, the run lasts SHORT_RUN, and otherwise it
    starts from the kick and lasts FULL_RUN. Every run of a DC tune level leaves its own settled
    start for later runs. The first settled run of the bench is checked once against a run from
    the kick, and a difference above CHECK_HZ stops the bench."""
    found = tune_path(tune)
    key = Starts.key(corner, supply, found[0]) if found else None
    start = STARTS.estimate(key, found[1], band, found[0] == "filter") if found else None
    frequency, swing, data = settled_run(corner, name, band, tune, supply, saves, found, start)
    if found:
        STARTS.record(key, found[1], oscillator.sample_start(data["time"], data, band, data["time"][-1] - SAMPLE_SPAN,
                                                            data["time"][-1]))
    if start and not STARTS.checked:
        STARTS.checked = True
        full, _, _ = settled_run(corner, f"{name}_full", band, tune, supply, saves, found, None)
        progress(f"settled start: {name} gives {frequency / 1e9:.5f} GHz from {SHORT_RUN[0] * 1e9:.0f} ns, "
                 f"{(frequency - full) / 1e6:+.3f} MHz against the run from the kick")
        if abs(frequency - full) > CHECK_HZ:
            raise spice.SimulationError(f"{name} from a settled start lies {(frequency - full) / 1e6:+.3f} MHz from "
                                        f"the run from the kick, more than {CHECK_HZ / 1e6:g} MHz")
    return frequency, swing, data


def core_supply(text, supply):
    """Oscillator bench text with vdd_vco held at supply."""
    netlist_supply = "vcore_supply vdd_vco 0 {vdd}"
    if netlist_supply not in text:
        raise spice.SimulationError("the oscillator bench no longer feeds vdd_vco from vcore_supply")
    return text.replace(netlist_supply, f"vcore_supply vdd_vco 0 {supply:.6f}")


def settled_run(corner, name, band, tune, supply, saves, found, start):
    """Tank run at the coarser step, with the divider's load in place of the divider.

    The frequency is referred from the run's own steps to the kick set's step, so that it matches
    the kick set's static runs."""
    window = SHORT_RUN if start else FULL_RUN
    text = core_supply(oscillator.netlist(band, tune, start=start, load=oscillator.divider_load(corner)), supply)
    wanted = tuple(dict.fromkeys(saves + (oscillator.start_saves(found[0] == "filter") if found else ())))
    table = corner.folder / f"{name}.txt"
    step = f"{oscillator.TANK_STEP * 1e12:g}p"
    text += f"\n.save {' '.join(wanted)}\n" + spice.control(f"tran {step} {window[1]:.6e}",
                                                             f"wrdata {table} {' '.join(wanted)}")
    spice.run(corner, name, text)
    data = spice.table(table, ["time", *wanted])
    frequency, swing = oscillator.oscillation(data["time"], data["v(tank_p)"], data["v(tank_n)"], *window)
    return oscillator.referred(frequency, oscillator.effective_step(data["time"], *window)), swing, data


def filter_drive(volts):
    """vctl held at volts, with vtune behind the loop filter as in the loop.

    The varactor draws a large current at twice the oscillator frequency, so the frequency at a
    given DC tune voltage depends on the impedance of the tune node. The band search and the
    tuning curve see the filter's, as the loop does."""
    return f"vtune_drive vctl 0 {volts:.6f}\nxfilter vctl vtune 0 loop_filter"


def band_frequency(corner, band, volts, cache):
    """Oscillator frequency of one band with the tune node at volts."""
    if band not in cache:
        frequency, swing, _ = tank_run(corner, f"band{band}", band, filter_drive(volts), corner.vdd)
        cache[band] = frequency
        progress(f"loop: band {band} at {volts:.3f} V gives {frequency / 1e9:.4f} GHz, swing {swing:.2f} V")
    return cache[band]


def choose_band(corner, preset, cache=None):
    """Band nearest the target at the preset voltage, by the logic's binary search and neighbour check.

    cache, where given, keeps each band's frequency at the preset for later steps to reuse."""
    cache = {} if cache is None else cache
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        if band_frequency(corner, trial, preset, cache) >= lock.TARGET:
            code = trial
    candidates = [code] + ([code + 1] if code < oscillator.BANDS - 1 else [])
    if code == 0 and band_frequency(corner, 0, preset, cache) < lock.TARGET:
        candidates = [0]
    return min(candidates, key=lambda band: abs(band_frequency(corner, band, preset, cache) - lock.TARGET))


def level_frequency(corner, name, band, tune, supply, stop=None):
    """Frequency of a fresh run at one tune voltage and core supply, with its table.

    A DC tune drive goes through tank_run. Any other drive, or a given stop, runs from the kick
    for stop, 14 ns unless given, and is measured from 8 to 14 ns."""
    if stop is None and tune_path(tune):
        frequency, _, data = tank_run(corner, name, band, tune, supply, ("v(tank_p)", "v(tank_n)", "i(vtune_drive)"))
        return frequency, data
    stop = 14e-9 if stop is None else stop
    text = core_supply(oscillator.netlist(band, tune), supply)
    table = corner.folder / f"{name}.txt"
    saves = ("v(tank_p)", "v(tank_n)", "i(vtune_drive)")
    text += f"\n.save {' '.join(saves)}\n" + spice.control(f"tran 2p {stop:.6e}", f"wrdata {table} {' '.join(saves)}")
    spice.run(corner, name, text)
    data = spice.table(table, ["time", *saves])
    frequency, _ = oscillator.oscillation(data["time"], data["v(tank_p)"], data["v(tank_n)"], 8e-9, 14e-9)
    return frequency, data


def tuning_points(corner, band, preset, searched=None):
    """Frequency at each of the tuning levels around the preset, by level.

    Each point is a fresh run measured over the same window as the band search, because the
    core's bias settles slowly after a step of vtune. The point at the preset itself is the band
    search's run of that band where searched holds it, since the two decks are the same."""
    found = {}
    for index, offset in enumerate(TUNE_LEVELS):
        level = preset + offset
        if offset == 0 and searched and band in searched:
            found[level] = searched[band]
            progress(f"tuning: band {band} at the preset {level:.3f} V reuses the band search's "
                     f"{found[level] / 1e9:.4f} GHz")
            continue
        found[level], _ = level_frequency(corner, f"tune{index}", band, filter_drive(level), corner.vdd)
    return found


def tuning(corner, band, preset, searched=None):
    """Static tuning curve near the preset, the pushing, and the varactor input capacitance."""
    found = tuning_points(corner, band, preset, searched)
    levels = sorted(found)
    for level in levels:
        progress(f"loop: band {band}, vtune {level:.3f} V gives {found[level] / 1e9:.4f} GHz")
    curve = np.polyfit(np.array(levels) - preset, [found[level] for level in levels], 3)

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


def early_gain(kickset, pin="vtune"):
    """The pin-driven gain and frequency that direct_gain gives, read from the kick set's static runs.

    Those runs drive the pin STATIC_STEP either side and only run on past direct_gain's window,
    so the same window of them gives the same figures."""
    if kicks.STATIC_STEP != 0.03 or kicks.STATIC_WINDOW != (8e-9, 14e-9):
        raise spice.SimulationError("the kick set's static runs no longer match direct_gain's step and window")
    if pin not in kickset.early:
        raise spice.SimulationError(f"the kick set made no static runs of {pin}")
    low, high = kickset.early[pin]
    return (high - low) / (2 * kicks.STATIC_STEP), (low + high) / 2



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
    # The latency is read at the last fb edge, and that edge's phase to the reference moves it by up
    # to 0.5 ps. A stop of 21 ns ends a whole number of reference periods before 26 ns, which keeps
    # the phase that a 26 ns run ends with.
    data = oscillator_run(corner, "dividers", band, filter_drive(volts), 21e-9, "2p", extra, saves)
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



def node_loads(corner, volts, frequency=10e6):
    """Capacitance that the pump, preset and monitor add to vctl and vtune, beside the filter's own.

    The detector is held, so that the pump's switches sit as they do between pulses, and the
    preset's hold is low, as in lock."""
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vhold hold 0 {vdd}",
        "vpreset_hold preset_hold 0 0",
        "vreference ref 0 0",
        "vfeedback fb 0 0",
        "vclock clk_logic 0 0",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; stands for the core's mirror diode",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "xpreset preset_hold vctl vdd 0 vtune_preset",
        "xmonitor clk_logic vtune tune_low tune_high vdd 0 tune_monitor",
        f"vctl_drive vctl 0 dc {volts:.6f} ac 1",
        f"vtune_drive vtune 0 dc {volts:.6f} ac 1",
        spice.control(f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let vctl_load = -imag(i(vctl_drive)) / (2 * pi * {frequency:g})",
                      f"let vtune_load = -imag(i(vtune_drive)) / (2 * pi * {frequency:g})",
                      "print vctl_load vtune_load"),
    ])
    found = spice.measures(spice.run(corner, "node_loads", body), ["vctl_load", "vtune_load"])
    if not all(0 < value < 1e-12 for value in found.values()):
        raise spice.SimulationError(f"the node loads read {found}, outside 0 to 1 pF")
    return found["vctl_load"], found["vtune_load"]


def block_runs(corner, clock):
    """Band, lock point, PPV, divider latency and pump current at this corner."""
    preset = PRESET_SHARE * corner.vdd
    searched = {}
    band = choose_band(corner, preset, searched)
    clock.lap(f"loop: band search chose band {band}")
    curve, pushing, capacitance = tuning(corner, band, preset, searched)
    vlock, gain = lock.lock_point(curve, preset, 1.5 * max(np.abs(TUNE_LEVELS)))
    clock.lap(f"loop: tuning puts the lock point at {vlock:.3f} V")

    # take the PPV of vtune, and the pin-driven gain from the kick set's static runs
    # The vdd_vco kicks between the vtune kicks give each vtune kick three times the gap to settle,
    # which keeps the vtune mean closer to the static gain than a train of vtune kicks alone.
    kickset = kicks.extract_set(corner, band, vlock, lock.TARGET, name="ppv")
    found = kickset.ppv["vtune"]
    direct, frequency = early_gain(kickset)
    progress(f"loop: with vtune driven at the pin the core runs at {frequency / 1e9:.4f} GHz")
    clock.lap(f"loop: PPV from {kicks.KICKS} kicks")
    latency, rise, reference_delay, tank = divider_chain(corner, band, vlock)
    clock.lap("loop: divider and reference buffer timing")
    up, down = pump_current(corner, vlock)
    vctl_load, vtune_load = node_loads(corner, vlock)
    clock.lap("loop: pump current and node loads")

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
    figure("vctl_load_ff", vctl_load * 1e15)
    figure("vtune_load_ff", vtune_load * 1e15)
    return band, dict(vlock=vlock, static=lock.taylor(curve, vlock - preset), pushing=pushing, ppv=found,
                      latency=latency, cin=capacitance, rise=rise, reference_delay=reference_delay,
                      pump_current=(up + down) / 2, tank=tank, gain=gain, direct=direct,
                      vctl_load=vctl_load, vtune_load=vtune_load)


