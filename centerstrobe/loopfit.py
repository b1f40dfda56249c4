"""Loop parameters from block runs"""

import numpy as np
from scipy import interpolate

from centerstrobe import blocks, filter, lock, spice, waves
from centerstrobe.blocks import figure, progress
from model import loop

WINDOW_LOW = 0.30
WINDOW_HIGH = 0.85
WINDOW_POINTS = 8
NEAR_V = 0.01
GAIN_GRID = 45
NODE_HZ = 10e6
DETECTOR_LEAD = 1e-9


def tuning(corner, band, preset, searched, tag):
    """Static tuning curve near the preset and the varactor input capacitance.

    These are the shared block runs' tuning points without the pushing runs, which the model does
    not use. The frequencies are kept by tune level so that the window and the hold can share them."""
    levels = blocks.tuning_points(corner, band, preset, searched)
    for level in sorted(levels):
        progress(f"{tag}: band {band}, vtune {level:.3f} V gives {levels[level] / 1e9:.4f} GHz")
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


def block_fit(corner, clock, tag):
    """Band, lock point, tuning, divider latency and pump current by the shared block runs.

    The PPV of vtune is left out, because the model takes its gain from the static tuning curve
    and the kick run would take most of the bench's time."""
    preset = blocks.PRESET_SHARE * corner.vdd
    searched = {}
    band = blocks.choose_band(corner, preset, searched)
    clock.lap(f"{tag}: band search chose band {band}")
    curve, capacitance, levels = tuning(corner, band, preset, searched, tag)
    vlock, gain = lock.lock_point(curve, preset, 1.5 * max(np.abs(blocks.TUNE_LEVELS)))
    clock.lap(f"{tag}: tuning puts the lock point at {vlock:.3f} V")
    latency, rise, _, _ = blocks.divider_chain(corner, band, vlock)
    up, down = blocks.pump_current(corner, vlock)
    clock.lap(f"{tag}: divider latency and pump current")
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


def window_gains(corner, band, known, tag):
    """Local gain over the tune window of the band, from the tuning runs and fresh runs that fill the window."""
    frequencies = {}
    for index, level in enumerate(window_levels(known)):
        if level in known:
            frequencies[level] = known[level]
            continue
        frequencies[level], _ = blocks.level_frequency(corner, f"window{index}", band, blocks.filter_drive(level),
                                                       corner.vdd)
        progress(f"{tag}: band {band} at {level:.3f} V runs at {frequencies[level] / 1e9:.4f} GHz")
    levels = sorted(frequencies)
    curve = interpolate.PchipInterpolator(levels, [frequencies[level] for level in levels])
    grid = np.linspace(WINDOW_LOW, WINDOW_HIGH, GAIN_GRID)
    gains = curve.derivative()(grid)
    if np.any(gains <= 0):
        raise spice.SimulationError(f"band {band} does not tune upward over the whole window")
    return gains, frequencies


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


def fitted_loop(corner, clock, tag):
    """The phase-domain loop from the block runs, its window gains and the filter of the netlist."""
    fit = block_fit(corner, clock, tag)
    gains, window = window_gains(corner, fit["band"], fit["levels"], tag)
    fit["levels"].update(window)
    clock.lap(f"{tag}: gain over the window {gains.min() / 1e6:.1f} to {gains.max() / 1e6:.1f} MHz/V")
    values = filter.values(corner)
    added = node_capacitance(corner, fit["vlock"])
    delay = detector_delay(corner, fit["vlock"])
    clock.lap(f"{tag}: filter, vctl node and detector")
    progress(f"{tag}: filter " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    progress(f"{tag}: pump and preset add {added * 1e15:.1f} fF to vctl, the varactor {fit['cin'] * 1e15:.1f} fF "
             f"to vtune, detector and pump delay {delay * 1e12:.0f} ps")

    # build the loop from them
    model = loop.Loop(pump_current_a=fit["pump_current"], r1_ohm=values["r1_ohm"], c1_f=values["c1_f"],
                      c2_f=values["c2_f"] + added, r3_ohm=values["r3_ohm"], c3_f=values["c3_f"] + fit["cin"],
                      gain_hz_per_v=fit["gain"], latency_s=fit["latency"] + delay, gain_window=gains)
    margin = loop.phase_margin_deg(model)
    at_lock = loop.phase_margin_deg(model.with_gain(fit["gain"]))
    progress(f"{tag}: crossover {loop.crossover_hz(model) / 1e6:.2f} MHz at the lock point's "
             f"{fit['gain'] / 1e6:.1f} MHz/V with {at_lock:.1f} deg, loop delay {model.delay_s * 1e9:.2f} ns")
    figure("lock_point_gain_mhz_per_v", fit["gain"] / 1e6)
    figure("window_gain_min_mhz_per_v", gains.min() / 1e6)
    figure("window_gain_max_mhz_per_v", gains.max() / 1e6)
    figure("loop_delay_ns", model.delay_s * 1e9)
    figure("phase_margin_deg", margin)
    return model, fit
