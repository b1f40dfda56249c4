"""Oscillator and loop figures for the logic bench"""

import math

import numpy as np

from model import coldstart, loop

PRESET_V = 0.48 * 1.2
WINDOW_LOW_V = 0.30
WINDOW_HIGH_V = 0.85
BANDS = 16
WINDOW_S = 1e-6

# band frequencies at the preset, band search and neighbour runs of the model bench at typical
PRESET_BANDS_HZ = {4: 6.4912e9, 6: 6.4412e9, 7: 6.4183e9, 8: 6.3853e9, 9: 6.3629e9}

# tuning at the lock point, and the loop's parts, model bench at typical
LOCK_GAIN_HZ_PER_V = 173.0e6
PUMP_CURRENT_A = 107.7e-6
FILTER = dict(r1_ohm=19.96e3, c1_f=24.03e-12, c2_f=0.4167e-12, r3_ohm=8009.0, c3_f=7.229e-15)
VCTL_NODE_F = 75.7e-15
VARACTOR_INPUT_F = 138.2e-15
LATENCY_S = 973.3e-12 + 61e-12


def typical_loop():
    return loop.Loop(pump_current_a=PUMP_CURRENT_A, r1_ohm=FILTER["r1_ohm"], c1_f=FILTER["c1_f"],
                     c2_f=FILTER["c2_f"] + VCTL_NODE_F, r3_ohm=FILTER["r3_ohm"],
                     c3_f=FILTER["c3_f"] + VARACTOR_INPUT_F, gain_hz_per_v=LOCK_GAIN_HZ_PER_V, latency_s=LATENCY_S)


def band_frequencies(measured=PRESET_BANDS_HZ, bands=BANDS):
    """Every band at the preset, from an LC tank whose capacitance grows by one step a code.

    1/f^2 is straight in the code, fitted by least squares to the measured bands."""
    codes = np.array(sorted(measured), dtype=float)
    inverse = np.array([1 / measured[int(code)] ** 2 for code in codes])
    slope, offset = np.polyfit(codes, inverse, 1)
    if slope <= 0:
        raise ValueError("the measured bands do not fall in frequency with the code")
    return [float(1 / math.sqrt(offset + slope * code)) for code in range(bands)]


def settle_tau(model, step_s=20e-12, cycles=1000):
    """Time after a reference step until the offset stays within 1/e of the step."""
    offsets = loop.phase_step_response(model, step_s, cycles)
    outside = np.flatnonzero(np.abs(offsets) > abs(step_s) / math.e)
    return float((outside[-1] + 1) * model.period_s)


def acquisition_time(model, residue_hz, phase_errors=coldstart.PHASE_ERRORS):
    """Worst time after hold is released until every later window reads under one count."""
    period = model.period_s
    per_window = int(round(WINDOW_S / period))
    worst = 0.0
    for sign in (-1, 1):
        for share in phase_errors:
            offsets = coldstart.acquisition(model, sign * residue_hz, share * period, 4 * WINDOW_S)
            counts = -coldstart.STEPS_PER_REFERENCE_PERIOD * (offsets[per_window:] - offsets[:-per_window]) / period
            failing = np.flatnonzero(np.abs(counts) >= 1)
            worst = max(worst, 0.0 if failing.size == 0 else (failing[-1] + 1) * period)
    return worst


def parameters():
    bands = band_frequencies()
    steps = np.abs(np.diff(bands))
    model = typical_loop()
    return dict(band_hz=bands, gain_hz_per_v=LOCK_GAIN_HZ_PER_V, preset_v=PRESET_V, window_low_v=WINDOW_LOW_V,
                window_high_v=WINDOW_HIGH_V, settle_tau_s=settle_tau(model),
                acquisition_s=acquisition_time(model, coldstart.calibration_residue(steps.max(), steps.max())))


if __name__ == "__main__":
    for name, value in parameters().items():
        print(f"{name} = {value}")
