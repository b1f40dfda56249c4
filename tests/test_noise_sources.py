"""Noise source arithmetic tests"""

import numpy as np
import pytest

from centerstrobe import noise, spice

PERIOD = 156.25e-12


def sine_tank(cycles=12, samples=200):
    time = np.arange(cycles * samples) * PERIOD / samples
    swing = 0.5 * np.sin(2 * np.pi * time / PERIOD)
    return time, 0.6 + swing, 0.6 - swing


def test_levels_start_at_the_rising_crossing():
    print("noise sources: tank levels over a sine cycle")
    time, plus, minus = sine_tank()
    phases, levels = noise.cycle_levels(time, plus, minus, 8)
    assert phases[2] == pytest.approx(0.25)
    assert levels[0, 0] == pytest.approx(0.6, abs=2e-3)
    assert levels[0, 2] == pytest.approx(1.1, abs=2e-3)
    assert levels[1, 2] == pytest.approx(0.1, abs=2e-3)
    assert levels[0, 6] == pytest.approx(0.1, abs=2e-3)


def test_levels_need_enough_cycles():
    print("noise sources: two cycles are too few")
    time, plus, minus = sine_tank(cycles=2)
    with pytest.raises(noise.NoiseError):
        noise.cycle_levels(time, plus, minus, 8)


def write_table(path, time, plus, minus):
    rows = "\n".join(f"{t:.6e} {p:.6f} {m:.6f}" for t, p, m in zip(time, plus, minus))
    path.write_text("time v(tank_p) v(tank_n)\n" + rows + "\n")


def test_quiet_stretch_ends_before_the_first_kick(tmp_path):
    print("noise sources: tank levels from a run's stretch before a kick")
    time, plus, minus = sine_tank(cycles=24)
    before = 12 * PERIOD
    shift = np.where(time > before, 0.3, 0.0)
    plus, minus = plus + shift, minus + shift
    write_table(tmp_path / "kicks.txt", time, plus, minus)
    stretch = noise.quiet_stretch(tmp_path / "kicks.txt", before)
    assert stretch[0][-1] < before
    _, levels = noise.cycle_levels(*stretch, 8)
    assert levels[0, 2] == pytest.approx(1.1, abs=2e-3)
    assert levels[0, 6] == pytest.approx(0.1, abs=2e-3)
    _, late = noise.cycle_levels(time, plus, minus, 8)
    assert late[0, 2] == pytest.approx(1.4, abs=2e-3)


def test_quiet_stretch_needs_its_table_and_enough_cycles(tmp_path):
    print("noise sources: a missing table, and a kick after two cycles")
    with pytest.raises(spice.SimulationError):
        noise.quiet_stretch(tmp_path / "kicks.txt", 1e-9)
    write_table(tmp_path / "kicks.txt", *sine_tank())
    with pytest.raises(noise.NoiseError):
        noise.cycle_levels(*noise.quiet_stretch(tmp_path / "kicks.txt", 2 * PERIOD), 8)


def test_device_names_drop_generator_components():
    print("noise sources: device vectors from display")
    display = "\n".join([
        "    onoise_spectrum     : voltage-density, real, 8 long",
        "    onoise_n.xcore.xnp.nsg13_lv_nmos: voltage-density, real, 8 long",
        "    onoise_n.xcore.xnp.nsg13_lv_nmos_idid: voltage-density, real, 8 long",
        "    onoise_n.xcore.xnp.nsg13_lv_nmos_flicker: voltage-density, real, 8 long",
        "    onoise_n.xbias.xdegen.nr1: voltage-density, real, 8 long",
        "    onoise_n.xbias.xdegen.nr1_body 1/f noise: voltage-density, real, 8 long",
        "    onoise_r.xcoil.rseries: voltage-density, real, 8 long",
    ])
    assert noise.device_names(display) == ["n.xbias.xdegen.nr1", "n.xcore.xnp.nsg13_lv_nmos", "r.xcoil.rseries"]


def test_no_device_names_fail():
    print("noise sources: a display with no devices")
    with pytest.raises(noise.NoiseError):
        noise.device_names("    onoise_spectrum     : voltage-density, real, 8 long")


