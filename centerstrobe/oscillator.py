"""Oscillator bench netlist and tank measurements"""

import numpy as np

from centerstrobe import waves

BANDS = 16
BAND_SOURCE_OHMS = 1000
TUNE_SOURCE_OHMS = 100

# slow nodes of the bench, started from a settled run
CORE_NODES = ("xcore.tail", "xcore.tail_gate", "xcore.replica_bias", "xcore.gate_p", "xcore.gate_n",
              "xbuffer.in_p", "xbuffer.in_n")
PLATE_NODES = tuple(f"xbank.plate_{side}{bit}" for bit in range(4) for side in "pn")
KICK_SHARE = 0.1

# tank runs step coarser than the kick set and are referred to its grid
# A 3 ps step is shortened by the solver at fast and then refers up to 0.2 MHz off (note 250).
KICK_STEP = 2e-12
TANK_STEP = 2.5e-12

# clk input of tspc_div2 by process, in place of the divider where only the tank is read
# Each value is the current at the fundamental over the voltage, from a 4 ns run of tspc_div2 alone
# driven by the clk_div of the vco bench's band 7 at the corner (note 250). The hold's supply and
# temperature ends take the value of their process.
DIVIDER_LOADS = {"tt": 5.6e-15, "ss": 5.2e-15, "ff": 6.0e-15}


class OscillatorError(ValueError):
    """A band code, tune input or tank waveform from which no oscillation can be read."""


def tune_source(volts):
    """Lines that hold vtune at a DC voltage through a small source resistance."""
    return f"vtune_source vtune_drive 0 dc {float(volts):.6g}\nrtune_source vtune_drive vtune {TUNE_SOURCE_OHMS}"


def divider_load(corner):
    """Capacitance that stands for the divider in runs that read only the tank, or None to keep it."""
    return DIVIDER_LOADS.get(getattr(corner, "process", ""))


def referred(frequency, step, grid=KICK_STEP):
    """Frequency of a run at step, referred to one at grid.

    The trapezoidal rule lowers an LC oscillator's frequency by (w h)^2 / 12 at step h."""
    if not (step > 0 and grid > 0):
        raise OscillatorError(f"steps must be positive, not {step!r} and {grid!r}")
    return frequency * (1 + (2 * np.pi * frequency) ** 2 * (step ** 2 - grid ** 2) / 12)


