"""Oscillator tuning curves"""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import oscillator, spice  # noqa: E402

LEVELS = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
DWELLS = (14e-9, 3e-9, 3e-9, 3e-9, 3e-9, 8e-9)
SETTLED_FIRST = 5e-9
MEASURE = 1.5e-9
WINDOW = 1.2e-9
RAMP = 20e-12
STEP = 2.5e-12
TARGET = 6.4e9
PRESET = 0.48
EDGE_LEVEL = 2
COLUMNS = ["time", "tank_p", "tank_n", "core", "buffer", "tune", "clk_out", "clk_div", "div_q"]
VECTORS = ("v(tank_p) v(tank_n) i(vcore_supply) i(vbuffer_supply) i(vtune_source) v(clk_out) "
           "v(clk_div) v(div_q)")


def level_end(k, first=DWELLS[0]):
    return first + sum(DWELLS[1:k + 1])


def staircase(first=DWELLS[0]):
    """PWL text for vtune: the first level through start-up, then one step a dwell.

    The core bias follows a step of vtune with a creep of about 1 MHz over 10 ns, so the last
    level, which sets the gain over the tune window, is held longest."""
    points = [(0.0, LEVELS[0])]
    for k in range(1, len(LEVELS)):
        points += [(level_end(k - 1, first), LEVELS[k - 1]), (level_end(k - 1, first) + RAMP, LEVELS[k])]
    text = " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)
    return (f"vtune_source vtune_drive 0 pwl({text})\n"
            f"rtune_source vtune_drive vtune {oscillator.TUNE_SOURCE_OHMS}")


def simulate(corner, name, band, tune, stop, start=None, extra=()):
    body = oscillator.netlist(band, tune, start=start) + spice.control(
        f"tran {STEP} {stop + 10 * STEP} 0 {STEP}", f"wrdata {name}.txt {VECTORS} {' '.join(extra)}")
    spice.run(corner, name, body)
    return spice.table(corner.folder / f"{name}.txt", COLUMNS + [name for name in extra])


def measure_band(corner, band, start=None):
    """Frequency, swing, currents and tune charge of one band at every level, and its settled start.

    With start, the node voltages of another band's settled first level, the first level lasts
    SETTLED_FIRST in place of the start-up. The band's own settled start is read over the last
    MEASURE of its first level."""
    first = SETTLED_FIRST if start else DWELLS[0]
    extra = [name for name in oscillator.start_saves() if name not in ("v(tank_p)", "v(tank_n)")]
    data = simulate(corner, f"band{band}", band, staircase(first), level_end(len(LEVELS) - 1, first),
                    start.for_band(band) if start else None, extra)
    columns = {name: data[name] for name in extra}
    columns.update({"v(tank_p)": data["tank_p"], "v(tank_n)": data["tank_n"]})
    result = {"frequency": [], "swing": [], "core": [], "buffer": [], "input": [], "drift": [],
              "start": oscillator.sample_start(data["time"], columns, band, first - MEASURE, first)}
    for k, level in enumerate(LEVELS):
        stop = level_end(k, first)
        start = stop - MEASURE
        frequency, swing = oscillator.oscillation(data["time"], data["tank_p"], data["tank_n"], start, stop)
        earlier, _ = oscillator.oscillation(data["time"], data["tank_p"], data["tank_n"], start - MEASURE, start)
        inside = (data["time"] >= start) & (data["time"] <= stop)
        result["frequency"].append(frequency)
        result["drift"].append(frequency - earlier)
        result["swing"].append(swing)
        result["core"].append(-np.mean(data["core"][inside]))
        result["buffer"].append(-np.mean(data["buffer"][inside]))
        if k:
            result["input"].append(oscillator.input_capacitance(
                data["time"], -data["tune"], level_end(k - 1, first), WINDOW, DWELLS[k] - WINDOW,
                LEVELS[k] - LEVELS[k - 1]))
        print(f"vco: band {band} at {level:.2f} V gives {frequency / 1e9:.4f} GHz, "
              f"{result['drift'][-1] / 1e6:+.2f} MHz against the {MEASURE * 1e9:.1f} ns before, "
              f"swing {swing:.3f} V, core {result['core'][-1] * 1e3:.2f} mA", flush=True)
    stop = level_end(EDGE_LEVEL, first)
    result["edges_out"] = oscillator.transition_times(data["time"], data["clk_out"], corner.vdd, stop - MEASURE, stop)
    result["edges_div"] = oscillator.transition_times(data["time"], data["clk_div"], corner.vdd, stop - MEASURE, stop)
    divided, _ = oscillator.oscillation(data["time"], data["div_q"], np.full(data["time"].size, corner.vdd / 2),
                                        stop - MEASURE, stop)
    print(f"vco: band {band} divider output runs at {divided / 1e9:.4f} GHz")
    return {key: value if key == "start" else np.asarray(value) for key, value in result.items()}


def separate_run(corner, band, level):
    """Frequency of one band with vtune held from the start, for comparison with the staircase."""
    stop = level_end(1)
    data = simulate(corner, "separate", band, oscillator.tune_source(LEVELS[level]), stop)
    frequency, _ = oscillator.oscillation(data["time"], data["tank_p"], data["tank_n"], stop - MEASURE, stop)
    return frequency


