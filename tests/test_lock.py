"""Lock measurement tests"""

import numpy as np
import pytest

from centerstrobe import lock, waves

PERIOD = 5e-9
CURRENT = 100e-6


def pump_wave(widths, lead=0.3e-9, leak=0.0):
    """Pump current of one pulse a cycle, width signed (positive pushes charge into vctl)."""
    time = np.linspace(0, PERIOD * len(widths), 200001)
    current = np.full(time.size, leak)
    for k, width in enumerate(widths):
        start = k * PERIOD + 1e-9 - lead if width < 0 else k * PERIOD + 1e-9
        inside = (time >= start) & (time < start + abs(width))
        current[inside] += np.sign(width) * CURRENT
    reference = 1e-9 + PERIOD * np.arange(len(widths))
    return time, current, reference


def test_reference_edges_cross_half_way_at_the_times_asked():
    print("lock: reference PWL edges")
    edges = np.array([3e-9, 8e-9, 13.02e-9])
    points = np.array(lock.reference_pwl(edges, 1.2, 100e-12, 2.4e-9))
    time = np.linspace(0, 16e-9, 160001)
    value = np.interp(time, points[:, 0], points[:, 1])
    assert waves.crossings(time, value, 0.6, "rise") == pytest.approx(edges, abs=1e-14)
    assert lock.pwl_text(points[:2]).startswith("pwl(0.000000000e+00 0")


def test_reference_edges_out_of_order_fail():
    print("lock: reference edges out of order or too close")
    with pytest.raises(lock.LockError):
        lock.reference_pwl([8e-9, 3e-9], 1.2, 100e-12, 2.4e-9)
    with pytest.raises(lock.LockError):
        lock.reference_pwl([3e-9, 4e-9], 1.2, 100e-12, 2.4e-9)
    with pytest.raises(lock.LockError):
        lock.reference_pwl([], 1.2, 100e-12, 2.4e-9)


def test_cycle_charges_of_known_pulses():
    print("lock: charge of each cycle")
    time, current, reference = pump_wave([0.0, 20e-12, -40e-12, 0.0])
    charges = lock.cycle_charges(time, current, reference - 0.5e-9)
    assert charges == pytest.approx([0.0, 2e-15, -4e-15], abs=2e-17)


def test_correction_ratio_is_one_for_the_right_charge():
    print("lock: correction of a 20 ps later reference")
    time, current, reference = pump_wave([0, 0, 0, 0, -20e-12, 0, 0], leak=3e-9)
    assert lock.correction_ratio(time, current, reference, 4, 20e-12, CURRENT, 1e-9) == pytest.approx(1, abs=0.01)


def test_correction_ratio_sign_and_scale():
    print("lock: wrong sign, twice the charge, earlier reference")
    time, current, reference = pump_wave([0, 0, 0, 0, 20e-12, 0])
    assert lock.correction_ratio(time, current, reference, 4, 20e-12, CURRENT, 1e-9) == pytest.approx(-1, abs=0.01)
    time, current, reference = pump_wave([0, 0, 0, 0, -40e-12, 0])
    assert lock.correction_ratio(time, current, reference, 4, 20e-12, CURRENT, 1e-9) == pytest.approx(2, abs=0.02)
    time, current, reference = pump_wave([0, 0, 0, 0, 20e-12, 0])
    assert lock.correction_ratio(time, current, reference, 4, -20e-12, CURRENT, 1e-9) == pytest.approx(1, abs=0.01)


def test_correction_ratio_subtracts_the_cycle_before():
    print("lock: a standing pulse before the step is taken off")
    time, current, reference = pump_wave([10e-12, 10e-12, 10e-12, 10e-12, -10e-12, 0])
    assert lock.correction_ratio(time, current, reference, 4, 20e-12, CURRENT, 1e-9) == pytest.approx(1, abs=0.01)
    time, current, reference = pump_wave([-10e-12, -10e-12, -10e-12, -10e-12, 10e-12, 0])
    assert lock.correction_ratio(time, current, reference, 4, 20e-12, CURRENT, 1e-9) == pytest.approx(-1, abs=0.01)


def test_correction_ratio_needs_cycles_and_current():
    print("lock: step at the edge of the run, no current, no step")
    time, current, reference = pump_wave([0, 0, 0])
    with pytest.raises(lock.LockError):
        lock.correction_ratio(time, current, reference, 2, 20e-12, CURRENT, 1e-9)
    with pytest.raises(lock.LockError):
        lock.correction_ratio(time, current, reference, 1, 20e-12, 0.0, 1e-9)
    with pytest.raises(lock.LockError):
        lock.correction_ratio(time, current, reference, 1, 0.0, CURRENT, 1e-9)
    with pytest.raises(waves.WaveformError):
        lock.correction_ratio(time, current[::-1], reference + 20e-9, 1, 20e-12, CURRENT, 1e-9)


