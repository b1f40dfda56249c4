"""Loop model tests"""

import math

import numpy as np
import pytest

from model import loop

PUMP = 100e-6
R1 = 24e3
C1 = 16e-12
GAIN = 170e6
RATIO = 32


def second_order(pump=PUMP, c2=1e-18, reference=1e15, latency=0.0):
    """R1 and C1 alone, with the ripple pole and the third pole far away and no sampling delay."""
    return loop.Loop(pump, R1, C1, c2, 1.0, 1e-18, GAIN, ratio=RATIO, reference_hz=reference, latency_s=latency)


def expected_margin(pump, c2=0.0):
    """Margin of the type-II loop from its crossover and the zero and ripple pole."""
    constant = pump * GAIN / RATIO
    tau_zero = R1 * C1
    tau_pole = R1 * C1 * c2 / (C1 + c2)

    def magnitude(w):
        return constant / (w * w * (C1 + c2)) * math.hypot(1, w * tau_zero) / math.hypot(1, w * tau_pole) - 1

    from scipy import optimize
    w = optimize.brentq(magnitude, 1e4, 1e10)
    return math.degrees(math.atan(w * tau_zero) - math.atan(w * tau_pole)), w / (2 * math.pi)


def test_type_two_margin_follows_the_arctangent():
    print("loop: second-order margin against atan(w R1 C1)")
    margin, crossover = expected_margin(PUMP)
    found = second_order()
    assert loop.crossover_hz(found) == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin_deg(found) == pytest.approx(margin, abs=0.01)


def test_ripple_pole_takes_its_arctangent():
    print("loop: margin with C2 against atan(w tz) - atan(w tp)")
    margin, _ = expected_margin(PUMP, c2=0.5e-12)
    assert loop.phase_margin_deg(second_order(c2=0.5e-12)) == pytest.approx(margin, abs=0.01)


def test_doubled_pump_current_is_caught():
    print("loop: the margin at 200 uA is that of 200 uA, not of 100 uA")
    doubled = loop.phase_margin_deg(second_order(pump=2 * PUMP))
    assert doubled == pytest.approx(expected_margin(2 * PUMP)[0], abs=0.01)
    assert abs(doubled - expected_margin(PUMP)[0]) > 3


def test_delay_takes_its_phase_at_crossover():
    print("loop: half a reference period and the latency cost w times the delay")
    reference, latency = 200e6, 1e-9
    plain = second_order()
    delayed = second_order(reference=reference, latency=latency)
    crossover = loop.crossover_hz(plain)
    lost = 360 * crossover * (latency + 0.5 / reference)
    assert loop.phase_margin_deg(delayed) == pytest.approx(loop.phase_margin_deg(plain) - lost, abs=0.01)


def test_plan_figures_at_typical_and_slow():
    print("loop: 64 deg at typical, 60 and 52.6 deg at slow with the first-cut filter")
    typical = loop.Loop(100e-6, 24e3, 16e-12, 0.5e-12, 8e3, 0.15e-12, 170e6, latency_s=1e-9)
    assert loop.phase_margin_deg(typical) == pytest.approx(64.3, abs=0.1)
    assert loop.crossover_hz(typical) == pytest.approx(1.96e6, rel=0.01)
    for pump, margin in ((103e-6, 59.9), (157e-6, 52.65)):
        slow = loop.Loop(pump, 26.4e3, 17.6e-12, 0.55e-12, 8.8e3, 0.165e-12, 225e6, latency_s=1.44e-9)
        assert loop.phase_margin_deg(slow) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("window", [(145e6, 225e6, 180e6), (225e6, 180e6, 145e6)])
def test_window_margin_is_the_least(window):
    print(f"loop: gain window {[g / 1e6 for g in window]} MHz/V takes the least margin")
    base = loop.Loop(140e-6, 26.4e3, 17.6e-12, 0.55e-12, 8.8e3, 0.165e-12, 170e6, latency_s=1.44e-9,
                     gain_window=np.array(window))
    each = [loop.phase_margin_deg(base.with_gain(gain)) for gain in window]
    assert each[window.index(225e6)] == min(each)
    assert loop.phase_margin_deg(base) == pytest.approx(min(each))


def test_transfer_limits():
    print("loop: reference gains N and the vco is rejected inside the loop, pump gives 2 pi N / Icp")
    model = loop.Loop(100e-6, 24e3, 16e-12, 0.5e-12, 8e3, 0.15e-12, 170e6, latency_s=1e-9)
    transfers = model.transfers(np.array([1e3, 1e9]))
    assert abs(transfers["reference"][0]) == pytest.approx(RATIO, rel=1e-3)
    assert abs(transfers["vco"][0]) < 1e-3
    assert abs(transfers["vco"][1]) == pytest.approx(1, rel=1e-3)
    assert abs(transfers["pump"][0]) == pytest.approx(2 * math.pi * RATIO / 100e-6, rel=1e-3)
    assert set(transfers) == {"reference", "pump", "vco", "r1", "r3"}


def test_r1_noise_divides_between_the_capacitors():
    print("loop: a volt in series with R1 reaches vtune as C1 over all three capacitors, and falls above the ripple pole")
    model = loop.Loop(100e-6, 24e3, 16e-12, 0.5e-12, 8e3, 0.15e-12, 170e6)
    low, high = model.filter_nodes(np.array([1e3, 1e9]), "r1")[:, 2]
    assert abs(low) == pytest.approx(16 / 16.65, rel=1e-4)
    assert abs(high) < 0.05


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_step_response_starts_at_the_step_and_settles_to_zero(step):
    print(f"loop: a {step * 1e12:+.0f} ps reference step returns to zero offset")
    model = loop.Loop(100e-6, 24e3, 16e-12, 0.5e-12, 8e3, 0.15e-12, 170e6, latency_s=1e-9)
    offsets = loop.phase_step_response(model, step, 600)
    assert offsets[0] == pytest.approx(-step)
    assert abs(offsets[-1]) < 1e-3 * abs(step)
    assert np.sign(offsets[1] - offsets[0]) == np.sign(step)


def test_first_correction_follows_the_pump_charge():
    print("loop: one pump pulse onto one capacitor moves fb by the integral of vtune")
    pump, capacitance, latency, step = 100e-6, 16e-12, 1e-9, 20e-12
    model = loop.Loop(pump, 1e-3, capacitance, 1e-15, 1e-3, 1e-18, GAIN, latency_s=latency)
    offsets = loop.phase_step_response(model, step, 2)
    period = 5e-9
    settled = pump * step / (capacitance + 1e-15)
    area = settled * step / 2 + settled * (period - latency - step)
    expected = GAIN / (RATIO * 200e6) * area
    assert offsets[1] - offsets[0] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name, value", [("pump_current_a", -100e-6), ("c1_f", 0.0), ("gain_hz_per_v", math.nan)])
def test_meaningless_loops_fail(name, value):
    print(f"loop: {name} of {value} refused")
    values = dict(pump_current_a=100e-6, r1_ohm=24e3, c1_f=16e-12, c2_f=0.5e-12, r3_ohm=8e3, c3_f=0.15e-12,
                  gain_hz_per_v=170e6)
    values[name] = value
    with pytest.raises(loop.LoopError):
        loop.Loop(**values)


def test_loop_without_crossover_fails():
    print("loop: a loop gain under one everywhere has no margin")
    weak = loop.Loop(1e-12, 24e3, 16e-12, 0.5e-12, 8e3, 0.15e-12, 170e6)
    with pytest.raises(loop.LoopError):
        loop.phase_margin_deg(weak)
