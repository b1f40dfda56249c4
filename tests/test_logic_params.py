"""Logic bench parameter tests"""

import math

import pytest

from model import logic_params


def test_straight_tank_comes_back_exactly():
    print("logic_params: bands of an exact LC tank are rebuilt at every code")
    tank = {code: 1 / math.sqrt(2.4e-20 + 2.5e-22 * code) for code in (2, 5, 11)}
    bands = logic_params.band_frequencies(tank)
    for code, frequency in tank.items():
        assert bands[code] == pytest.approx(frequency, rel=1e-9)
    assert len(bands) == 16
    assert all(low < high for high, low in zip(bands, bands[1:]))


def test_bands_rising_with_the_code_fail():
    print("logic_params: bands that rise with the code are refused")
    with pytest.raises(ValueError):
        logic_params.band_frequencies({2: 6.3e9, 5: 6.4e9, 9: 6.5e9})


def test_parameters_hold_the_measured_band_and_window():
    print("logic_params: band 8 near its measured 6.3853 GHz, window and preset as the plan")
    found = logic_params.parameters()
    assert set(found) == {"band_hz", "gain_hz_per_v", "preset_v", "window_low_v", "window_high_v", "settle_tau_s",
                          "acquisition_s"}
    assert found["band_hz"][8] == pytest.approx(6.3853e9, abs=5e6)
    assert (found["window_low_v"], found["window_high_v"], found["preset_v"]) == (0.30, 0.85, pytest.approx(0.576))
    assert 20e-9 < found["settle_tau_s"] < found["acquisition_s"] < 1.5e-6


def test_weaker_loop_settles_later():
    print("logic_params: half the pump current settles more slowly")
    model = logic_params.typical_loop()
    weaker = logic_params.loop.Loop(**{**{name: getattr(model, name) for name in model.__dataclass_fields__},
                                       "pump_current_a": model.pump_current_a / 2})
    assert logic_params.settle_tau(weaker) > logic_params.settle_tau(model)