def test_step_room_on_both_sides():
    print("lock: crossings around an edge")
    crossings = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert lock.step_room(crossings, 2.3e-9) == pytest.approx((0.3e-9, 0.7e-9))
    assert lock.step_room(crossings, 1.8e-9) == pytest.approx((0.8e-9, 0.2e-9))
    with pytest.raises(lock.LockError):
        lock.step_room(crossings, 3.5e-9)


def test_supply_power_adds_sourced_power():
    print("lock: power of two supplies")
    time = np.linspace(0, 10e-9, 101)
    core = np.full(time.size, -3e-3)
    other = np.where(time < 5e-9, -1e-3, -3e-3)
    assert lock.supply_power(time, [core, other], [1.2, 1.2], 0, 10e-9) == pytest.approx(1.2 * 5e-3, rel=0.005)
    assert lock.supply_power(time, [core, other], [1.2, 1.2], 5e-9, 10e-9) == pytest.approx(1.2 * 6e-3, rel=0.005)
    with pytest.raises(lock.LockError):
        lock.supply_power(time, [core], [1.2, 1.2], 0, 10e-9)


def test_top_instances_ground_vss(tmp_path):
    print("lock: instance list of a top")
    body = "\n".join(f"x{k} a{k} b vss cell{k}  ; note" for k in range(10))
    top = tmp_path / "top.sp"
    top.write_text(f"* Top\n.subckt pll_analog a b vss\n\n* group\n{body}\n.ends pll_analog\n")
    lines = lock.top_instances(top).splitlines()
    assert len(lines) == 10
    assert lines[0] == "x0 a0 b 0 cell0"
    top.write_text("* Top\n.subckt other a b\nx1 a b cell\n.ends\n")
    with pytest.raises(lock.LockError):
        lock.top_instances(top)
    with pytest.raises(FileNotFoundError):
        lock.top_instances(tmp_path / "missing.sp")


def test_lock_point_finds_the_target_on_either_side():
    print("lock: lock point on a cubic, above and below the preset")
    curve = np.array([-1e8, 2e7, 170e6, lock.TARGET - 10e6])
    volts, gain = lock.lock_point(curve, 0.576, 0.2)
    assert np.polyval(curve, volts - 0.576) == pytest.approx(lock.TARGET, rel=1e-12)
    assert volts > 0.576 and gain == pytest.approx(np.polyval(np.polyder(curve), volts - 0.576))
    curve[-1] = lock.TARGET + 20e6
    volts, _ = lock.lock_point(curve, 0.576, 0.2)
    assert volts < 0.576 and np.polyval(curve, volts - 0.576) == pytest.approx(lock.TARGET, rel=1e-12)
    curve[-1] = lock.TARGET + 200e6
    with pytest.raises(lock.LockError):
        lock.lock_point(curve, 0.576, 0.2)


def test_taylor_terms_of_a_cubic():
    print("lock: Taylor terms at an offset")
    curve = np.array([2.0, -3.0, 5.0, 7.0])
    value, first, second, third = lock.taylor(curve, 0.5)
    assert value == pytest.approx(2 * 0.125 - 3 * 0.25 + 5 * 0.5 + 7)
    assert first == pytest.approx(6 * 0.25 - 6 * 0.5 + 5)
    assert second == pytest.approx((12 * 0.5 - 6) / 2)
    assert third == pytest.approx(2.0)


def runt_start_fb():
    """fb with a runt pulse and a long one before it runs in order from 8.6 ns."""
    time = np.linspace(0, 20e-9, 200001)
    fb = np.zeros(time.size)
    for start, stop in [(0.3e-9, 1.0e-9), (3.0e-9, 6.1e-9), (8.6e-9, 11.1e-9), (13.6e-9, 16.1e-9)]:
        fb[(time >= start) & (time < stop)] = 1.2
    return time, fb


def test_first_regular_edge_skips_a_short_start():
    print("lock: first regular fb edge after a short first cycle")
    time, fb = runt_start_fb()
    assert lock.first_regular_edge(time, fb, 0.6) == pytest.approx(8.6e-9, abs=1e-12)
    fb[(time >= 6.1e-9) & (time < 6.2e-9)] = 1.2
    assert lock.first_regular_edge(time, fb, 0.6) == pytest.approx(8.6e-9, abs=1e-12)
    fb[(time >= 6.1e-9) & (time < 6.3e-9)] = 1.2
    assert lock.first_regular_edge(time, fb, 0.6) == pytest.approx(13.6e-9, abs=1e-12)
    with pytest.raises(lock.LockError):
        lock.first_regular_edge(time, np.where(time > 5e-9, 1.2, 0.0), 0.6)


