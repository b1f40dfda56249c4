"""Divider recovery and toggle bench"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import johnson, spice, toggle, waves  # noqa: E402

# tank drive
F_VCO = 6.4e9
AMPLITUDE = 0.6
SOURCE_OHMS = 200

# run lengths in cycles
STEPS = 64
CYCLES = 32
CLEAR_CYCLES = 4
POWER_CYCLES = 16
SWEEP_CYCLES = 48
SWEEP_GHZ = (6.4, 7.0, 7.4, 7.8, 8.2, 8.6, 9.0, 9.5, 10.0, 11.0, 12.0, 13.0)

# Start div8 in 1001 (phase3 and phase0 high), the illegal state that recovers last, and both TSPC
# stages with (s1, s2, s3) at (0, 1, 1). In scratch runs of every illegal state, and of all 64 TSPC
# node states with div8 in 1001, at each corner, no start took more than 5 counter clocks, and this
# TSPC start delays the first counter clock most over the three corners.
START_STATE = 0b1001
TSPC_START = {"xprescale1": (0, 1, 1), "xprescale2": (0, 1, 1)}

COLUMNS = ["time", "clk_div", "half", "quarter", "phase0", "phase1", "phase2", "phase3", "fb",
           "counter_supply", "prescale_supply"]
VECTORS = ("v(clk_div) v(half) v(quarter) v(phase0) v(phase1) v(phase2) v(phase3) v(fb) "
           "i(vcounter) i(vprescale)")


def drive(frequency, vdd):
    """Supplies and the differential tank sine through its source resistance."""
    middle = vdd / 2
    return "\n".join([
        f"vsupply vdd 0 {vdd}",
        f"vprescale vdd_prescale 0 {vdd}",
        f"vcounter vdd_counter 0 {vdd}",
        f"vsine_p sine_p 0 sin({middle} {AMPLITUDE} {frequency})",
        f"vsine_n sine_n 0 sin({middle} {-AMPLITUDE} {frequency})",
        f"rsource_p sine_p tank_p {SOURCE_OHMS}",
        f"rsource_n sine_n tank_n {SOURCE_OHMS}",
    ])


def chain(enable):
    """Buffer, both TSPC stages and div8, with the loads that they see in the PLL."""
    lines = [
        enable,
        "xbuffer tank_p tank_n clk_out clk_div vdd 0 vco_buffer",
        "cclock_tree clk_out 0 100f  ; clock tree load estimate",
        "xprescale1 clk_div half half_b vdd_prescale 0 tspc_div2",
        "xprescale2 half quarter quarter_b vdd_prescale 0 tspc_div2",
        "xcounter quarter en fb phase0 phase1 phase2 phase3 vdd_counter 0 div8",
        "cpfd_input fb 0 6f  ; pfd input estimate, 1 um PMOS and 4 um NMOS gates",
    ]
    lines += [f"xlogic{k} logic{k} phase{k} vdd 0 sg13g2_inv_1" for k in range(johnson.BITS)]
    return "\n".join(lines)


def initial_conditions(state, vdd):
    """.ic lines that hold div8's slaves in state and the TSPC nodes in TSPC_START."""
    values = []
    for k in range(johnson.BITS):
        bit = (state >> k) & 1
        values += [f"v(xcounter.q{k})={bit * vdd}", f"v(xcounter.qb{k})={(1 - bit) * vdd}",
                   f"v(xcounter.sa{k})={(1 - bit) * vdd}"]
    for stage, levels in TSPC_START.items():
        values += [f"v({stage}.s{k + 1})={level * vdd}" for k, level in enumerate(levels)]
    return ".ic " + " ".join(values)


def transient(stop, period):
    step = period / STEPS
    return f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"


