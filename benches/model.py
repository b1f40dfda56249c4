"""Loop model bench"""

import os
import re
import sys
from pathlib import Path

# Keep numerical libraries on one thread, because the sampled loop runs thousands of small matrix
# products that a threaded library slows down on a loaded machine.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
from scipy import interpolate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from centerstrobe import blocks, envelope, filter, kicks, lock, noise, oscillator, ppv, spice, startup, waves  # noqa: E402
from centerstrobe import hold as hold_runs  # noqa: E402
from centerstrobe.blocks import Stopwatch, figure, progress  # noqa: E402
from model import coldstart, hold, loop, spur  # noqa: E402
from model import noise as noise_model  # noqa: E402

WINDOW_LOW = 0.30
WINDOW_HIGH = 0.85
WINDOW_POINTS = 8
NEAR_V = 0.01
GAIN_GRID = 45
NODE_HZ = 10e6
RIPPLE_V = 0.01
RIPPLE_HZ = 50e6
DETECTOR_LEAD = 1e-9
KICK_RUN = "kicks"


def tuning(corner, band, preset, searched):
    """Static tuning curve near the preset and the varactor input capacitance.

    These are the shared block runs' tuning points without the pushing runs, which the model does
    not use. The frequencies are kept by tune level so that the window and the hold can share them."""
    levels = blocks.tuning_points(corner, band, preset, searched)
    for level in sorted(levels):
        progress(f"model: band {band}, vtune {level:.3f} V gives {levels[level] / 1e9:.4f} GHz")
    volts = np.array(sorted(levels))
    curve = np.polyfit(volts - preset, [levels[level] for level in volts], 3)

    # step vtune once and take its charge between cycle averages
    step_time, step = 15e-9, 0.02
    points = [(0.0, preset), (step_time - 0.1e-9, preset), (step_time + 0.1e-9, preset + step)]
    _, data = blocks.level_frequency(corner, "input", band, f"vtune_drive vtune 0 {lock.pwl_text(points)}",
                                     corner.vdd, stop=19e-9)
    capacitance = lock.step_capacitance(data["time"], data["i(vtune_drive)"], step_time, step,
                                        before=(0.5e-9, 2.0e-9), after=(2.0e-9, 3.5e-9))
    return curve, capacitance, levels


def block_fit(corner, clock):
    """Band, lock point, tuning, divider latency and pump current by the shared block runs.

    The PPV of vtune is left out, because the model takes its gain from the static tuning curve
    and the kick run would take most of the bench's time."""
    preset = blocks.PRESET_SHARE * corner.vdd
    searched = {}
    band = blocks.choose_band(corner, preset, searched)
    clock.lap(f"model: band search chose band {band}")
    curve, capacitance, levels = tuning(corner, band, preset, searched)
    vlock, gain = lock.lock_point(curve, preset, 1.5 * max(np.abs(blocks.TUNE_LEVELS)))
    clock.lap(f"model: tuning puts the lock point at {vlock:.3f} V")
    latency, rise, _, _ = blocks.divider_chain(corner, band, vlock)
    up, down = blocks.pump_current(corner, vlock)
    clock.lap("model: divider latency and pump current")
    figure("band", band)
    figure("lock_voltage_v", vlock)
    figure("varactor_input_ff", capacitance * 1e15)
    figure("divider_latency_ps", latency * 1e12)
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    return dict(band=band, vlock=vlock, gain=gain, cin=capacitance, latency=latency, rise=rise,
                pump_current=(up + down) / 2, levels=levels, searched=searched)


def window_levels(shared):
    """Tune levels over the window: the shared ones inside it, and the even levels beyond them.

    An even level within NEAR_V of a shared one is left out, so the window ends, where the gain
    and the margin are least, are read from the same levels as before."""
    even = np.linspace(WINDOW_LOW, WINDOW_HIGH, WINDOW_POINTS)
    inside = sorted(level for level in shared if WINDOW_LOW < level < WINDOW_HIGH)
    if not inside:
        return [float(level) for level in even]
    beyond = [float(level) for level in even if (level < inside[0] or level > inside[-1])
              and min(abs(level - other) for other in inside) > NEAR_V]
    return sorted(beyond + inside)


def window_gains(corner, band, known):
    """Local gain over the tune window of the band, from the tuning runs and fresh runs that fill the window."""
    frequencies = {}
    for index, level in enumerate(window_levels(known)):
        if level in known:
            frequencies[level] = known[level]
            continue
        frequencies[level], _ = blocks.level_frequency(corner, f"window{index}", band, blocks.filter_drive(level),
                                                       corner.vdd)
        progress(f"model: band {band} at {level:.3f} V runs at {frequencies[level] / 1e9:.4f} GHz")
    levels = sorted(frequencies)
    curve = interpolate.PchipInterpolator(levels, [frequencies[level] for level in levels])
    grid = np.linspace(WINDOW_LOW, WINDOW_HIGH, GAIN_GRID)
    gains = curve.derivative()(grid)
    if np.any(gains <= 0):
        raise spice.SimulationError(f"band {band} does not tune upward over the whole window")
    return gains, frequencies


