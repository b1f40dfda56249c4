"""Spur arithmetic tests"""

import math

import pytest

from model import spur


def test_hundred_mhz_per_volt_gives_minus_forty_dbc():
    print("spur: 10 mV of 50 MHz through 100 MHz/V")
    assert spur.fm_spur_dbc(100e6, 0.01, 50e6) == pytest.approx(-40.0, abs=0.01)


def test_doubled_pushing_raises_the_spur_by_six_db():
    print("spur: a factor of 2 in pushing is 6 dB")
    low = spur.fm_spur_dbc(30e6, 0.01, 50e6)
    high = spur.fm_spur_dbc(60e6, 0.01, 50e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)
    assert low == pytest.approx(-50.46, abs=0.02)


def test_the_sign_of_the_pushing_does_not_matter():
    print("spur: negative pushing")
    assert spur.fm_spur_dbc(-475e6, 0.01, 50e6) == pytest.approx(spur.fm_spur_dbc(475e6, 0.01, 50e6))


def test_large_phase_follows_the_bessel_ratio():
    print("spur: J1 over J0 at one radian")
    assert spur.sideband_dbc(1.0) == pytest.approx(20 * math.log10(0.4400506 / 0.7651977), abs=1e-4)


@pytest.mark.parametrize("phase", [0.0, -0.1, float("nan"), 3.0])
def test_meaningless_phases_fail(phase):
    print(f"spur: phase {phase} refused")
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(phase)


def test_zero_ripple_frequency_fails():
    print("spur: ripple at 0 Hz refused")
    with pytest.raises(spur.SpurError):
        spur.fm_spur_dbc(100e6, 0.01, 0.0)
