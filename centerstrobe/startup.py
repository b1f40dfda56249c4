"""Bias and oscillator start from en"""

import re
import resource

import numpy as np

from centerstrobe import envelope, oscillator, spice, waves

BAND = oscillator.BANDS // 2
PRESET_SHARE = 0.48
SUPPLY_RAMP = 10e-9
ENABLE_TIME = 20e-9
ENABLE_EDGE = 50e-12
ENABLE_SOURCE_OHMS = 1000
NOMINAL = 6.4e9
STEPS_PER_CYCLE = 50
RUN_CYCLES = (1152, 2304, 3584)
CHECK_CYCLES = 768
BENCH_CHECK_CYCLES = 896
PROOF_CYCLES = 256
FINAL_TOLERANCE = 0.01
SHARE = 0.9
ONSET_SHARE = 0.1
LEAST_BIAS = 1e-6
LEAST_SWING = 0.3
CURRENTS = ("@n.xbias.xcascode_cp.nsg13_lv_nmos[ids]", "@n.xbias.xcascode_vco.nsg13_lv_nmos[ids]")
NODES = ("tank_p", "tank_n", "vtune", "ibias_cp", "ibias_vco", "clk_out", "clk_div", "div_q", "div_qb", "en")


class StartError(RuntimeError):
    """A start that did not happen, did not settle within the longest run, or cannot be read."""


class Unsettled(StartError):
    """A run that ended before the swing or the bias had settled."""


def progress(text):
    print(text, flush=True)


def ramped(netlist):
    """The oscillator bench with supplies, band code and en ramped from 0 V, and en through a driver resistance."""
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})"
    fixed = {
        "vsupply vdd 0 {vdd}": f"vsupply vdd 0 {ramp}",
        "vcore_supply vdd_vco 0 {vdd}": f"vcore_supply vdd_vco 0 {ramp}",
        "venable en 0 {vdd}": "\n".join([
            f"venable enable_drive 0 pwl(0 0 {ENABLE_TIME:.4g} 0 {ENABLE_TIME + ENABLE_EDGE:.4g} {{vdd}})",
            f"renable enable_drive en {ENABLE_SOURCE_OHMS}"]),
    }
    lines = netlist.splitlines()
    for old, new in fixed.items():
        if old not in lines:
            raise spice.SimulationError(f"the oscillator bench no longer holds the line '{old}'")
        lines[lines.index(old)] = new

    # raise the high band bits with the supplies
    band = re.compile(r"^(vband\d+ band_drive\d+ 0) \{vdd\}$")
    return "\n".join(band.sub(rf"\1 {ramp}", line) for line in lines) + "\n"


def simulate(corner, cycles, check=None):
    """Transient from discharged nodes to `cycles` nominal cycles after en, as columns by name.

    With check, the run pauses `check` cycles after en and ends there if the start has already
    settled by the proof of measure, so the table then holds the run up to the pause."""
    step = 1 / (NOMINAL * STEPS_PER_CYCLE)
    stop = ENABLE_TIME + cycles / NOMINAL
    preset = PRESET_SHARE * corner.vdd
    tune = "\n".join([f"vtune_source vtune_drive 0 pwl(0 0 {SUPPLY_RAMP:.4g} {preset:.6f})",
                      f"rtune_source vtune_drive vtune {oscillator.TUNE_SOURCE_OHMS}"])
    saves = ("v(tank_p)", "v(tank_n)", "v(en)", *CURRENTS)
    table = corner.folder / "startup.txt"
    body = ramped(oscillator.netlist(BAND, tune, kick=False))
    body += "\n* every node starts discharged\n.ic " + " ".join(f"v({node})=0" for node in NODES) + "\n"
    body += f".save {' '.join(saves)}\n"
    analysis = f"tran {step:.6e} {stop:.6e} 0 {step:.6e} uic"

    progress(f"startup: {corner.name} corner, band {BAND}, vtune preset {preset:.3f} V, "
             f"{cycles} cycles after en at {step * 1e12:.2f} ps steps")
    began = cpu_seconds()
    if check is None or not 0 < check < cycles:
        spice.run(corner, "startup", body + spice.control(analysis, f"wrdata {table} {' '.join(saves)}"))
    else:
        went_on, _ = spice.paused_run(corner, "startup", body, analysis, table, saves,
                                      ENABLE_TIME + check / NOMINAL, lambda data: not settled(corner, data))
        progress(f"startup: {'not settled' if went_on else 'settled'} at the check {check} cycles after en"
                 + (", running on" if went_on else ", run ends there"))
    progress(f"startup: transient took {cpu_seconds() - began:.0f} s of CPU")
    return spice.table(table, ["time", *saves])