def band_steps(corner, band, preset, here, searched):
    """Frequency steps to the neighbouring bands at the preset, where the band itself runs at here.

    The band search's runs at the preset stand for the neighbours it has already run."""
    cache = {**searched, band: here}
    return [abs(blocks.band_frequency(corner, other, preset, cache) - here)
            for other in (band - 1, band + 1) if 0 <= other < oscillator.BANDS]


def node_capacitance(corner, volts):
    """Capacitance that the idle pump and the released preset add to vctl."""
    table = corner.folder / "vctl_node.txt"
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; load of the other output",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "vhold hold 0 0",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        "xpreset hold vctl vdd 0 vtune_preset",
        f"vvctl vctl 0 dc {volts:.6f} ac 1",
        spice.control(f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}", f"wrdata {table} i(vvctl)"),
    ])
    spice.run(corner, "vctl_node", body)
    words = table.read_text().split() if table.exists() else []
    if len(words) != 6 or words[:3] != ["frequency", "i(vvctl)", "i(vvctl)"]:
        raise spice.SimulationError("the vctl node run wrote no admittance")
    capacitance = -float(words[5]) / (2 * np.pi * NODE_HZ)
    if not 0 < capacitance < 1e-12:
        raise spice.SimulationError(f"pump and preset add {capacitance:.3g} F to vctl")
    return capacitance


def detector_delay(corner, volts):
    """Delay from ref at the detector to half the pump's up current, with both inputs from refbuf copies.

    The delay is read at the second ref edge, because the operating point leaves the pfd in a state
    that no reset gives, and at typical and fast that state drifts within a few nanoseconds."""
    table = corner.folder / "detector.txt"
    first = 1e-9
    period = 1 / lock.REFERENCE
    stop = first + period + 2 * DETECTOR_LEAD
    edge = 100e-12

    def pulse(start):
        return f"pulse(0 {{vdd}} {start:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"

    saves = ("v(ref)", "v(fb)", "i(vvctl)")
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vhold hold 0 0",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xvco_diode ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; load of the other output",
        "",
        "* ref and fb from equal buffers, fb lagging",
        f"vreference reference_source 0 {pulse(first)}",
        "rreference reference_source ref_in 50",
        "xrefbuf ref_in ref clk_logic vdd 0 refbuf",
        f"vfeedback feedback_source 0 {pulse(first + DETECTOR_LEAD)}",
        "rfeedback feedback_source fb_in 50",
        "xfbbuf fb_in fb fb_logic vdd 0 refbuf",
        "",
        "xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb ibias_cp vctl vdd 0 cp",
        f"vvctl vctl 0 {volts:.6f}",
        f".save {' '.join(saves)}",
        spice.control(f"tran 2p {stop:.6e}", f"wrdata {table} {' '.join(saves)}"),
    ])
    spice.run(corner, "detector", body)
    data = spice.table(table, ["time", *saves])
    t = data["time"]
    reference = waves.crossings(t, data["v(ref)"], corner.vdd / 2, "rise")
    if reference.size < 2 or t[-1] < reference[1] + DETECTOR_LEAD:
        raise spice.SimulationError("the detector run holds no second ref edge with its pump pulse")
    current = -data["i(vvctl)"]
    peak = current[(t > reference[1]) & (t < reference[1] + DETECTOR_LEAD)].max()
    onset = waves.crossings(t, current, peak / 2, "rise")
    onset = onset[onset > reference[1]]
    if onset.size < 1 or peak <= 0:
        raise spice.SimulationError("the detector run shows no up current after the second ref edge")
    return float(onset[0] - reference[1])


def kick_set(corner, fit):
    """PPV of vtune, vdd_vco and the tank from one kick run.

    The kicks are spaced by the static runs of vtune that the kick run makes first, so the target
    stands in for the frequency that the pin-driven gain runs would give."""
    return kicks.extract_set(corner, fit["band"], fit["vlock"], lock.TARGET, pins=("vtune", "vdd_vco", "tank"),
                             name=KICK_RUN)


def calibration_hold(corner, fit):
    """Temperature span of one calibration, worst of both supply ends."""
    rows, runs = hold_runs.lock_voltages(corner, fit["band"], fit["levels"], fit["gain"], fit["searched"])
    cases = [hold.Case(*row) for row in rows]
    for case in cases:
        progress(f"model: calibrated at {case.supply_v:g} V and {case.calibration_c:g} C, the lock point moves "
                 f"from {case.calibrated_v:.3f} to {case.moved_v:.3f} V at {case.other_c:g} C, "
                 f"holding {case.span():.0f} C")
    span, worst = hold.calibration_hold(cases)
    progress(f"model: {runs} oscillator runs for the hold, the least span at {worst.supply_v:g} V "
             f"calibrated at {worst.calibration_c:g} C")
    return span