def bank_quality(corner):
    """Q of the switched part of the bank, every switch on less every switch off, at the target."""
    lines = ["vsupply vdd 0 {vdd}"]
    for state, level in (("on", "{vdd}"), ("off", "0")):
        lines += [f"vplus_{state} plus_{state} 0 dc 0.5 ac 0.5",
                  f"vminus_{state} minus_{state} 0 dc 0.5 ac -0.5",
                  f"vcode_{state} code_{state} 0 {level}",
                  f"xbank_{state} plus_{state} minus_{state} code_{state} code_{state} code_{state} code_{state} "
                  "vdd 0 capbank"]
    lines.append(spice.control(
        f"ac lin 1 {TARGET:g} {TARGET:g}",
        "let switched = i(vplus_off) - i(vplus_on)",
        "let bank_q = real(imag(switched) / real(switched))",
        "let bank_step_ff = real(imag(switched) / (2 * pi * frequency)) * 1e15 / 15",
        "print bank_q bank_step_ff"))
    return spice.measures(spice.run(corner, "bank", "\n".join(lines)), ["bank_q", "bank_step_ff"])


def plot(corner, frequency):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4.5), dpi=90)
    for band, curve in enumerate(frequency):
        axes.plot(LEVELS, curve / 1e9, marker=".", linewidth=1, label=str(band))
    axes.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves at {corner.name}, schematic")
    axes.legend(title="band", ncol=4, fontsize=6, title_fontsize=7, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    path = corner.folder / "tuning_curves.png"
    figure.savefig(path)
    pyplot.close(figure)
    return path


def main():
    began = time.monotonic()
    corner = spice.Corner()
    print(f"vco: corner {corner.name}, {len(LEVELS)} tune levels in each of {oscillator.BANDS} bands")

    # check the bank alone
    bank = bank_quality(corner)
    print(f"vco: switched bank adds {bank['bank_step_ff']:.2f} fF a code at Q {bank['bank_q']:.1f}")

    # sweep every band, each from the settled first level of the band before
    bands = []
    for band in range(oscillator.BANDS):
        bands.append(measure_band(corner, band, bands[-1]["start"] if bands else None))
    frequency = np.array([band["frequency"] for band in bands])
    swing = np.array([band["swing"] for band in bands])
    core = np.array([band["core"] for band in bands])
    buffer = np.array([band["buffer"] for band in bands])
    capacitance = np.array([band["input"] for band in bands])
    drift = np.array([band["drift"] for band in bands])
    gain = (frequency[:, -1] - frequency[:, 0]) / (LEVELS[-1] - LEVELS[0])
    overlaps = oscillator.band_overlaps(frequency.min(axis=1), frequency.max(axis=1))

    # locate the lock point as the band search would
    preset = PRESET * corner.vdd
    at_preset = np.array([np.interp(preset, LEVELS, curve) for curve in frequency])
    band = int(np.argmin(np.abs(at_preset - TARGET)))
    curve = frequency[band]
    if not curve[0] <= TARGET <= curve[-1] or np.any(np.diff(curve) <= 0):
        raise oscillator.OscillatorError(f"band {band} does not reach {TARGET / 1e9:.1f} GHz monotonically")
    lock_tune = float(np.interp(TARGET, curve, LEVELS))
    segment = min(max(int(np.searchsorted(LEVELS, lock_tune)), 1), len(LEVELS) - 1)
    slopes = np.diff(curve) / np.diff(LEVELS)
    lock_gain = slopes[segment - 1]
    lock_input = capacitance[band, segment - 1]
    lock_core = np.interp(lock_tune, LEVELS, core[band])
    level = int(np.argmin(np.abs(np.asarray(LEVELS) - lock_tune)))
    print(f"vco: band {band} lies nearest {TARGET / 1e9:.1f} GHz at the preset {preset:.3f} V "
          f"and reaches it at {lock_tune:.3f} V")

    # compare the staircase with a separate run
    separate = separate_run(corner, int(band), int(level))
    print(f"vco: separate run of band {band} at {LEVELS[level]:.2f} V gives {separate / 1e9:.4f} GHz")

    path = plot(corner, frequency)
    print(f"vco: wrote {path.name}, {path.stat().st_size // 1024} kB")

    figures = {
        "f_low_ghz": frequency.min() / 1e9,
        "f_high_ghz": frequency.max() / 1e9,
        "overlap_min_pct": 100 * overlaps.min(),
        "gain_min_mhz_per_v": gain.min() / 1e6,
        "gain_max_mhz_per_v": gain.max() / 1e6,
        "lock_band": band,
        "lock_tune_v": lock_tune,
        "lock_gain_mhz_per_v": lock_gain / 1e6,
        "lock_band_slope_min_mhz_per_v": slopes.min() / 1e6,
        "lock_band_slope_max_mhz_per_v": slopes.max() / 1e6,
        "vtune_input_ff": capacitance.max() * 1e15,
        "vtune_input_lock_ff": lock_input * 1e15,
        "swing_min_v": swing.min(),
        "core_current_ma": lock_core * 1e3,
        "core_current_max_ma": core.max() * 1e3,
        "buffer_power_mw": buffer[band, level] * corner.vdd * 1e3,
        "edge_clk_out_ps": max(max(band["edges_out"]) for band in bands) * 1e12,
        "edge_clk_div_ps": max(max(band["edges_div"]) for band in bands) * 1e12,
        "bank_q": bank["bank_q"],
        "bank_step_ff": bank["bank_step_ff"],
        "staircase_error_mhz": (separate - frequency[band, level]) / 1e6,
        "staircase_drift_mhz": np.abs(drift).max() / 1e6,
    }
    for k in range(oscillator.BANDS):
        figures[f"gain_band{k}_mhz_per_v"] = gain[k] / 1e6
        for level_index, volts in enumerate(LEVELS):
            figures[f"f_band{k}_v{round(volts * 100):03d}_ghz"] = frequency[k, level_index] / 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vco: finished in {time.monotonic() - began:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, oscillator.OscillatorError) as problem:
        print(f"vco: failed: {problem}", file=sys.stderr)
        sys.exit(1)
