"""Bias and oscillator start-up bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import envelope, oscillator, spice, waves  # noqa: E402

BAND = oscillator.BANDS // 2
PRESET_SHARE = 0.48
SUPPLY_RAMP = 10e-9
ENABLE_TIME = 20e-9
ENABLE_EDGE = 50e-12
ENABLE_SOURCE_OHMS = 1000
NOMINAL = 6.4e9
STEPS_PER_CYCLE = 64
CYCLES_AFTER_ENABLE = 12800
FINAL_CYCLES = 1280
FINAL_TOLERANCE = 0.01
SHARE = 0.9
ONSET_SHARE = 0.1
LEAST_BIAS = 1e-6
LEAST_SWING = 0.3
CURRENTS = ("@n.xbias.xcascode_cp.nsg13_lv_nmos[ids]", "@n.xbias.xcascode_vco.nsg13_lv_nmos[ids]")
NODES = ("tank_p", "tank_n", "vtune", "ibias_cp", "ibias_vco", "clk_out", "clk_div", "div_q", "div_qb", "en")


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


def simulate(corner):
    """Transient from discharged nodes, returning the saved columns by name."""
    step = 1 / (NOMINAL * STEPS_PER_CYCLE)
    stop = ENABLE_TIME + CYCLES_AFTER_ENABLE / NOMINAL
    preset = PRESET_SHARE * corner.vdd
    tune = "\n".join([f"vtune_source vtune_drive 0 pwl(0 0 {SUPPLY_RAMP:.4g} {preset:.6f})",
                      f"rtune_source vtune_drive vtune {oscillator.TUNE_SOURCE_OHMS}"])
    saves = ("v(tank_p)", "v(tank_n)", "v(en)", *CURRENTS)
    table = corner.folder / "startup.txt"
    body = ramped(oscillator.netlist(BAND, tune, kick=False))
    body += "\n* every node starts discharged\n.ic " + " ".join(f"v({node})=0" for node in NODES) + "\n"
    body += f".save {' '.join(saves)}\n" + spice.control(
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e} uic", f"wrdata {table} {' '.join(saves)}")

    progress(f"startup: {corner.name} corner, band {BAND}, vtune preset {preset:.3f} V, "
             f"{CYCLES_AFTER_ENABLE} cycles after en at {step * 1e12:.2f} ps steps")
    began = time.monotonic()
    spice.run(corner, "startup", body)
    progress(f"startup: transient took {time.monotonic() - began:.0f} s")
    return spice.table(table, ["time", *saves])


def measure(corner, data):
    """Start time of the tank swing and of the bias current, each from the rising edge of en."""
    t = data["time"]
    window = FINAL_CYCLES / NOMINAL
    enable = waves.crossings(t, data["v(en)"], corner.vdd / 2, "rise")
    if enable.size != 1:
        raise spice.SimulationError(f"en rises {enable.size} times, not once")
    enable = float(enable[0])

    # settle the bias outputs
    figures = {}
    bias_held = []
    for name, column in zip(("bias_cp_ua", "bias_vco_ua"), CURRENTS):
        final = envelope.final_level(t, data[column], window, FINAL_TOLERANCE)
        if final < LEAST_BIAS:
            raise spice.SimulationError(f"bias output {name} sinks only {final:.3g} A, so the bias did not start")
        bias_held.append(envelope.held_from(t, data[column], SHARE * final, enable))
        figures[name] = final * 1e6
    figures["bias_start_us"] = (max(bias_held) - enable) * 1e6
    progress(f"startup: bias sinks {figures['bias_cp_ua']:.2f} and {figures['bias_vco_ua']:.2f} uA, "
             f"both above {SHARE:.0%} of that {figures['bias_start_us'] * 1e3:.1f} ns after en")

    # follow the differential tank envelope
    swing = data["v(tank_p)"] - data["v(tank_n)"]
    peak_times, peaks = envelope.half_cycle_peaks(t, swing)
    amplitude = envelope.final_level(peak_times, peaks, window, FINAL_TOLERANCE)
    if amplitude < LEAST_SWING:
        raise spice.SimulationError(f"the tank ends with a {amplitude:.3g} V peak, so the oscillator did not start")
    onset = peak_times[np.flatnonzero(peaks >= ONSET_SHARE * amplitude)[0]]
    held = envelope.held_from(peak_times, peaks, SHARE * amplitude, enable)
    edges = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"], "rise")
    figures["frequency_ghz"] = waves.frequency(edges, t[-1] - window) / 1e9
    figures["swing_v"] = amplitude
    figures["onset_us"] = (onset - enable) * 1e6
    figures["start_us"] = (held - enable) * 1e6
    progress(f"startup: tank swing passes {ONSET_SHARE:.0%} of its final {amplitude:.3f} V peak "
             f"{figures['onset_us'] * 1e3:.0f} ns after en and holds {SHARE:.0%} from "
             f"{figures['start_us'] * 1e3:.0f} ns, at {figures['frequency_ghz']:.3f} GHz")
    return figures


def main():
    corner = spice.Corner()
    try:
        figures = measure(corner, simulate(corner))
    except (spice.SimulationError, envelope.EnvelopeError, waves.WaveformError) as failure:
        print(f"startup: failed at the {corner.name} corner: {failure}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
