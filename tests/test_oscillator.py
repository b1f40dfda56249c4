# Oscillator bench and measurement tests

import numpy as np
import pytest

from centerstrobe import oscillator


def tank(frequency, plus_swing=1.0, minus_swing=1.0, stop=10e-9, samples=60001):
    """Two antiphase sines around 0.5 V with the given peak-to-peak swings."""
    time = np.linspace(0, stop, samples)
    wave = np.sin(2 * np.pi * frequency * time + 0.3)
    return time, 0.5 + plus_swing / 2 * wave, 0.5 - minus_swing / 2 * wave


def test_netlist_sets_each_band_bit():
    text = oscillator.netlist(5, oscillator.tune_source(0.48))
    assert "vband0 band_drive0 0 {vdd}" in text
    assert "vband1 band_drive1 0 0" in text
    assert "vband2 band_drive2 0 {vdd}" in text
    assert "vband3 band_drive3 0 0" in text
    assert "vtune_source vtune_drive 0 dc 0.48" in text
    assert ".ic v(tank_p)" in text
    assert ".nodeset v(xcore.replica_bias)=1.1" in text
    assert ".ic" not in oscillator.netlist(10, oscillator.tune_source(0.3), kick=False)
    assert ".nodeset" not in oscillator.netlist(10, oscillator.tune_source(0.3), kick=False)


def test_netlist_rejects_bad_band_and_missing_tune():
    for band in (-1, 16, 2.0, "3"):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.netlist(band, oscillator.tune_source(0.5))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.netlist(3, "  ")


def test_oscillation_reads_frequency_and_smaller_swing():
    time, plus, minus = tank(6.4e9, 1.0, 0.6)
    frequency, swing = oscillator.oscillation(time, plus, minus, 2e-9, 9e-9)
    assert frequency == pytest.approx(6.4e9, rel=1e-5)
    assert swing == pytest.approx(0.6, rel=1e-3)
    _, swing = oscillator.oscillation(time, minus, plus, 2e-9, 9e-9)
    assert swing == pytest.approx(0.6, rel=1e-3)
    time, plus, minus = tank(3.2e9)
    frequency, swing = oscillator.oscillation(time, plus, minus, 2e-9, 9e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-5)
    assert swing == pytest.approx(1.0, rel=1e-3)


