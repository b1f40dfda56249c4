"""Supply ripple bench"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import blocks, kicks, lock, oscillator, ripple, spice, waves  # noqa: E402
from model import spur  # noqa: E402

RIPPLE_V = 0.01
RIPPLE_HZ = 50e6
SOURCE_OHMS = 1.0
SETTLE = 15e-9

# Start the ripple at its peak. A sine from zero leaves the slow varactor bias filter with an
# offset that decays over 60 ns, and the phase fit would read its drift as ripple.
RIPPLE_PHASE = np.pi / 2
PERIODS = 5
STEP = "3p"
LOCK_OFFSET = 0.06
WINDOW_LOW = 0.30
WINDOW_HIGH = 0.85
# Give the solver a start for the varactor bias. In the split netlist the first operating point
# otherwise stopped on a singular matrix at that node.
NODESET = ".nodeset v(xcore.replica_bias)=1.1\n"
CORE_LINE = "xcore tank_p tank_n vtune ibias_vco vdd_vco 0 vco_core"
SUPPLY_LINE = "vcore_supply vdd_vco 0 {vdd}"

# every device of vco_core on vdd_vco, by the path through which it moves the frequency
PATHS = {
    "tail": ["xdiode", "xboost_source", "xtail_diode", "xtail"],
    "varactor": ["xrtop", "xsource"],
}


def progress(text):
    print(f"ripple: {text}", flush=True)


class Steps:
    """Prints each step's wall and CPU time, the CPU time counting the simulator runs waited for."""

    def __init__(self):
        self.wall = time.monotonic()
        self.cpu = blocks.processor_seconds()

    def lap(self, what):
        wall, cpu = time.monotonic(), blocks.processor_seconds()
        progress(f"step {what} took {cpu - self.cpu:.0f} s CPU, {wall - self.wall:.0f} s wall")
        self.wall, self.cpu = wall, cpu


def lock_voltage(corner, band, preset, at_preset):
    """Tune voltage at which the band reaches the target, behind the loop filter.

    at_preset is the band search's frequency of the band at the preset, which is the same deck as
    a level run there. One more run LOCK_OFFSET to the side of the target gives the second point."""
    level = ripple.lock_side(preset, at_preset, lock.TARGET, LOCK_OFFSET)
    frequency, _ = blocks.level_frequency(corner, "lock", band, blocks.filter_drive(level), corner.vdd)
    progress(f"band {band} at {level:.3f} V gives {frequency / 1e9:.4f} GHz, "
             f"at the preset {preset:.3f} V {at_preset / 1e9:.4f} GHz")
    try:
        volts = ripple.crossing([(preset, at_preset), (level, frequency)], lock.TARGET)
    except ripple.RippleError as error:
        raise oscillator.OscillatorError(f"band {band}: {error}") from None
    if not WINDOW_LOW <= volts <= WINDOW_HIGH:
        raise oscillator.OscillatorError(f"band {band} reaches the target at {volts:.3f} V, outside the window")
    return volts


def split_netlist(corner, band, volts, path):
    """Oscillator bench with each supply path of the core on its own source and the ripple on one."""
    core = ripple.split_supply(ripple.core_subcircuit(corner.netlist.read_text()), PATHS)
    text = oscillator.netlist(band, blocks.filter_drive(volts))
    if CORE_LINE not in text:
        raise spice.SimulationError("the oscillator bench no longer instantiates vco_core as expected")
    ports = " ".join(f"vdd_vco_{name}" for name in PATHS)
    text = text.replace(CORE_LINE, f"xcore tank_p tank_n vtune ibias_vco vdd_vco 0 {ports} vco_core_split")
    sources = [f"vsupply_{name} vdd_vco_{name} 0 " + (ripple_source() if name == path else "{vdd}")
               for name in PATHS]
    return core + "\n" + text + "\n* supply paths\n" + "\n".join(sources) + "\n" + NODESET


def ripple_source():
    return f"sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g} 0 0 {np.degrees(RIPPLE_PHASE):g})"


def transient(corner, name, body, saves):
    """Run one ripple transient and return its table and the end of the fit window."""
    stop = SETTLE + PERIODS / RIPPLE_HZ
    table = corner.folder / f"{name}.txt"
    body += f".save {' '.join(saves)}\n" + spice.control(
        f"tran {STEP} {stop + 0.2e-9:.6e}", f"wrdata {table} {' '.join(saves)}")
    began = time.monotonic()
    spice.run(corner, name, body)
    progress(f"{name} transient of {stop * 1e9:.0f} ns took {time.monotonic() - began:.0f} s")
    return spice.table(table, ["time", *saves]), stop


def path_pushing(corner, band, volts, steps):
    """Pushing at the ripple frequency of each supply path alone, from the tank phase."""
    result = {}
    for path in PATHS:
        data, stop = transient(corner, f"path_{path}", split_netlist(corner, band, volts, path),
                               ("v(tank_p)", "v(tank_n)"))
        edges = waves.differential_crossings(data["time"], data["v(tank_p)"], data["v(tank_n)"], "rise")
        result[path] = ripple.modulation(edges, RIPPLE_HZ, RIPPLE_V, stop - PERIODS / RIPPLE_HZ, stop,
                                         RIPPLE_PHASE)["pushing"]
        progress(f"{path} path alone: {abs(result[path]) / 1e6:.1f} MHz/V at "
                 f"{np.degrees(np.angle(result[path])):.0f} deg")
        steps.lap(f"{path} path")
    return result


