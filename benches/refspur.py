"""Reference spur bench"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from centerstrobe import blocks, lock, oscillator, pump, spice, waves  # noqa: E402
from centerstrobe.blocks import PRESET_SHARE, figure, progress  # noqa: E402
from model import spur  # noqa: E402

WINDOW = (0.30, 0.85)
PAIR = (-5e-12, 15e-12)
HARMONICS = 4
SETTLE_CYCLES = 4
CYCLES = 4
SAVES = [*pump.COLUMNS, "v(vtune)", "v(vctl)"]


def lock_point(corner, band, preset):
    """Tune voltage at which the band meets the target, and the gain there, both with vtune driven at the pin."""
    gain, frequency = blocks.direct_gain(corner, band, preset)
    volts = preset + (lock.TARGET - frequency) / gain
    progress(f"refspur: band {band} runs at {frequency / 1e9:.4f} GHz at {preset:.3f} V, {gain / 1e6:.1f} MHz/V")
    if not WINDOW[0] <= volts <= WINDOW[1]:
        raise spice.SimulationError(f"band {band} meets the target at {volts:.3f} V, outside the tune window")
    gain, frequency = blocks.direct_gain(corner, band, volts)
    progress(f"refspur: at {volts:.3f} V it runs at {frequency / 1e9:.4f} GHz, {gain / 1e6:.1f} MHz/V")
    return volts + (lock.TARGET - frequency) / gain, gain


def main():
    corner = spice.Corner()
    preset = PRESET_SHARE * corner.vdd

    # find the band and the gain at the lock point
    band = blocks.choose_band(corner, preset)
    volts, gain = lock_point(corner, band, preset)

    # find leakage, varactor input and zero charge at the lock point
    points, first = pump.leakage(corner, "leakage", band, [("lock", volts)])
    varactor = points["lock"]["input"]
    rest = pump.rest_current(points["lock"])
    progress(f"refspur: varactor input {varactor * 1e15:.1f} fF, {rest * 1e9:+.4f} nA into vctl besides the pump")
    tables, again = pump.periodic(corner, "pair", pump.pair(*PAIR), [("lock", volts, varactor)])
    pump.same_sample(first, again)
    zero, _, _ = pump.zero_search(corner, "pair", "lock", volts, varactor, tables["lock"], rest, first)

    # take the ripple on vtune at the zero
    tables, again = pump.periodic(corner, "ripple", [zero] * (SETTLE_CYCLES + CYCLES), [("lock", volts, varactor)],
                                  saves=SAVES)
    pump.same_sample(first, again)
    data = tables["lock"]
    t = data["time"]
    reference = waves.crossings(t, data["v(ref_in)"], corner.vdd / 2, "rise")
    start = reference[SETTLE_CYCLES] - pump.LEAD
    drift = pump.cycle_drift(t, data["v(vtune)"], start, pump.PERIOD, CYCLES)
    ripple = pump.harmonics(t, data["v(vtune)"] - drift * (t - start), start, pump.PERIOD, CYCLES, HARMONICS)
    sidebands = [spur.sideband_dbc(peak) for peak in pump.phase_peaks(gain, ripple, lock.REFERENCE)]
    for n, (amplitude, sideband) in enumerate(zip(ripple, sidebands), start=1):
        progress(f"refspur: {n * lock.REFERENCE / 1e6:.0f} MHz on vtune, {abs(amplitude) * 1e6:.2f} uV peak, "
                 f"sideband {sideband:.1f} dBc")

    figure("band", band)
    figure("lock_voltage_v", volts)
    figure("gain_mhz_per_v", gain / 1e6)
    figure("varactor_input_ff", varactor * 1e15)
    figure("lock_offset_ps", zero * 1e12)
    figure("vtune_drift_uv_per_cycle", drift * pump.PERIOD * 1e6)
    figure("vtune_ripple_uv", abs(ripple[0]) * 1e6)
    figure("ref_spur_first_dbc", sidebands[0])
    figure("ref_spur_dbc", max(sidebands))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"refspur: ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.PumpError, waves.WaveformError, lock.LockError, oscillator.OscillatorError,
            spur.SpurError) as error:
        print(f"refspur: {error}", file=sys.stderr)
        sys.exit(1)
