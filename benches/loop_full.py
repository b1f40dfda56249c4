"""Whole closed loop on transistors"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from centerstrobe import lock, oscillator, ppv, spice, waves  # noqa: E402

RUN = 2.05e-6


def main():
    corner = spice.Corner()
    clock = loop.Stopwatch()
    loop.progress(f"loop_full: corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")
    band, fit = loop.block_runs(corner, clock)

    # find fb with the detector held
    open_run = loop.transistor_run(corner, fit, band, "open_loop", 22e-9, [21e-9], 20e-9)
    align = lock.first_regular_edge(open_run["time"], open_run["v(fb)"], corner.vdd / 2)
    clock.lap(f"loop_full: fb runs in order from {align * 1e9:.3f} ns with the detector held")

    # run the whole loop from the preset phase error
    period = 1 / lock.REFERENCE
    edges = align - loop.PHASE_ERROR + period * np.arange(int((RUN - align) / period))
    step_index = edges.size - 2
    edges[step_index:] += loop.STEP
    loop.progress(f"loop_full: {edges.size} reference cycles on transistors, about an hour of one core")
    data = loop.transistor_run(corner, fit, band, "full_loop", edges[0] - 2.5e-9, edges - fit["reference_delay"],
                               edges[-1] + 0.5e-9)
    clock.lap("loop_full: whole loop on transistors")

    # measure as the split runs do
    t = data["time"]
    reference = waves.crossings(t, data["v(ref)"], corner.vdd / 2, "rise")
    feedback = waves.crossings(t, data["v(fb)"], corner.vdd / 2, "rise")
    if reference.size != edges.size:
        raise spice.SimulationError(f"{reference.size} reference edges reached the detector, {edges.size} sent")
    _, offsets = waves.nearest_offsets(reference[:2], feedback)
    loop.figure("initial_phase_error_ps", offsets[0] * 1e12)
    settled = reference[:step_index]
    loop.figure("lock_phase_error_ps", waves.worst_phase_error(settled, feedback, loop.LAST_CYCLES) * 1e12)
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    for count in waves.counts_between(settled[-loop.CYCLES - 1:], tank):
        loop.figure("vco_cycles_per_reference", count)
    loop.figure("correction_ratio", lock.correction_ratio(t, -data["i(xcp:vctl)"], reference, step_index, loop.STEP,
                                                          fit["pump_current"], lead=1e-9))
    last = settled[-6], settled[-1]
    loop.figure("power_mw", lock.supply_power(t, [data["i(vsupply)"], data["i(vcore_supply)"]],
                                              [corner.vdd, corner.vdd], *last) * 1e3)
    loop.figure("lock_vtune_v", float(np.mean(data["v(vtune)"][t > t[-1] - 100e-9])))
    loop.plot(corner, data, reference, feedback, "lock_transient_full.png", "Whole loop on transistors")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError,
            oscillator.OscillatorError) as failure:
        print(f"loop_full: failed: {failure}", file=sys.stderr)
        sys.exit(1)