def ripple_run(corner, band, volts):
    """Transient of oscillator and buffer with the ripple on vdd_vco through the source resistance."""
    text = oscillator.netlist(band, blocks.filter_drive(volts))
    if SUPPLY_LINE not in text:
        raise spice.SimulationError("the oscillator bench no longer feeds vdd_vco from vcore_supply")
    text = text.replace(SUPPLY_LINE, "\n".join([f"vcore_supply vcore_drive 0 {ripple_source()}",
                                                f"rcore_source vcore_drive vdd_vco {SOURCE_OHMS:g}"]))
    progress(f"{RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz on vdd_vco through {SOURCE_OHMS:g} Ohm")
    return transient(corner, "ripple", text, ("v(tank_p)", "v(tank_n)", "v(clk_out)", "v(vdd_vco)", "v(vtune)"))


def main():
    began = time.monotonic()
    corner = spice.Corner()
    preset = blocks.PRESET_SHARE * corner.vdd
    progress(f"corner {corner.name}, preset {preset:.3f} V")
    steps = Steps()

    # find the band and its lock point
    searched = {}
    band = blocks.choose_band(corner, preset, searched)
    steps.lap("band search")
    volts = lock_voltage(corner, band, preset, searched[band])
    progress(f"band {band} locks at {volts:.3f} V")
    steps.lap("lock voltage")

    # ripple each supply path alone
    paths = path_pushing(corner, band, volts, steps)

    # ripple the whole supply
    data, stop = ripple_run(corner, band, volts)
    steps.lap("ripple transient")
    start = stop - PERIODS / RIPPLE_HZ
    output = ripple.modulation(waves.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rise"),
                               RIPPLE_HZ, RIPPLE_V, start, stop, RIPPLE_PHASE)
    tank = ripple.modulation(waves.differential_crossings(data["time"], data["v(tank_p)"], data["v(tank_n)"], "rise"),
                             RIPPLE_HZ, RIPPLE_V, start, stop, RIPPLE_PHASE)
    pin = ripple.sine_amplitude(data["time"], data["v(vdd_vco)"], RIPPLE_HZ, start, stop)
    tune = ripple.sine_amplitude(data["time"], data["v(vtune)"], RIPPLE_HZ, start, stop)
    measured = spur.sideband_dbc(output["phase_peak_rad"])
    progress(f"clk_out phase swings {output['phase_peak_rad'] * 1e3:.3f} mrad peak, "
             f"{abs(output['pushing']) / 1e6:.1f} MHz/V at {np.degrees(np.angle(output['pushing'])):.0f} deg")

    # predict the spur from the PPV
    # The kick set spaces its kicks by its own static runs with vtune held at the pin, and those
    # runs give the pin-driven frequency over the window of a level run.
    found = kicks.extract_set(corner, band, volts, lock.TARGET)
    _, frequency = blocks.early_gain(found)
    progress(f"with vtune held at the pin the core runs at {frequency / 1e9:.4f} GHz")
    supply = found.ppv["vdd_vco"].mean
    predicted = spur.fm_spur_dbc(supply, RIPPLE_V, RIPPLE_HZ)
    progress(f"PPV of vdd_vco from kicks, mean {supply / 1e6:.1f} MHz/V, run took {found.cpu_s:.0f} s")
    steps.lap("kick set")

    figures = {
        "spur_measured_dbc": measured,
        "spur_predicted_dbc": predicted,
        "prediction_error_db": predicted - measured,
        "spur_tank_dbc": spur.sideband_dbc(tank["phase_peak_rad"]),
        "pushing_tail_mhz_per_v": abs(paths["tail"]) / 1e6,
        "pushing_tail_deg": np.degrees(np.angle(paths["tail"])),
        "pushing_varactor_mhz_per_v": abs(paths["varactor"]) / 1e6,
        "pushing_varactor_deg": np.degrees(np.angle(paths["varactor"])),
        "pushing_whole_mhz_per_v": abs(output["pushing"]) / 1e6,
        "pushing_whole_deg": np.degrees(np.angle(output["pushing"])),
        "ppv_supply_mean_mhz_per_v": supply / 1e6,
        "ppv_tune_mean_mhz_per_v": found.ppv["vtune"].mean / 1e6,
        "ppv_supply_residual_pct": found.residual_pct["vdd_vco"],
        "ppv_tune_residual_pct": found.residual_pct["vtune"],
        "ripple_pin_mv": pin * 1e3,
        "ripple_vtune_mv": tune * 1e3,
        "band": band,
        "lock_voltage_v": volts,
        "carrier_ghz": output["carrier_hz"] / 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    progress(f"finished in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as problem:
        print(f"ripple: failed: {problem}", file=sys.stderr)
        sys.exit(1)
