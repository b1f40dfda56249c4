"""Whole closed loop on transistors"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from centerstrobe import lock, oscillator, ppv, spice, waves  # noqa: E402


def matched_offsets(first, second):
    """(fb - ref) offsets of two runs at the reference edges that both pair, by edge number."""
    (times1, offsets1, reference1), (times2, offsets2, reference2) = first, second
    index1 = np.searchsorted(reference1, times1)
    index2 = np.searchsorted(reference2, times2)
    common, where1, where2 = np.intersect1d(index1, index2, return_indices=True)
    if common.size < loop.LAST_CYCLES:
        raise lock.LockError(f"only {common.size} reference edges pair in both runs")
    return common, offsets1[where1], offsets2[where2]


def phase_errors(data, half):
    """Reference edges, and fb - ref at each, from a run's table."""
    reference = waves.crossings(data["time"], data["v(ref)"], half, "rise")
    feedback = waves.crossings(data["time"], data["v(fb)"], half, "rise")
    times, offsets = waves.nearest_offsets(reference, feedback)
    return times, offsets, reference


def overlap_plot(model, full, path, title):
    """Phase error of the macromodel's settling run and of the whole loop on one axis."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    axis.plot(full[0] * 1e6, full[1] * 1e12, linewidth=1.6, color="0.7", label="whole loop on transistors")
    axis.plot(model[0] * 1e6, model[1] * 1e12, linewidth=0.8, color="C0", label="PPV macromodel around transistors")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("fb - ref (ps)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def replot(folder, vdd, output):
    """Redraw the overlap of a finished run from its two tables."""
    saves = ["time", "v(ref)", "v(fb)", "v(vtune)", "v(vctl)", "v(xfilter.zero)"]
    model = spice.table(Path(folder) / "settling.txt", saves)
    full_saves = ["time", "v(tank_p)", "v(tank_n)", "v(ref)", "v(fb)", "v(vctl)", "v(vtune)", "v(xfilter.zero)",
                  "i(xcp:vctl)", "i(vsupply)", "i(vcore_supply)"]
    full = spice.table(Path(folder) / "full_loop.txt", full_saves)
    overlap_plot(phase_errors(model, vdd / 2), phase_errors(full, vdd / 2), output,
                 "Settling at typical, macromodel and transistors")
    loop.progress(f"loop_full: wrote {output}")


def main():
    corner = spice.Corner()
    clock = loop.Stopwatch()
    loop.progress(f"loop_full: corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")
    band, fit = loop.block_runs(corner, clock)
    period = 1 / lock.REFERENCE
    half = corner.vdd / 2

    # settle the macromodel from the same start
    start = loop.preset_level(corner)
    loop.figure("start_vtune_v", start)
    loop.figure("start_band", band)
    model = loop.settling(corner, fit, start)
    clock.lap("loop_full: settling run with the PPV macromodel")
    model_reference = waves.crossings(model["time"], model["v(ref)"], half, "rise")
    model_feedback = waves.crossings(model["time"], model["v(fb)"], half, "rise")
    model_times, model_offsets = waves.nearest_offsets(model_reference, model_feedback)

    # find fb with the detector held
    held = loop.held_run(corner, fit, band, "held_start", start, 0.0)
    align = held["align"]
    clock.lap(f"loop_full: fb runs in order from {align * 1e9:.3f} ns at {held['frequency'] / 1e9:.5f} GHz")

    # run the whole loop from the preset's level and the phase error, then step the reference
    settle_edges = int(loop.SETTLING / period)
    edges = align - loop.PHASE_ERROR + period * np.arange(settle_edges + loop.AFTER)
    edges[settle_edges:] += loop.STEP
    loop.progress(f"loop_full: {edges.size} reference cycles on transistors, about an hour of one core")
    data = loop.transistor_run(corner, fit, band, "full_loop", edges[0] - 2e-9, edges - fit["reference_delay"],
                               edges[-1] + 0.5e-9, start, preset_free=False)
    clock.lap("loop_full: whole loop on transistors")

    # measure as the split runs do
    t = data["time"]
    reference = waves.crossings(t, data["v(ref)"], half, "rise")
    feedback = waves.crossings(t, data["v(fb)"], half, "rise")
    if reference.size != edges.size:
        raise spice.SimulationError(f"{reference.size} reference edges reached the detector, {edges.size} sent")
    times, offsets = waves.nearest_offsets(reference, feedback)
    loop.figure("initial_phase_error_ps", offsets[0] * 1e12)
    settled = reference[:settle_edges]
    loop.figure("lock_phase_error_ps", waves.worst_phase_error(settled, feedback, loop.LAST_CYCLES) * 1e12)
    tank = waves.differential_crossings(t, data["v(tank_p)"], data["v(tank_n)"])
    for count in waves.counts_between(reference[settle_edges - loop.BEFORE:], tank):
        loop.figure("vco_cycles_per_reference", count)
    loop.figure("power_mw", lock.supply_power(t, [data["i(vsupply)"], data["i(vcore_supply)"]],
                                              [corner.vdd, corner.vdd], settled[-6], settled[-1]) * 1e3)
    loop.figure("lock_vtune_v", float(np.mean(data["v(vtune)"][(t > settled[-6]) & (t < settled[-1])])))

    # compare the settling with the macromodel's, edge by edge
    paired, full_offsets, model_paired = matched_offsets((times, offsets, reference),
                                                         (model_times, model_offsets, model_reference))
    difference = np.abs(full_offsets - model_paired)
    loop.figure("settling_difference_ps", float(np.max(difference)) * 1e12)
    loop.progress(f"loop_full: {paired.size} edges compared, largest difference at edge {paired[np.argmax(difference)]}")

    # step the reference and compare with the phase-domain loop
    _, around = waves.nearest_offsets(reference[settle_edges - loop.BEFORE:], feedback)
    if around.size != loop.BEFORE + loop.AFTER:
        raise lock.LockError("an edge around the step has no fb edge near it")
    before, after = around[:loop.BEFORE], around[loop.BEFORE:]
    trend = lock.drift(before)
    loop.figure("drift_before_step_ps_per_cycle", trend * 1e12)
    if abs(trend) >= loop.DRIFT_LIMIT:
        raise lock.LockError(f"fb drifts by {trend * 1e12:+.2f} ps a cycle before the step")
    loop.figure("correction_ratio", lock.correction_ratio(t, -data["i(xcp:vctl)"], reference, settle_edges,
                                                          loop.STEP, fit["pump_current"], lead=1e-9))
    predicted = loop.model_response(corner, fit, loop.STEP, loop.AFTER)
    loop.figure("step_agreement_pct", lock.step_agreement(before, after, predicted, loop.STEP))
    loop.plot(corner, data, reference, feedback, "lock_transient_full.png", "Whole loop on transistors")
    overlap_plot((model_times, model_offsets), (times, offsets), corner.folder / "settling_overlap.png",
                 f"Settling at {corner.name}, macromodel and transistors")
    loop.figure("cpu_s", clock.cpu(), 5)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 5 and sys.argv[1] == "--replot":
            replot(sys.argv[2], float(sys.argv[3]), sys.argv[4])
        else:
            main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError,
            oscillator.OscillatorError) as failure:
        print(f"loop_full: failed: {failure}", file=sys.stderr)
        sys.exit(1)