def test_bias_devices_are_told_apart():
    print("noise sources: bias and tail against the oscillator's own devices")
    names = ["n.xbias.xdiode.nsg13_lv_nmos", "n.xcore.xtail.nsg13_lv_pmos", "n.xcore.xnp.nsg13_lv_nmos",
             "n.xcore.xrgate_p.nr1", "n.xcp.xup_source.nsg13_lv_pmos", "n.xvco_diode.nsg13_lv_pmos"]
    rows = np.array([[1.0], [2.0], [4.0], [8.0], [16.0], [32.0]])
    own, bias = noise.split(names, rows)
    assert own[0] == 28.0
    assert bias[0] == 35.0


def single_device(isf_plus, isf_minus, side, level, points):
    """Carrier and baseband arrays of one device with a constant current into one side."""
    zero = np.zeros((points, 1))
    square = np.full((points, 1), level)
    plus, minus = (square, zero) if side == "plus" else (zero, square)
    carrier = (plus, minus, zero)
    baseband = (plus[..., None], minus[..., None], zero[..., None])
    white, slow = noise.frequency_noise(isf_plus, isf_minus, carrier, baseband)
    return white[0] + slow[0, 0]


def test_white_noise_takes_the_mean_square_sensitivity():
    print("noise sources: white current into one tank node")
    phases = np.arange(12) / 12
    isf_plus = 3e12 * np.cos(2 * np.pi * phases)
    isf_minus = -isf_plus
    result = single_device(isf_plus, isf_minus, "plus", 1e-22, 12)
    assert result == pytest.approx(0.5 * 9e24 * 1e-22, rel=1e-9)


def test_baseband_noise_takes_the_mean_sensitivity_of_its_own_side():
    print("noise sources: flicker through the sensitivity's mean, each side in turn")
    phases = np.arange(12) / 12
    isf_plus = np.full(12, 2e11)
    isf_minus = np.full(12, 5e11)
    for side, mean in (("plus", 2e11), ("minus", 5e11)):
        result = single_device(isf_plus, isf_minus, side, 1e-22, 12)
        assert result == pytest.approx(mean ** 2 * 1e-22 * 2, rel=1e-9)


def test_opposite_currents_cancel_in_a_symmetric_tank():
    print("noise sources: a current through both nodes in opposite senses")
    phases = np.arange(12) / 12
    isf_plus = 1e12 * np.cos(2 * np.pi * phases) + 1e11
    isf_minus = 1e12 * np.cos(2 * np.pi * (phases + 0.5)) + 1e11
    level = np.full((12, 1), 1e-22)
    product = -level
    carrier = (level, level, product)
    baseband = (level[..., None], level[..., None], product[..., None])
    white, slow = noise.frequency_noise(isf_plus, isf_minus, carrier, baseband)
    assert white[0] == pytest.approx(np.mean((isf_plus - isf_minus) ** 2) * 1e-22, rel=1e-9)
    assert slow[0, 0] == pytest.approx(0.0, abs=1e-9 * white[0])


def test_static_sensitivity_replaces_the_mean_for_common_current():
    print("noise sources: slow tail current, with and without the static sensitivity")
    phases = np.arange(12) / 12
    isf_plus = 1e12 * np.cos(2 * np.pi * phases) - 2e10
    isf_minus = 1e12 * np.cos(2 * np.pi * (phases + 0.5)) - 2e10
    level = np.full((12, 1), 1e-22)
    carrier = (level, level, level)
    baseband = (level[..., None], level[..., None], level[..., None])
    kicks = noise.frequency_noise(isf_plus, isf_minus, carrier, baseband)[1][0, 0]
    static = noise.frequency_noise(isf_plus, isf_minus, carrier, baseband, static=-9e10)[1][0, 0]
    assert kicks == pytest.approx((2e10 * 2e-11) ** 2, rel=1e-9)
    assert static == pytest.approx((9e10 * 2e-11) ** 2, rel=1e-9)


def test_signed_sides_recover_opposite_signs():
    print("noise sources: signs of the two sides from three magnitudes")
    x = np.array([[[2.0]], [[3.0]]])
    y = np.array([[[-1.0]], [[0.5]]])
    plus, minus = x ** 2, y ** 2
    product = noise.side_products(plus, minus, (x - y) ** 2)
    found_x, found_y = noise.signed_sides(plus, minus, product)
    assert np.allclose(found_x, x) and np.allclose(found_y, y)