def settled(corner, data):
    """Whether the start in data passes the proof of measure.

    Any failure counts as not yet settled here, because the rest of the run decides it."""
    try:
        measure(corner, data, say=lambda text: None)
    except (StartError, waves.WaveformError):
        return False
    return True


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(corner, data, say=progress):
    """Start time of the tank swing and of the bias current, each from the rising edge of en.

    Both must hold a level that is flat within FINAL_TOLERANCE over the last PROOF_CYCLES cycles,
    and reach SHARE of it before that stretch begins."""
    t = data["time"]
    window = PROOF_CYCLES / NOMINAL
    proof = t[-1] - window
    enable = waves.crossings(t, data["v(en)"], corner.vdd / 2, "rise")
    if enable.size != 1:
        raise StartError(f"en rises {enable.size} times, not once")
    enable = float(enable[0])

    # settle the bias outputs
    figures = {}
    bias_held = []
    for name, column in zip(("bias_cp_ua", "bias_vco_ua"), CURRENTS):
        final = settled_level(t, data[column], window, f"bias output {name}")
        if final < LEAST_BIAS:
            raise StartError(f"bias output {name} sinks only {final:.3g} A, so the bias did not start")
        bias_held.append(held_before(t, data[column], SHARE * final, enable, proof, f"bias output {name}"))
        figures[name] = final * 1e6
    figures["bias_start_us"] = (max(bias_held) - enable) * 1e6
    say(f"startup: bias sinks {figures['bias_cp_ua']:.2f} and {figures['bias_vco_ua']:.2f} uA, "
        f"both above {SHARE:.0%} of that {figures['bias_start_us'] * 1e3:.1f} ns after en")

    # follow the differential tank envelope
    swing = data["v(tank_p)"] - data["v(tank_n)"]
    try:
        peak_times, peaks = envelope.half_cycle_peaks(t, swing)
    except envelope.EnvelopeError as error:
        raise StartError(f"the tank does not oscillate: {error}") from None
    amplitude = settled_level(peak_times, peaks, window, "the tank swing")
    if amplitude < LEAST_SWING:
        raise StartError(f"the tank ends with a {amplitude:.3g} V peak, so the oscillator did not start")
    onset = peak_times[np.flatnonzero(peaks >= ONSET_SHARE * amplitude)[0]]
    held = held_before(peak_times, peaks, SHARE * amplitude, enable, proof, "the tank swing")
    edges = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"], "rise")
    figures["frequency_ghz"] = waves.frequency(edges, proof) / 1e9
    figures["swing_v"] = amplitude
    figures["onset_us"] = (onset - enable) * 1e6
    figures["start_us"] = (held - enable) * 1e6
    figures["settled_cycles"] = int(np.count_nonzero(edges >= held))
    say(f"startup: tank swing passes {ONSET_SHARE:.0%} of its final {amplitude:.3f} V peak "
        f"{figures['onset_us'] * 1e3:.0f} ns after en and holds {SHARE:.0%} from "
        f"{figures['start_us'] * 1e3:.0f} ns, at {figures['frequency_ghz']:.3f} GHz")
    say(f"startup: {figures['settled_cycles']} cycles follow the start, the last {PROOF_CYCLES} "
        f"flat within {FINAL_TOLERANCE:.0%}")
    return figures


def settled_level(time, value, window, what):
    try:
        return envelope.final_level(time, value, window, FINAL_TOLERANCE)
    except envelope.EnvelopeError as error:
        raise Unsettled(f"{what}: {error}") from None


def held_before(time, value, level, start, proof, what):
    """First time after start from which value holds level, which must come before the proof stretch."""
    try:
        held = envelope.held_from(time, value, level, start)
    except envelope.EnvelopeError as error:
        raise Unsettled(f"{what}: {error}") from None
    if held > proof:
        raise Unsettled(f"{what} reaches {level:.3g} only {(held - start) * 1e9:.0f} ns after en, inside the "
                        f"last {PROOF_CYCLES} cycles")
    return held


def start(corner, check=None):
    """Figures of the start from discharged nodes, lengthening the run until the start has settled.

    With check, the first run ends that many cycles after en if the start has settled there. The
    start is then read against the level of its last PROOF_CYCLES before the check, which moves
    start_us only as far as that level differs from the one at the end of the full run."""
    for index, cycles in enumerate(RUN_CYCLES):
        data = simulate(corner, cycles, check if index == 0 else None)
        try:
            figures = measure(corner, data)
        except Unsettled as reason:
            if cycles == RUN_CYCLES[-1]:
                raise StartError(f"no settled start within {cycles} cycles after en: {reason}") from None
            progress(f"startup: not settled after {cycles} cycles ({reason}), running longer")
            continue
        figures["run_cycles"] = min(cycles, int(round((data["time"][-1] - ENABLE_TIME) * NOMINAL)))
        return figures