def effective_step(time, start, stop):
    """Step (s) whose square is the time-weighted mean square of the run's steps from start to stop.

    The solver shortens some steps below the maximum where the truncation error calls for it, and the
    frequency error follows the square of each step for the time it lasts."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    inside = (time[:-1] >= start) & (time[1:] <= stop)
    if np.count_nonzero(inside) < 2 or np.any(steps[inside] <= 0):
        raise OscillatorError(f"no rising time steps from {start:g} to {stop:g} s")
    return float(np.sqrt(np.sum(steps[inside] ** 3) / np.sum(steps[inside])))


def netlist(band, tune, kick=True, start=None, load=None):
    """Oscillator bench body: bias, core, bank, coil and buffer with their real loads.

    tune is the text of the elements that drive node vtune (tune_source gives a DC one).
    Supplies come from {vdd}: vcore_supply feeds vdd_vco, vbuffer_supply feeds the buffer and
    vsupply the rest. The tanks are tank_p and tank_n, and the divider's outputs are div_q and div_qb.
    start, where given, holds node voltages (a Start's values) that replace the start-up kick.
    load, where given, replaces the divider by a capacitance on clk_div, for runs that read only the tank."""
    if not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise OscillatorError(f"band must be an integer code from 0 to {BANDS - 1}, not {band!r}")
    if not tune.strip():
        raise OscillatorError("no element drives vtune")
    lines = [
        "* supplies and enable",
        "vsupply vdd 0 {vdd}",
        "vcore_supply vdd_vco 0 {vdd}",
        "vbuffer_supply vdd_buffer 0 {vdd}",
        "venable en 0 {vdd}",
        "",
        "* bias, with the pump's input diode on its other output",
        "xbias en ibias_cp ibias_vco vdd 0 bias",
        "xpump_diode ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; stands for the pump's bias diode",
        "",
        "* oscillator",
        "xcore tank_p tank_n vtune ibias_vco vdd_vco 0 vco_core",
        "xbank tank_p tank_n band0 band1 band2 band3 vdd 0 capbank",
        "xcoil tank_p tank_n 0 coil",
        "xbuffer tank_p tank_n clk_out clk_div vdd_buffer 0 vco_buffer",
        "cclock_tree clk_out 0 100f  ; clock tree, wire load estimate",
        divider_line(load),
        "",
        "* band code",
    ]
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"vband{bit} band_drive{bit} 0 {level}", f"rband{bit} band_drive{bit} band{bit} {BAND_SOURCE_OHMS}"]
    lines += ["", "* tune input", tune.strip()]
    if start:
        lines += ["", "* settled start", ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in start.items())]
    elif kick:
        # Seed the varactor bias replica, because the operating point at some tune and supply
        # levels otherwise passes through a singular matrix at that node.
        lines += ["", "* start-up kick", ".ic v(tank_p)=0.55 v(tank_n)=0.45", ".nodeset v(xcore.replica_bias)=1.1"]
    return "\n".join(lines) + "\n"


def divider_line(load):
    if load is None:
        return "xdivider clk_div div_q div_qb vdd 0 tspc_div2"
    if not 0 < load < 1e-13:
        raise OscillatorError(f"a divider load of {load!r} F lies outside 0 to 100 fF")
    return (f"cdivider_load clk_div 0 {load * 1e15:.2f}f  ; clk input of tspc_div2 at the fundamental, "
            "in place of the divider, whose outputs this run does not read")


def oscillation(time, plus, minus, start, stop):
    """Frequency (Hz) and the smaller peak-to-peak swing of the two sides (V) from start to stop.

    The frequency comes from rising differential zero crossings, so it needs at least three of
    them inside the window."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise OscillatorError(f"window {start:g} to {stop:g} s is empty or lies outside the run")
    try:
        edges = waves.differential_crossings(time, plus, minus, "rise")
        frequency = waves.frequency(edges, start, stop)
    except waves.WaveformError as error:
        raise OscillatorError(f"no oscillation from {start:g} to {stop:g} s: {error}") from None
    inside = (time >= start) & (time <= stop)
    plus = np.asarray(plus, dtype=float)[inside]
    minus = np.asarray(minus, dtype=float)[inside]
    swing = min(np.ptp(plus), np.ptp(minus))
    return frequency, float(swing)


def band_overlaps(low, high):
    """Overlap of each pair of adjacent bands as a share of the narrower fine range.

    low[k] and high[k] are band k's lowest and highest frequencies over the tune window. A higher
    code must give a lower band, and a gap gives a negative share."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2 or not np.all(np.isfinite(low + high)):
        raise OscillatorError("band limits must be two finite lists of equal length, at least 2")
    if np.any(high <= low):
        raise OscillatorError("a band's highest frequency must lie above its lowest")
    misordered = np.flatnonzero((low[1:] >= low[:-1]) | (high[1:] >= high[:-1]))
    if misordered.size:
        raise OscillatorError(f"band {misordered[0] + 1} does not lie below band {misordered[0]}")
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return (high[1:] - low[:-1]) / narrower


def transition_times(time, value, swing, start, stop):
    """Mean 10-90% rise and fall times (s) of a rail-to-rail clock from start to stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise OscillatorError(f"window {start:g} to {stop:g} s holds no samples")
    time = time[inside]
    value = np.asarray(value, dtype=float)[inside]
    result = []
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        try:
            begins = waves.crossings(time, value, first * swing, edge)
            ends = waves.crossings(time, value, last * swing, edge)
        except waves.WaveformError as error:
            raise OscillatorError(str(error)) from None
        if begins.size < 2 or ends.size < 2:
            raise OscillatorError(f"fewer than two {edge} edges from {start:g} to {stop:g} s")
        pairs = np.searchsorted(ends, begins)
        keep = pairs < ends.size
        spans = ends[pairs[keep]] - begins[keep]
        result.append(float(np.mean(spans)))
    return tuple(result)


def input_capacitance(time, current, step, window, settle, volts):
    """Capacitance (F) from the charge that a source delivers into a node for a step of volts.

    current flows out of the source into the node. Straight lines are fitted to the delivered
    charge over window before the step and over window from settle after it, and both are taken
    at the step, so a steady current and a ripple at the oscillator frequency drop out."""
    if volts == 0:
        raise OscillatorError("a step of 0 V gives no capacitance")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise OscillatorError("time and current must be finite and of equal length")
    if not (time[0] <= step - window and step + settle + window <= time[-1]):
        raise OscillatorError(f"the windows around the step at {step:g} s lie outside the run")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    levels = []
    for start in (step - window, step + settle):
        inside = (time >= start) & (time <= start + window)
        if np.count_nonzero(inside) < 3:
            raise OscillatorError(f"window from {start:g} s holds fewer than 3 samples")
        slope, offset = np.polyfit(time[inside] - step, charge[inside], 1)
        levels.append(offset)
    return (levels[1] - levels[0]) / volts


def start_saves(tune_node=True):
    """Vectors that a run must save for sample_start."""
    nodes = ("tank_p", "tank_n", *CORE_NODES, *PLATE_NODES) + (("vtune",) if tune_node else ())
    return tuple(f"v({node})" for node in nodes)


def sample_start(time, columns, band, start, stop):
    """Node voltages of a settled run at the phase that the start-up kick forces.

    At the operating point the coil is a short, so a tank difference of KICK_SHARE of the
    differential peak starts the coil near its peak current. Every node is read where the falling
    tank difference passes that level, averaged over the crossings from start to stop, so the
    coupling capacitors to the tank start with the charge that they hold at that phase."""
    time = np.asarray(time, dtype=float)
    missing = [name for name in start_saves(False) if name not in columns]
    if missing:
        raise OscillatorError("the run saved no " + ", ".join(missing))
    if time.ndim != 1 or time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise OscillatorError(f"window {start:g} to {stop:g} s is empty or lies outside the run")
    plus = np.asarray(columns["v(tank_p)"], dtype=float)
    difference = plus - np.asarray(columns["v(tank_n)"], dtype=float)
    inside = (time >= start) & (time <= stop)
    peak = np.ptp(difference[inside]) / 2
    try:
        moments = waves.crossings(time, difference, KICK_SHARE * peak, "fall")
    except waves.WaveformError as error:
        raise OscillatorError(f"no tank swing from {start:g} to {stop:g} s: {error}") from None
    moments = moments[(moments >= start) & (moments <= stop)]
    if moments.size < 3 or peak < 0.05:
        raise OscillatorError(f"fewer than three cycles of a settled swing from {start:g} to {stop:g} s")
    values = {}
    for name in start_saves():
        if name in columns:
            column = np.asarray(columns[name], dtype=float)
            if column.shape != time.shape or not np.all(np.isfinite(column)):
                raise OscillatorError(f"{name} is garbled")
            values[name[2:-1]] = float(np.mean(np.interp(moments, time, column)))
    return Start(band, values)


class Start:
    """Settled node voltages of one band at the kick's phase, and the estimate for another band.

    A plate of the bank keeps its value only where the other band switches its bit the same way,
    since an off plate sits near vdd and an on plate near ground."""

    def __init__(self, band, values):
        self.band = int(band)
        self.values = dict(values)

    def for_band(self, band, tune_node=True):
        keep = {}
        for node, volts in self.values.items():
            if node in PLATE_NODES and (band >> int(node[-1]) & 1) != (self.band >> int(node[-1]) & 1):
                continue
            if node == "vtune" and not tune_node:
                continue
            keep[node] = volts
        return keep