def main():
    corner = spice.Corner()
    clock = Stopwatch()
    progress(f"model: corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")
    preset = blocks.PRESET_SHARE * corner.vdd

    # run the blocks at this corner
    fit = block_fit(corner, clock)
    band, lock_gain = fit["band"], fit["gain"]
    gains, window = window_gains(corner, band, fit["levels"])
    fit["levels"].update(window)
    clock.lap(f"model: gain over the window {gains.min() / 1e6:.1f} to {gains.max() / 1e6:.1f} MHz/V")
    steps = band_steps(corner, band, preset, fit["levels"][preset], fit["searched"])
    clock.lap("model: neighbouring bands")
    values = filter.values(corner)
    added = node_capacitance(corner, fit["vlock"])
    delay = detector_delay(corner, fit["vlock"])
    clock.lap("model: filter, vctl node and detector")
    progress("model: filter " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    progress(f"model: pump and preset add {added * 1e15:.1f} fF to vctl, the varactor {fit['cin'] * 1e15:.1f} fF "
             f"to vtune, detector and pump delay {delay * 1e12:.0f} ps")

    # build the loop from them
    model = loop.Loop(pump_current_a=fit["pump_current"], r1_ohm=values["r1_ohm"], c1_f=values["c1_f"],
                      c2_f=values["c2_f"] + added, r3_ohm=values["r3_ohm"], c3_f=values["c3_f"] + fit["cin"],
                      gain_hz_per_v=lock_gain, latency_s=fit["latency"] + delay, gain_window=gains)
    margin = loop.phase_margin_deg(model)
    at_lock = loop.phase_margin_deg(model.with_gain(lock_gain))
    progress(f"model: crossover {loop.crossover_hz(model) / 1e6:.2f} MHz at the lock point's "
             f"{lock_gain / 1e6:.1f} MHz/V with {at_lock:.1f} deg, loop delay {model.delay_s * 1e9:.2f} ns")
    figure("lock_point_gain_mhz_per_v", lock_gain / 1e6)
    figure("window_gain_min_mhz_per_v", gains.min() / 1e6)
    figure("window_gain_max_mhz_per_v", gains.max() / 1e6)
    figure("loop_delay_ns", model.delay_s * 1e9)
    figure("phase_margin_deg", margin)

    # time the cold start
    start = startup.start(corner, check=startup.CHECK_CYCLES)["start_us"] * 1e-6
    clock.lap(f"model: bias and oscillator start in {start * 1e6:.3f} us")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants())
    residue = coldstart.calibration_residue(*(steps * 2 if len(steps) == 1 else steps))
    worst = coldstart.lock_time(model, sequence, start, residue)
    progress(f"model: worst release is {worst['residue_hz'] / 1e6:+.1f} MHz and "
             f"{worst['phase_error_s'] * 1e12:+.0f} ps off, lock {worst['windows']} windows after the release wait, "
             "counts " + ", ".join(f"{count:+.2f}" for count in worst["counts"]))
    figure("start_us", start * 1e6)
    figure("calibration_residue_mhz", residue / 1e6)
    figure("lock_time_us", worst["total_s"] * 1e6)
    clock.lap("model: cold start")

    # add the noise and the supply spur
    found = kick_set(corner, fit)
    clock.lap("model: PPV of vtune, vdd_vco and the tank")

    # take the tank's cycle from the kick run before its first kick
    cycle = noise.quiet_stretch(corner.folder / f"{KICK_RUN}.txt", kicks.FIRST_KICK - kicks.KICK_WIDTH)
    sources = noise.sources(corner, fit, found, cycle)
    total, shares = noise_model.jitter(model, sources)
    figure("jitter_rms_ps", total)
    for source, share in shares.items():
        figure(f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower())}_ps", share)
    noise_model.plot(model, sources, corner.folder / "phase_noise.png")
    sensitivity = found.ppv["vdd_vco"].mean
    progress(f"model: PPV of vdd_vco has a mean of {sensitivity / 1e6:.1f} MHz/V")
    figure("supply_spur_model_dbc", spur.fm_spur_dbc(sensitivity, RIPPLE_V, RIPPLE_HZ))
    clock.lap("model: noise and supply spur")

    # hold one calibration over temperature
    figure("calibration_hold_c", calibration_hold(corner, fit))
    clock.lap("model: calibration hold")
    progress(f"model: {clock.cpu():.0f} s of CPU in all")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError, oscillator.OscillatorError,
            envelope.EnvelopeError, startup.StartError, noise.NoiseError, noise_model.NoiseModelError,
            loop.LoopError, coldstart.ColdStartError, hold.HoldError, hold_runs.HoldError) as failure:
        print(f"model: failed: {failure}", file=sys.stderr)
        sys.exit(1)