def test_chain_latency_adds_stage_delays():
    print("lock: latency of a three-stage chain, one stage slower than its clock period")
    clock = np.arange(0, 30e-9, 156.25e-12)
    first = clock[::2] + 80e-12
    second = first[::2] + 150e-12
    third = second[::8] + 300e-12
    assert lock.chain_latency([clock, first, second, third], 5e-9) == pytest.approx(530e-12, abs=1e-15)
    slow = second[::8] + 700e-12
    assert lock.chain_latency([clock, first, second, slow], 5e-9) == pytest.approx(930e-12, abs=1e-15)
    assert lock.chain_latency([clock, first], 5e-9) == pytest.approx(80e-12, abs=1e-15)
    with pytest.raises(lock.LockError):
        lock.chain_latency([clock, first, second[second < 4e-9]], 5e-9)


def test_step_capacitance_ignores_ripple():
    print("lock: capacitance from a step with ripple on the current")
    time = np.linspace(0, 20e-9, 400001)
    ripple = 200e-6 * np.sin(2 * np.pi * 12.8e9 * time)
    pulse = np.where((time > 10e-9) & (time < 10.1e-9), -150e-15 * 0.02 / 0.1e-9, 0.0)
    value = lock.step_capacitance(time, ripple + pulse, 10e-9, 0.02, (0.5e-9, 2.0e-9), (2.0e-9, 3.5e-9))
    assert value == pytest.approx(150e-15, rel=0.01)
    assert lock.step_capacitance(time, ripple - pulse, 10e-9, 0.02, (0.5e-9, 2.0e-9),
                                 (2.0e-9, 3.5e-9)) == pytest.approx(-150e-15, rel=0.01)
    with pytest.raises(lock.LockError):
        lock.step_capacitance(time, ripple, 19e-9, 0.02, (0.5e-9, 2.0e-9), (2.0e-9, 3.5e-9))


def settling_response(step, cycles=10):
    """A made-up response that starts at -step and recovers by a tenth of what is left each cycle."""
    return -step * 0.9 ** np.arange(cycles)


def test_drift_of_a_straight_line():
    print("lock: drift of offsets that grow by 0.15 ps a cycle")
    offsets = 3e-12 + 0.15e-12 * np.arange(6)
    assert lock.drift(offsets) == pytest.approx(0.15e-12, rel=1e-9)
    assert lock.drift(offsets[::-1]) == pytest.approx(-0.15e-12, rel=1e-9)
    with pytest.raises(lock.LockError):
        lock.drift(offsets[:2])
    with pytest.raises(lock.LockError):
        lock.drift([1e-12, np.nan, 2e-12])


def test_step_agreement_known_answer():
    print("lock: agreement with a 1 ps miss at one edge of a 20 ps step, on a drifting trend")
    step = 20e-12
    before = 4e-12 + 0.1e-12 * np.arange(6)
    predicted = settling_response(step)
    trend = 4e-12 + 0.1e-12 * np.arange(6, 16)
    after = trend + predicted
    after[3] += 1e-12
    assert lock.step_change(before, after) == pytest.approx(predicted + np.eye(10)[3] * 1e-12, abs=1e-18)
    assert lock.step_agreement(before, after, predicted, step) == pytest.approx(5.0, rel=1e-6)
    after[7] -= 2e-12
    assert lock.step_agreement(before, after, predicted, step) == pytest.approx(10.0, rel=1e-6)


def test_step_agreement_catches_scale_and_sign():
    print("lock: a response twice the model's, and a step of the other sign")
    step = 20e-12
    before = np.full(6, 4e-12)
    predicted = settling_response(step)
    doubled = 4e-12 + 2 * predicted
    assert lock.step_agreement(before, doubled, predicted, step) == pytest.approx(100.0, rel=1e-6)
    swapped = 4e-12 - predicted
    assert lock.step_agreement(before, swapped, predicted, step) == pytest.approx(200.0, rel=1e-6)
    assert lock.step_agreement(before, 4e-12 + predicted, predicted, -step) == pytest.approx(0.0, abs=1e-9)


