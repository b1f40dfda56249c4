"""Oscillator range from the end bands"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import vco  # noqa: E402
from centerstrobe import oscillator, spice  # noqa: E402


def main():
    began = time.monotonic()
    corner = spice.Corner()
    print(f"vco_ends: corner {corner.name}, bands 0 and {oscillator.BANDS - 1} only")

    # sweep the highest and the lowest band
    ends = [vco.measure_band(corner, band) for band in (0, oscillator.BANDS - 1)]

    figures = {
        "f_low_ghz": min(end["frequency"].min() for end in ends) / 1e9,
        "f_high_ghz": max(end["frequency"].max() for end in ends) / 1e9,
        "swing_min_v": min(end["swing"].min() for end in ends),
        "core_current_max_ma": max(end["core"].max() for end in ends) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"vco_ends: finished in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, oscillator.OscillatorError) as problem:
        print(f"vco_ends: failed: {problem}", file=sys.stderr)
        sys.exit(1)
