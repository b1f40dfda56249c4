"""Detector and pump bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import lock, pump, spice, waves  # noqa: E402
from centerstrobe.blocks import PRESET_SHARE, figure, progress  # noqa: E402

BAND = 8
PAIR = (0.0, 20e-12)
SWEEP = np.arange(-12, 13, 3) * 1e-12


def main():
    corner = spice.Corner()
    levels = {"low": 0.30, "lock": PRESET_SHARE * corner.vdd, "high": 0.85}
    sample = f" sample {corner.seed}" if corner.seed is not None else ""
    progress(f"pump: {corner.name}{sample}, lock level {levels['lock']:.3f} V, fb offsets {PAIR[0] * 1e12:+.0f} "
             f"and {PAIR[1] * 1e12:+.0f} ps")

    # leakage and the first pair at every level
    currents, runs = pump.run(corner, "pump", pump.pair(*PAIR), BAND, levels.items(), levels.items())
    for level in ("low", "high"):
        total = currents[level][0]
        progress(f"pump: {levels[level]:.2f} V with the detector idle, {total * 1e9:+.4f} nA into vctl")
        figure("net_vctl_current_na", total * 1e9)

    # zero charge at each level
    check = ("low", levels["low"], currents["low"])
    zeros, gains, overlaps = {}, {}, {}
    for level, volts in levels.items():
        rest = pump.rest_current(currents[level])
        zeros[level], gains[level], overlaps[level] = pump.zero_search(corner, "pump", BAND, level, volts,
                                                                       runs[level], rest, check)
    for level in levels:
        figure(f"zero_offset_{level}_ps", zeros[level] * 1e12)
    figure("pump_gain_ua", gains["lock"] * 1e6)
    figure("overlap_ps", max(overlaps.values()) * 1e12)
    figure("static_phase_error_ps", pump.worst(list(zeros.values())) * 1e12)

    # sweep through zero charge for a dead zone
    if corner.name == "fast":
        sweep = zeros["lock"] + np.concatenate([SWEEP[:1], SWEEP])
        again, more = pump.run(corner, "sweep", sweep, BAND, [check[:2]], [("lock", levels["lock"])])
        pump.same_sample(check[2], again["low"])
        offsets, charges, _ = pump.cycles(corner, more["lock"], pump.rest_current(currents["lock"]))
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
