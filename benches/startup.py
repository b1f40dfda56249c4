"""Bias and oscillator start-up bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from centerstrobe import envelope, spice, startup, waves  # noqa: E402


def main():
    corner = spice.Corner()
    try:
        figures = startup.start(corner, check=startup.BENCH_CHECK_CYCLES)
    except (spice.SimulationError, startup.StartError, envelope.EnvelopeError, waves.WaveformError) as failure:
        print(f"startup: failed at the {corner.name} corner: {failure}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