def test_step_agreement_missing_input_fails():
    print("lock: agreement with too few, unequal, garbled or zero inputs")
    step = 20e-12
    before = np.zeros(6)
    predicted = settling_response(step)
    with pytest.raises(lock.LockError):
        lock.step_agreement(before[:2], predicted, predicted, step)
    with pytest.raises(lock.LockError):
        lock.step_agreement(before, predicted[:9], predicted, step)
    with pytest.raises(lock.LockError):
        lock.step_agreement(before, predicted, [], step)
    with pytest.raises(lock.LockError):
        lock.step_agreement(before, np.where(np.arange(10) == 4, np.nan, predicted), predicted, step)
    with pytest.raises(lock.LockError):
        lock.step_agreement(before, predicted, predicted, 0.0)


def test_crossing_voltage_from_either_side():
    print("lock: lock voltage between and beyond two measured points")
    volts, slope = lock.crossing_voltage([0.60, 0.64], [lock.TARGET - 4e6, lock.TARGET + 2e6])
    assert volts == pytest.approx(0.6266667, abs=1e-6) and slope == pytest.approx(150e6)
    volts, _ = lock.crossing_voltage([0.64, 0.60], [lock.TARGET + 2e6, lock.TARGET - 4e6])
    assert volts == pytest.approx(0.6266667, abs=1e-6)
    volts, slope = lock.crossing_voltage([0.60, 0.62], [lock.TARGET + 6e6, lock.TARGET + 3e6])
    assert volts == pytest.approx(0.64, abs=1e-9) and slope == pytest.approx(-150e6)
    with pytest.raises(lock.LockError):
        lock.crossing_voltage([0.6, 0.6], [lock.TARGET, lock.TARGET + 1e6])
    with pytest.raises(lock.LockError):
        lock.crossing_voltage([0.6], [lock.TARGET])


def test_free_preset_moves_only_the_preset_hold(tmp_path):
    print("lock: preset hold on a net of its own")
    body = "\n".join(f"x{k} a{k} b vss cell{k}" for k in range(9)) + "\nxpreset hold vctl vdd vss vtune_preset"
    body += "\nxpfd ref fb hold up upb dn dnb vdd vss pfd"
    top = tmp_path / "top.sp"
    top.write_text(f"* Top\n.subckt pll_analog a b vss\n{body}\n.ends pll_analog\n")
    lines = lock.free_preset(lock.top_instances(top)).splitlines()
    assert "xpreset preset_hold vctl vdd 0 vtune_preset" in lines
    assert "xpfd ref fb hold up upb dn dnb vdd 0 pfd" in lines
    assert lines[-1] == "vpreset_hold preset_hold 0 0"
    with pytest.raises(lock.LockError):
        lock.free_preset("x0 a b cell0\nxpfd ref fb hold up upb dn dnb vdd 0 pfd")


def test_settle_time_of_a_decaying_error():
    print("lock: settle time of an error that halves each cycle, from either sign")
    times = 5e-9 * np.arange(40)
    offsets = 3e-12 + 500e-12 * 0.5 ** np.arange(40)
    assert lock.settle_time(times, offsets, 5e-12, 20) == pytest.approx(times[6])
    flipped = 3e-12 - 500e-12 * 0.5 ** np.arange(40)
    assert lock.settle_time(times, flipped, 5e-12, 20) == pytest.approx(times[6])
    assert lock.settle_time(times, offsets, 2.5e-12, 20) == pytest.approx(times[7])
    assert lock.settle_time(times, np.full(40, 3e-12), 5e-12, 20) == pytest.approx(0.0)


def test_settle_time_refuses_an_unsettled_run():
    print("lock: a run still settling in its judged cycles, and garbled inputs")
    times = 5e-9 * np.arange(40)
    late = 3e-12 + 500e-12 * 0.9 ** np.arange(40)
    with pytest.raises(lock.LockError):
        lock.settle_time(times, late, 5e-12, 20)
    with pytest.raises(lock.LockError):
        lock.settle_time(times[:-1], late, 5e-12, 20)
    with pytest.raises(lock.LockError):
        lock.settle_time(times, np.where(np.arange(40) == 3, np.nan, late), 5e-12, 20)
    with pytest.raises(lock.LockError):
        lock.settle_time(times[:20], late[:20], 5e-12, 20)


