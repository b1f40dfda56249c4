"""Loop model bench"""

import os
import re
import sys
from pathlib import Path

# Keep numerical libraries on one thread, because the sampled loop runs thousands of small matrix
# products that a threaded library slows down on a loaded machine.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from centerstrobe import blocks, envelope, kicks, lock, loopfit, noise, oscillator, ppv, spice, startup, waves  # noqa: E402
from centerstrobe import hold as hold_runs  # noqa: E402
from centerstrobe.blocks import Stopwatch, figure, progress  # noqa: E402
from model import coldstart, hold, loop, spur  # noqa: E402
from model import noise as noise_model  # noqa: E402

RIPPLE_V = 0.01
RIPPLE_HZ = 50e6
KICK_RUN = "kicks"


def band_steps(corner, band, preset, here, searched):
    """Frequency steps to the neighbouring bands at the preset, where the band itself runs at here.

    The band search's runs at the preset stand for the neighbours it has already run."""
    cache = {**searched, band: here}
    return [abs(blocks.band_frequency(corner, other, preset, cache) - here)
            for other in (band - 1, band + 1) if 0 <= other < oscillator.BANDS]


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

    # run the blocks at this corner and build the loop from them
    model, fit = loopfit.fitted_loop(corner, clock, "model")
    band = fit["band"]
    steps = band_steps(corner, band, preset, fit["levels"][preset], fit["searched"])
    clock.lap("model: neighbouring bands")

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