def recovery(corner):
    """Recovery from START_STATE, power in the legal sequence, then a clear with en low."""
    period = 4 / F_VCO
    clear = CYCLES * period
    stop = clear + CLEAR_CYCLES * period
    enable = f"venable en 0 pwl(0 {corner.vdd} {clear:.6g} {corner.vdd} {clear + 20e-12:.6g} 0)"
    body = "\n".join([drive(F_VCO, corner.vdd), chain(enable), initial_conditions(START_STATE, corner.vdd),
                      spice.control(transient(stop, 1 / F_VCO), f"wrdata recovery.txt {VECTORS}")])
    spice.run(corner, "recovery", body)
    data = spice.table(corner.folder / "recovery.txt", COLUMNS)
    t = data["time"]
    half = corner.vdd / 2

    # check the prescaler ratio
    clock = waves.crossings(t, data["clk_div"], half, "rise")
    quarter = waves.crossings(t, data["quarter"], half, "rise")
    if not toggle.divides(clock, quarter, 4, clear / 2, clear):
        raise spice.SimulationError("the TSPC stages do not divide 6.4 GHz by 4")

    # sample the Johnson state ahead of each counter clock, a full falling edge of quarter
    falling = toggle.full_swing_edges(t, data["quarter"], corner.vdd, "fall")
    edges = falling[falling < clear]
    times = johnson.sample_times(edges, t[0])
    phases = [data[f"phase{k}"] for k in range(johnson.BITS)]
    states = johnson.states_at(t, phases, corner.vdd, times)
    print("divider: states " + " ".join("x" if s == johnson.UNDECIDED else f"{s:04b}" for s in states[:12]))
    cycles = johnson.recovery_cycles(states)
    if cycles:
        print(f"divider: legal from {edges[cycles - 1] * 1e9:.2f} ns, "
              f"{edges[cycles - 1] / period:.1f} periods of 1.6 GHz after the start")

    # check fb against the counter clock
    start = clear - POWER_CYCLES * period
    fb = waves.crossings(t, data["fb"], half, "rise")
    if cycles is not None and not toggle.divides(edges, fb, 8, start, clear):
        raise spice.SimulationError("fb does not divide the counter clock by 8 in the legal sequence")

    # measure power over the last cycles before the clear
    counter_mw = -corner.vdd * waves.average(t, data["counter_supply"], start, clear) * 1e3
    prescale_mw = -corner.vdd * waves.average(t, data["prescale_supply"], start, clear) * 1e3

    # count outputs left high by the clear
    outputs = [data[f"phase{k}"][-1] for k in range(johnson.BITS)] + [data["fb"][-1]]
    stuck = sum(level > 0.1 * corner.vdd for level in outputs)
    return {"cycles": cycles, "simulated": len(states) - 1, "counter_mw": counter_mw,
            "prescale_mw": prescale_mw, "stuck": stuck, "first_edge": edges[0]}


def toggles(corner, frequency):
    """Whether the buffer follows and both TSPC stages divide by 2 at frequency."""
    stop = SWEEP_CYCLES / frequency
    enable = f"venable en 0 {corner.vdd}"
    name = f"toggle_{frequency / 1e9:.2f}".replace(".", "p")
    body = "\n".join([drive(frequency, corner.vdd), chain(enable),
                      spice.control(transient(stop, 1 / frequency),
                                    f"wrdata {name}.txt v(clk_div) v(half) v(quarter)")])
    spice.run(corner, name, body)
    data = spice.table(corner.folder / f"{name}.txt", ["time", "clk_div", "half", "quarter"])
    t = data["time"]
    level = corner.vdd / 2
    start = stop / 2
    sine = waves.crossings(t, np.sin(2 * np.pi * frequency * t), 0, "rise")
    clock = waves.crossings(t, data["clk_div"], level, "rise")
    half = waves.crossings(t, data["half"], level, "rise")
    quarter = waves.crossings(t, data["quarter"], level, "rise")
    buffered = toggle.divides(sine, clock, 1, start, stop)
    divided = toggle.divides(clock, half, 2, start, stop) and toggle.divides(half, quarter, 2, start, stop)
    return buffered, divided


def main():
    began = time.monotonic()
    corner = spice.Corner()
    print(f"divider: corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    # recover from the worst illegal state
    result = recovery(corner)
    cycles = result["cycles"]
    if cycles is None:
        cycles = result["simulated"]
        print(f"divider: no recovery within the {cycles} cycles simulated, so the count below is a lower bound")
    else:
        print(f"divider: legal sequence from cycle {cycles} of {result['simulated']} simulated")
    print(f"recovery_cycles = {cycles}")
    print(f"div8_power_mw = {result['counter_mw']:.4f}")
    print(f"tspc_power_mw = {result['prescale_mw']:.4f}")
    print(f"divider: {result['stuck']} of the phase and fb outputs stay high with en low")
    print(f"clear_stuck_outputs = {result['stuck']}")

    # search the toggle rate
    outcomes = {}

    def check(frequency):
        buffered, divided = toggles(corner, frequency)
        outcomes[frequency] = buffered
        print(f"divider: at {frequency / 1e9:.2f} GHz the buffer {'follows' if buffered else 'fails'} "
              f"and the TSPC stages {'divide' if divided else 'fail'}")
        return buffered and divided

    tried = toggle.search([ghz * 1e9 for ghz in SWEEP_GHZ], check)
    frequencies, passed = (list(column) for column in zip(*tried))
    highest = toggle.highest_passing(frequencies, passed)
    if highest is None:
        raise spice.SimulationError(f"the TSPC stages fail at {SWEEP_GHZ[0]} GHz, the bottom of the sweep")
    failures = [frequency for frequency, ok in tried if not ok]
    if failures and not outcomes[min(failures)]:
        print("divider: the buffer stops first, so the toggle figure is a lower bound for the TSPC stages")
    if not failures and highest == SWEEP_GHZ[-1] * 1e9:
        print("divider: every point of the sweep divides, so the toggle figure is a lower bound")
    print(f"max_toggle_ghz = {highest / 1e9:.2f}")
    print(f"divider: done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError) as failure:
        print(f"divider: stopped, {failure}", file=sys.stderr)
        sys.exit(1)
