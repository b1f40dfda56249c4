"""Jitter integration tests"""

import math

import numpy as np
import pytest

from centerstrobe.noise import NoiseError, NoiseSources
from model import noise

OUTPUT_HZ = 6.4e9
BAND = noise.HIGH_HZ - noise.LOW_HZ
GRID = np.logspace(3, 9, 61)


class FlatLoop:
    """Loop whose transfers are flat, one value for each injection."""

    ratio = 32
    reference_hz = 200e6
    r1_ohm = 24e3
    r3_ohm = 8e3

    def __init__(self, **gains):
        self.gains = dict(vco=1.0, pump=0.0, reference=0.0, r1=0.0, r3=0.0)
        self.gains.update(gains)

    def transfers(self, frequency):
        return {name: np.full(frequency.shape, value, dtype=complex) for name, value in self.gains.items()}


def flat_sources(oscillator=0.0, pump=0.0, reference=0.0, bias=0.0, resistor_psd=0.0):
    spectra = {
        "oscillator": {"vco": np.full(GRID.shape, oscillator)},
        "pump": {"pump": np.full(GRID.shape, pump)},
        "divider": {"reference": np.full(GRID.shape, reference)},
        "bias": {"vco": np.full(GRID.shape, bias)},
    }
    return NoiseSources(GRID, spectra, resistor_psd)


def psd_for_ps(ps):
    """Flat output phase noise that integrates to ps over the band."""
    return (2 * math.pi * OUTPUT_HZ * ps * 1e-12) ** 2 / BAND


def test_flat_noise_integrates_to_its_known_jitter():
    print("noise: flat 1 ps oscillator noise through a unit transfer")
    total, shares = noise.jitter(FlatLoop(), flat_sources(oscillator=psd_for_ps(1.0)))
    assert shares["oscillator"] == pytest.approx(1.0, rel=1e-3)
    assert total == pytest.approx(1.0, rel=1e-3)
    assert shares["pump"] == 0.0


def test_four_times_the_psd_doubles_the_share():
    print("noise: pump PSD times 4")
    loop = FlatLoop(pump=1e6)
    low = noise.jitter(loop, flat_sources(oscillator=psd_for_ps(0.3), pump=1e-24))[1]
    high = noise.jitter(loop, flat_sources(oscillator=psd_for_ps(0.3), pump=4e-24))[1]
    assert high["pump"] == pytest.approx(2 * low["pump"], rel=1e-6)
    assert high["oscillator"] == pytest.approx(low["oscillator"], rel=1e-9)


def test_shares_add_in_quadrature():
    print("noise: 0.3 and 0.4 ps give 0.5 ps")
    total, shares = noise.jitter(FlatLoop(), flat_sources(oscillator=psd_for_ps(0.3), bias=psd_for_ps(0.4)))
    assert shares["bias"] == pytest.approx(0.4, rel=1e-3)
    assert total == pytest.approx(0.5, rel=1e-3)


def test_resistors_take_the_loop_values_in_both_orders():
    print("noise: 4kTR of R1 and R3 through their own transfers")
    kt4 = 1.6e-20
    first = noise.jitter(FlatLoop(vco=0.0, r1=1.0), flat_sources(resistor_psd=kt4))[1]["filter"]
    second = noise.jitter(FlatLoop(vco=0.0, r3=1.0), flat_sources(resistor_psd=kt4))[1]["filter"]
    expected = math.sqrt(kt4 * BAND) * 1e12 / (2 * math.pi * OUTPUT_HZ)
    assert first == pytest.approx(expected * math.sqrt(24e3), rel=1e-3)
    assert second == pytest.approx(expected * math.sqrt(8e3), rel=1e-3)


def test_output_noise_needs_no_transfer():
    print("noise: phase added after the loop")
    sources = flat_sources()
    sources.spectra["divider"]["output"] = np.full(GRID.shape, psd_for_ps(0.2))
    assert noise.jitter(FlatLoop(vco=0.0), sources)[1]["divider"] == pytest.approx(0.2, rel=1e-3)


def test_a_missing_source_fails():
    print("noise: no bias source")
    sources = flat_sources()
    del sources.spectra["bias"]
    with pytest.raises(noise.NoiseModelError, match="bias"):
        noise.jitter(FlatLoop(), sources)


def test_a_missing_transfer_fails():
    print("noise: the loop gives no reference transfer")
    loop = FlatLoop()
    del loop.gains["reference"]
    with pytest.raises(noise.NoiseModelError, match="reference"):
        noise.jitter(loop, flat_sources())


def test_a_garbled_spectrum_fails():
    print("noise: a NaN in the pump spectrum")
    sources = flat_sources(pump=1e-24)
    sources.spectra["pump"]["pump"][5] = np.nan
    with pytest.raises(NoiseError):
        noise.jitter(FlatLoop(), sources)


def test_plot_is_small(tmp_path):
    print("noise: phase-noise plot")
    path = tmp_path / "phase_noise.png"
    noise.plot(FlatLoop(pump=1e6), flat_sources(oscillator=psd_for_ps(0.3), pump=1e-24, bias=psd_for_ps(0.1),
                                                 reference=1e-14, resistor_psd=1.6e-20), path)
    assert path.exists() and 1000 < path.stat().st_size < 100e3