def test_gated_white_noise_scales_with_the_duty():
    print("noise sources: white pump noise on for 7% of each period")
    frequency = np.logspace(3, 11, 161)
    white = np.full(frequency.shape, 1e-24)
    result = noise.gated(frequency, white, 0.07, 200e6)
    assert result[0] == pytest.approx(0.07 * 1e-24, rel=0.05)


def test_gated_flicker_noise_scales_with_the_duty_squared():
    print("noise sources: slow pump noise on for 7% of each period")
    frequency = np.logspace(3, 11, 161)
    slow = 1e-24 * 1e3 / frequency
    result = noise.gated(frequency, slow, 0.07, 200e6)
    assert result[0] == pytest.approx(0.07 ** 2 * 1e-24, rel=0.01)


def test_edge_jitter_follows_kt_over_c_and_the_slope():
    print("noise sources: one gate transition")

    class Corner:
        temp = 27.0
        vdd = 1.2

    kelvin = 300.15
    expected = np.sqrt(noise.EXCESS_NOISE * noise.BOLTZMANN * kelvin / noise.NODE_CAPACITANCE) / (0.96 / 30e-12)
    assert noise.edge_jitter(Corner, 30e-12) == pytest.approx(expected, rel=1e-9)
    assert noise.edge_jitter(Corner, 60e-12) == pytest.approx(2 * expected, rel=1e-9)


def test_sources_refuse_a_garbled_spectrum():
    print("noise sources: negative and wrongly sized spectra")
    grid = np.logspace(3, 9, 61)
    sources = noise.NoiseSources(grid, {"pump": {"pump": -np.ones(61)}, "bias": {"vco": np.ones(10)}}, 1.6e-20)
    with pytest.raises(noise.NoiseError):
        sources.psd("pump", "pump", np.array([1e6]))
    with pytest.raises(noise.NoiseError):
        sources.psd("bias", "vco", np.array([1e6]))
    with pytest.raises(noise.NoiseError):
        sources.psd("oscillator", "vco", np.array([1e6]))


def test_sources_interpolate_on_log_scales():
    print("noise sources: a 1/f^2 spectrum between grid points")
    grid = np.logspace(3, 9, 61)
    sources = noise.NoiseSources(grid, {"oscillator": {"vco": 1.0 / grid ** 2}}, 1.6e-20)
    assert sources.psd("oscillator", "vco", np.array([3.3e5]))[0] == pytest.approx(1 / 3.3e5 ** 2, rel=1e-9)


def test_sources_refuse_block_runs_without_what_they_need():
    print("noise sources: block runs with no fb rise time, and a kick run with no tank")

    class Kicks:
        ppv = {"vtune": None}
        frequency = 6.4e9

    cycle = sine_tank()
    with pytest.raises(noise.NoiseError, match="rise"):
        noise.sources(None, dict(band=8, vlock=0.6, gain=170e6), Kicks, cycle)
    with pytest.raises(noise.NoiseError, match="tank"):
        noise.sources(None, dict(band=8, vlock=0.6, gain=170e6, rise=30e-12), Kicks, cycle)


def test_the_log_interpolation_reads_a_power_law_and_refuses_a_short_sweep():
    print("noise: 1/f^2 on the core's sweep, and a sweep that stops short of 1 GHz")
    frequency = np.logspace(3, 9, 31)
    values = 1e6 / frequency ** 2
    found = noise.loglog(frequency, values, noise.OFFSETS)
    assert found == pytest.approx(1e6 / noise.OFFSETS ** 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.loglog(frequency[:-1], values[:-1], noise.OFFSETS)
    with pytest.raises(noise.NoiseError):
        noise.loglog(frequency[1:], values[1:], noise.OFFSETS)


def test_the_core_sweep_ends_at_the_highest_offset_and_the_pump_sweep_beyond():
    print(f"noise: core sweep {noise.CORE_BASEBAND}, pump sweep {noise.BASEBAND}")
    assert float(noise.CORE_BASEBAND.split()[-1]) == pytest.approx(noise.OFFSETS[-1])
    assert float(noise.BASEBAND.split()[-1]) >= 10 * noise.OFFSETS[-1]
