"""Phase margin bench"""

import os
import sys
from pathlib import Path

# Keep numerical libraries on one thread, since signoff runs the benches side by side.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from centerstrobe import envelope, lock, loopfit, oscillator, ppv, spice, waves  # noqa: E402
from centerstrobe.blocks import Stopwatch, progress  # noqa: E402
from model import loop  # noqa: E402


def main():
    corner = spice.Corner()
    clock = Stopwatch()
    progress(f"margin: corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")
    loopfit.fitted_loop(corner, clock, "margin")
    progress(f"margin: {clock.cpu():.0f} s of CPU in all")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveformError, ppv.PpvError, lock.LockError, oscillator.OscillatorError,
            envelope.EnvelopeError, loop.LoopError) as failure:
        print(f"margin: failed: {failure}", file=sys.stderr)
        sys.exit(1)