def test_oscillation_fails_without_oscillation_or_window():
    time, plus, minus = tank(6.4e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.oscillation(time, plus, minus, 9e-9, 12e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.oscillation(time, plus, minus, 5e-9, 5e-9)
    flat = np.full(time.size, 0.5)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.oscillation(time, flat, flat, 2e-9, 9e-9)
    plus[100] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.oscillation(time, plus, minus, 2e-9, 9e-9)


def test_band_overlaps_use_the_narrower_band():
    low = [6.00, 5.95, 5.90]
    high = [6.10, 6.05, 5.96]
    shares = oscillator.band_overlaps(low, high)
    assert shares == pytest.approx([0.5, (5.96 - 5.95) / 0.06])
    wide_first = oscillator.band_overlaps([6.00, 5.97], [6.20, 6.02])
    wide_second = oscillator.band_overlaps([6.10, 5.90], [6.15, 6.12])
    assert wide_first == pytest.approx([0.4])
    assert wide_second == pytest.approx([0.4])
    assert oscillator.band_overlaps([6.1, 5.9], [6.2, 6.0])[0] == pytest.approx(-1.0)


def test_band_overlaps_reject_misordered_or_garbled_bands():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_overlaps([5.95, 6.00], [6.05, 6.10])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_overlaps([6.0, 5.9], [6.1])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_overlaps([6.0, np.nan], [6.1, 6.0])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_overlaps([6.1, 5.9], [6.0, 6.0])


def test_transition_times_tell_rise_from_fall():
    period, rise, fall = 156e-12, 20e-12, 30e-12
    time = np.linspace(0, 3e-9, 300001)
    phase = np.mod(time, period)
    value = 1.2 * (np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / fall, 0, 1))
    rising, falling = oscillator.transition_times(time, value, 1.2, 0.5e-9, 2.5e-9)
    assert rising == pytest.approx(0.8 * rise, rel=1e-3)
    assert falling == pytest.approx(0.8 * fall, rel=1e-3)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.transition_times(time, 0.5 * value, 1.2, 0.5e-9, 2.5e-9)


def test_input_capacitance_ignores_ripple_and_leakage():
    time = np.linspace(0, 20e-9, 200001)
    for capacitance, volts in ((200e-15, 0.11), (100e-15, 0.11), (150e-15, -0.11)):
        ramp = (time >= 10e-9) & (time < 10.02e-9)
        current = np.where(ramp, capacitance * volts / 20e-12, 0.0)
        current += 1e-3 * np.sin(2 * np.pi * 12.8e9 * time + 0.7) + 1e-9
        measured = oscillator.input_capacitance(time, current, 10e-9, 3e-9, 5e-9, volts)
        assert measured == pytest.approx(capacitance, rel=0.02)


def test_input_capacitance_fails_on_bad_step_or_window():
    time = np.linspace(0, 20e-9, 2001)
    current = np.zeros(time.size)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.input_capacitance(time, current, 10e-9, 3e-9, 5e-9, 0.0)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.input_capacitance(time, current, 10e-9, 3e-9, 9e-9, 0.1)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.input_capacitance(time, current[:-1], 10e-9, 3e-9, 5e-9, 0.1)


def test_netlist_starts_from_given_voltages():
    print("oscillator: settled start in place of the kick")
    text = oscillator.netlist(8, oscillator.tune_source(0.5), start={"tank_p": 0.572, "xcore.tail": 1.0475})
    assert ".ic v(tank_p)=0.57200 v(xcore.tail)=1.04750" in text
    assert "0.55" not in text


def kicked_tank(stop=10e-9, samples=80001):
    """Tank of 1 V differential peak at 6.4 GHz, and two nodes that follow it in quadrature."""
    time = np.linspace(0, stop, samples)
    phase = 2 * np.pi * 6.4e9 * time + 0.3
    columns = {"v(tank_p)": 0.5 + 0.5 * np.sin(phase), "v(tank_n)": 0.5 - 0.5 * np.sin(phase),
               "v(xcore.gate_p)": 1.0 + 0.2 * np.cos(phase), "v(xcore.gate_n)": 1.0 + 0.2 * np.sin(phase)}
    for name in oscillator.start_saves(False):
        columns.setdefault(name, np.full(time.size, 0.6))
    return time, columns


def test_sample_start_reads_the_falling_kick_level():
    print("oscillator: node voltages at the kick's phase")
    time, columns = kicked_tank()
    found = oscillator.sample_start(time, columns, 8, 4e-9, 10e-9)
    assert found.band == 8
    assert found.values["tank_p"] == pytest.approx(0.55, abs=1e-4)
    assert found.values["tank_n"] == pytest.approx(0.45, abs=1e-4)
    # falling through 0.1 of the peak, so the quadrature node lies below its mean, not above
    assert found.values["xcore.gate_p"] == pytest.approx(1.0 - 0.2 * np.sqrt(0.99), abs=1e-4)
    assert found.values["xcore.gate_n"] == pytest.approx(1.02, abs=1e-4)


def test_sample_start_fails_on_missing_or_garbled_runs():
    print("oscillator: a run that gives no settled start")
    time, columns = kicked_tank()
    with pytest.raises(oscillator.OscillatorError):
        oscillator.sample_start(time, {"v(tank_p)": columns["v(tank_p)"]}, 8, 4e-9, 10e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.sample_start(time, columns, 8, 4e-9, 12e-9)
    flat = dict(columns, **{"v(tank_p)": np.full(time.size, 0.5), "v(tank_n)": np.full(time.size, 0.5)})
    with pytest.raises(oscillator.OscillatorError):
        oscillator.sample_start(time, flat, 8, 4e-9, 10e-9)
    garbled = dict(columns, **{"v(xcore.gate_p)": np.where(time > 5e-9, np.nan, 1.0)})
    with pytest.raises(oscillator.OscillatorError):
        oscillator.sample_start(time, garbled, 8, 4e-9, 10e-9)


def test_start_keeps_plates_of_equal_bits_only():
    print("oscillator: bank plates across bands")
    start = oscillator.Start(8, {"tank_p": 0.57, "xbank.plate_p0": 1.22, "xbank.plate_n3": 0.008, "vtune": 0.5})
    assert start.for_band(9) == {"tank_p": 0.57, "xbank.plate_n3": 0.008, "vtune": 0.5}
    assert start.for_band(12, tune_node=False) == {"tank_p": 0.57, "xbank.plate_p0": 1.22, "xbank.plate_n3": 0.008}
    assert "xbank.plate_n3" not in start.for_band(7)


def test_referred_frequency_follows_the_trapezoidal_shift():
    print("oscillator: 6.4 GHz at 3 ps referred to 2 ps, and back")
    shift = 6.4e9 * (2 * np.pi * 6.4e9) ** 2 * 5e-24 / 12
    assert oscillator.referred(6.4e9, 3e-12, 2e-12) - 6.4e9 == pytest.approx(shift, rel=1e-9)
    assert 4.2e6 < shift < 4.4e6
    assert oscillator.referred(6.4e9, 2e-12, 3e-12) < 6.4e9
    assert oscillator.referred(6.4e9, 2e-12, 2e-12) == 6.4e9
    for step in (0.0, -3e-12):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.referred(6.4e9, step)


def test_divider_load_stands_in_for_the_divider():
    print("oscillator: divider or its load on clk_div")
    text = oscillator.netlist(7, oscillator.tune_source(0.48))
    assert "xdivider clk_div div_q div_qb vdd 0 tspc_div2" in text
    assert "cdivider_load" not in text
    loaded = oscillator.netlist(7, oscillator.tune_source(0.48), load=5.6e-15)
    assert "tspc_div2" not in loaded.split(";")[0]
    assert "cdivider_load clk_div 0 5.60f" in loaded
    assert "xdivider" not in loaded
    for load in (0.0, -5e-15, 1e-12):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.netlist(7, oscillator.tune_source(0.48), load=load)


def test_divider_load_is_known_by_process():
    print("oscillator: divider load by process, none for another")

    class Corner:
        process = "ss"

    assert oscillator.divider_load(Corner()) == pytest.approx(5.2e-15)
    Corner.process = "ff"
    assert oscillator.divider_load(Corner()) == pytest.approx(6.0e-15)
    Corner.process = "nokit"
    assert oscillator.divider_load(Corner()) is None


def test_effective_step_weighs_each_step_by_its_time():
    print("oscillator: effective step of even, mixed and garbled time points")
    even = np.arange(0, 101) * 3e-12
    assert oscillator.effective_step(even, 0, 300e-12) == pytest.approx(3e-12)
    mixed = np.concatenate([np.arange(0, 51) * 4e-12, 200e-12 + np.arange(1, 101) * 2e-12])
    assert oscillator.effective_step(mixed, 0, 400e-12) == pytest.approx(np.sqrt(12e-24))
    assert oscillator.effective_step(mixed, 0, 200e-12) == pytest.approx(4e-12)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.effective_step(even[::-1], 0, 300e-12)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.effective_step(even, 400e-12, 500e-12)