def test_secant_voltage_steps_toward_the_target():
    print("lock: secant step from a slow and a fast point, and its reach")
    slow = lock.secant_voltage(0.50, lock.TARGET - 3.5e6, 175e6, 0.1)
    assert slow == pytest.approx(0.52, abs=1e-12)
    fast = lock.secant_voltage(0.50, lock.TARGET + 3.5e6, 175e6, 0.1)
    assert fast == pytest.approx(0.48, abs=1e-12)
    assert lock.secant_voltage(0.50, lock.TARGET - 3.5e6, 175e6, 0.01) == pytest.approx(0.51, abs=1e-12)
    assert lock.secant_voltage(0.50, lock.TARGET - 3.5e6, 350e6, 0.1) == pytest.approx(0.51, abs=1e-12)


def test_secant_voltage_refuses_a_bad_gain_or_point():
    print("lock: secant step with a zero or negative gain, or a missing frequency")
    for gain, frequency in [(0.0, lock.TARGET), (-175e6, lock.TARGET), (175e6, np.nan)]:
        with pytest.raises(lock.LockError):
            lock.secant_voltage(0.5, frequency, gain, 0.1)


def test_retune_voltage_raises_c1_when_fb_lags():
    print("lock: retune of a drift of +0.35 and -0.35 ps a cycle")
    up = lock.retune_voltage(0.52, 0.35e-12, 175e6)
    assert up == pytest.approx(0.52 + 0.35e-12 * 1.28e18 / 175e6, abs=1e-12)
    assert up - 0.52 == pytest.approx(2.56e-3, rel=1e-9)
    assert lock.retune_voltage(0.52, -0.35e-12, 175e6) == pytest.approx(0.52 - 2.56e-3, abs=1e-12)
    assert lock.retune_voltage(0.52, 0.35e-12, 350e6) - 0.52 == pytest.approx(1.28e-3, rel=1e-9)
    with pytest.raises(lock.LockError):
        lock.retune_voltage(0.52, 0.35e-12, 0.0)
    with pytest.raises(lock.LockError):
        lock.retune_voltage(0.52, np.nan, 175e6)


def test_lift_reads_vctl_over_c1_before_the_edge():
    print("lock: lift of a vctl that sits 4 mV over C1 before the edge and 9 mV after it")
    time = np.linspace(0, 6e-9, 6001)
    zero = np.full(time.size, 0.52)
    vctl = zero + np.where(time < 4e-9, 4e-3, 9e-3)
    assert lock.lift(time, vctl, zero, 0.0117, 4.5e-9) == pytest.approx(0.0157, abs=1e-5)
    assert lock.lift(time, zero, vctl, 0.0117, 4.5e-9) == pytest.approx(0.0077, abs=1e-5)
    assert lock.lift(time, vctl, zero, 0.0, 5e-9) == pytest.approx(0.0065, abs=1e-5)
    with pytest.raises(waves.WaveformError):
        lock.lift(time, vctl, zero, 0.0, 1e-9)
    with pytest.raises(waves.WaveformError):
        lock.lift(time, vctl[:-1], zero[:-1], 0.0, 7e-9)
    with pytest.raises(lock.LockError):
        lock.lift(time, vctl, zero, np.nan, 4.5e-9)


def test_in_order_past_needs_the_regular_edge_and_the_time_after_it():
    print("lock: a held run may end once fb has run in order long enough")
    time, fb = runt_start_fb()
    assert lock.in_order_past(time, fb, 0.6, 5e-9)
    assert lock.in_order_past(time, fb, 0.6, 11.3e-9)
    assert not lock.in_order_past(time, fb, 0.6, 11.5e-9)
    early = time < 8e-9
    assert not lock.in_order_past(time[early], fb[early], 0.6, 0.0)
    assert not lock.in_order_past(time, np.zeros(time.size), 0.6, 0.0)


def test_tail_slope_reads_only_the_last_cycles():
    print("lock: slope of the last 20 of 60 offsets, a decay before them and a -0.05 ps a cycle line in them")
    early = 40e-12 * np.exp(-np.arange(40) / 20.0)
    tail = 3e-12 - 0.05e-12 * np.arange(20)
    offsets = np.concatenate([early, tail])
    assert lock.tail_slope(offsets, 20) == pytest.approx(-0.05e-12, rel=1e-9)
    assert lock.tail_slope(-offsets, 20) == pytest.approx(0.05e-12, rel=1e-9)
    assert lock.tail_slope(offsets, 40) < -0.1e-12


def test_tail_slope_refuses_short_or_garbled_offsets():
    print("lock: slope of too few or unreadable offsets")
    with pytest.raises(lock.LockError):
        lock.tail_slope(np.zeros(10), 20)
    with pytest.raises(lock.LockError):
        lock.tail_slope(np.where(np.arange(30) == 25, np.nan, 1e-12), 20)
    with pytest.raises(lock.LockError):
        lock.tail_slope(np.zeros(30), 2)
