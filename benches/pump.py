"""Detector and pump bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import lock, pump, spice, waves  # noqa: E402
from centerstrobe.blocks import PRESET_SHARE, figure, progress  # noqa: E402

BAND = 8
PAIR = (-5e-12, 15e-12)
SWEEP = np.arange(-12, 13, 3) * 1e-12

# tune voltage at which the loop bench's settling run locks, by corner
# The nominal run reads its zero-charge offset there, beside the loop's settled offset. The slow
# figure is that of the settling run on the drawn bank (band 5).
LOOP_LOCK = {"slow": 0.596}


def main():
    corner = spice.Corner()
    levels = {"low": 0.30, "lock": PRESET_SHARE * corner.vdd, "high": 0.85}
    judged = list(levels)
    if corner.seed is None and corner.name in LOOP_LOCK:
        levels["loop_lock"] = LOOP_LOCK[corner.name]
    sample = f" sample {corner.seed}" if corner.seed is not None else ""
    progress(f"pump: {corner.name}{sample}, lock level {levels['lock']:.3f} V, fb offsets {PAIR[0] * 1e12:+.0f} "
             f"and {PAIR[1] * 1e12:+.0f} ps")

    # measure leakage and the varactor input with the oscillator biased
    points, first = pump.leakage(corner, "leakage", BAND, levels.items())
    for level in ("low", "high"):
        total = points[level]["total"]
        progress(f"pump: {levels[level]:.2f} V with the detector idle, {total * 1e9:+.4f} nA into vctl")
        figure("net_vctl_current_na", total * 1e9)
    for level, volts in levels.items():
        progress(f"pump: varactor input {points[level]['input'] * 1e15:.1f} fF at {volts:.3f} V")

    # run the first pair at every level
    runs = [(level, volts, points[level]["input"]) for level, volts in levels.items()]
    tables, again = pump.periodic(corner, "pump", pump.pair(*PAIR), runs)
    pump.same_sample(first, again)

    # find zero charge at each level
    zeros, gains, overlaps = {}, {}, {}
    for level, volts, varactor in runs:
        zeros[level], gains[level], overlaps[level] = pump.zero_search(
            corner, "pump", level, volts, varactor, tables[level], pump.rest_current(points[level]), first)
    for level in levels:
        figure(f"zero_offset_{level}_ps", zeros[level] * 1e12)
    figure("varactor_input_ff", points["lock"]["input"] * 1e15)
    figure("pump_gain_ua", gains["lock"] * 1e6)
    figure("overlap_ps", max(overlaps[level] for level in judged) * 1e12)
    figure("static_phase_error_ps", pump.worst([zeros[level] for level in judged]) * 1e12)

    # sweep through zero charge for a dead zone
    if corner.name == "fast":
        sweep = zeros["lock"] + np.concatenate([SWEEP[:1], SWEEP])
        tables, again = pump.periodic(corner, "sweep", sweep, runs[1:2])
        pump.same_sample(first, again)
        offsets, charges, _ = pump.cycles(corner, tables["lock"], pump.rest_current(points["lock"]))
        for offset, charge in zip(offsets[1:], charges[1:]):
            progress(f"pump: sweep, fb {offset * 1e12:+.2f} ps gives {charge * 1e15:+.4f} fC")
        width, gain = pump.dead_zone(offsets[1:], charges[1:])
        figure("sweep_gain_ua", gain * 1e6)
        figure("dead_zone_ps", width * 1e12)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"pump: ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.PumpError, waves.WaveformError, lock.LockError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
