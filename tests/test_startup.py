"""Start-up measurement tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from centerstrobe import startup

CORNER = SimpleNamespace(name="typical", vdd=1.2)
FREQUENCY = 6.4e9
ENABLE = 20e-9


def waves(cycles, delay=30e-9, tau=5e-9, bias_tau=8e-9, amplitude=1.0, creep=0.0):
    """Columns of a start whose swing grows from delay after en, with time constant tau."""
    time = np.arange(0, ENABLE + cycles / FREQUENCY, 1 / (FREQUENCY * 50))
    after = np.clip(time - ENABLE, 0, None)
    enable = 0.6 * (1 + np.tanh((time - ENABLE) / 10e-12))
    grown = np.clip(time - ENABLE - delay, 0, None)
    envelope = amplitude * (1 - np.exp(-grown / tau)) + 1e-3 * amplitude
    swing = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    bias = 10e-6 * (1 - np.exp(-after / bias_tau)) * (1 + creep * after / 100e-9)
    columns = {"time": time, "v(tank_p)": 0.6 + swing / 2, "v(tank_n)": 0.6 - swing / 2, "v(en)": enable}
    for name in startup.CURRENTS:
        columns[name] = bias
    return columns


def test_start_time_of_a_known_envelope():
    print("startup: swing from 30 ns after en with a 5 ns time constant")
    figures = startup.measure(CORNER, waves(1152))
    assert figures["start_us"] * 1e3 == pytest.approx(30 + 5 * np.log(10), abs=0.3)
    assert figures["bias_start_us"] * 1e3 == pytest.approx(8 * np.log(10), abs=0.3)
    assert figures["swing_v"] == pytest.approx(1.0, rel=0.01)
    assert figures["frequency_ghz"] == pytest.approx(6.4, rel=1e-4)


def test_later_start_reads_later():
    print("startup: the same start 60 ns later")
    early = startup.measure(CORNER, waves(1152))
    late = startup.measure(CORNER, waves(1152, delay=90e-9))
    assert late["start_us"] - early["start_us"] == pytest.approx(0.06, abs=0.001)


def test_swing_below_the_least_fails():
    print("startup: a tank that never grows")
    with pytest.raises(startup.StartError):
        startup.measure(CORNER, waves(1152, amplitude=0.05))


def test_creeping_bias_is_not_settled():
    print("startup: a bias that still rises 20% a 100 ns")
    with pytest.raises(startup.Unsettled):
        startup.measure(CORNER, waves(1152, creep=0.2))


def test_start_inside_the_proof_is_not_settled():
    print("startup: a start that ends within the last cycles")
    with pytest.raises(startup.Unsettled):
        startup.measure(CORNER, waves(640, delay=80e-9))


def test_enable_that_never_rises_fails():
    print("startup: en held low")
    columns = waves(1152)
    columns["v(en)"] = np.zeros_like(columns["time"])
    with pytest.raises(startup.StartError):
        startup.measure(CORNER, columns)


def test_run_is_lengthened_until_settled(monkeypatch):
    print("startup: a slow start that needs the second run length")
    lengths = []

    def simulate(corner, cycles, check=None):
        lengths.append(cycles)
        return waves(cycles, delay=150e-9, tau=20e-9)

    monkeypatch.setattr(startup, "simulate", simulate)
    figures = startup.start(CORNER)
    assert lengths == list(startup.RUN_CYCLES[:2])
    assert figures["run_cycles"] == startup.RUN_CYCLES[1]


def test_start_that_never_settles_fails(monkeypatch):
    print("startup: a tank that never grows in any run length")
    monkeypatch.setattr(startup, "simulate", lambda corner, cycles, check=None: waves(cycles, amplitude=0.05))
    with pytest.raises(startup.StartError):
        startup.start(CORNER)


def test_the_check_knows_a_settled_start_from_an_unsettled_one():
    print("startup: check at 640 cycles of a settled start, a creeping bias and a dead tank")
    assert startup.settled(CORNER, waves(startup.CHECK_CYCLES))
    assert not startup.settled(CORNER, waves(640, creep=0.2))
    assert not startup.settled(CORNER, waves(640, amplitude=0.05))
    assert not startup.settled(CORNER, waves(640, delay=80e-9))


@pytest.mark.parametrize("check", [startup.CHECK_CYCLES, startup.BENCH_CHECK_CYCLES])
def test_a_start_settled_at_the_check_ends_there(monkeypatch, check):
    print(f"startup: the first run stops at a check of {check} cycles once settled")
    calls = []

    def simulate(corner, cycles, check=None):
        calls.append((cycles, check))
        return waves(check if check and startup.settled(corner, waves(check)) else cycles)

    monkeypatch.setattr(startup, "simulate", simulate)
    full = startup.measure(CORNER, waves(1152))
    figures = startup.start(CORNER, check=check)
    assert calls == [(1152, check)]
    assert figures["run_cycles"] == check
    assert figures["start_us"] == pytest.approx(full["start_us"], abs=0.3e-3)


def test_a_start_unsettled_at_the_check_runs_to_its_end(monkeypatch):
    print("startup: a late start runs on past the check")

    def simulate(corner, cycles, check=None):
        return waves(check if check and startup.settled(corner, waves(check, delay=80e-9)) else cycles, delay=80e-9)

    monkeypatch.setattr(startup, "simulate", simulate)
    figures = startup.start(CORNER, check=startup.CHECK_CYCLES)
    assert figures["run_cycles"] == 1152
    assert figures["start_us"] * 1e3 == pytest.approx(80 + 5 * np.log(10), abs=0.3)


def test_the_checked_run_pauses_at_the_check(monkeypatch, tmp_path):
    print("startup: the pause lies 640 cycles after en and goes on only while unsettled")
    seen = {}

    def paused_run(corner, name, body, analysis, path, saves, pause, finish):
        seen.update(pause=pause, analysis=analysis, body=body)
        seen["settled"] = finish(waves(640))
        seen["creeping"] = finish(waves(640, creep=0.2))
        return False, ""

    monkeypatch.setattr(startup.spice, "paused_run", paused_run)
    monkeypatch.setattr(startup.spice, "table", lambda path, names: waves(640))
    corner = SimpleNamespace(name="typical", vdd=1.2, folder=tmp_path)
    startup.simulate(corner, 1152, check=640)
    assert seen["pause"] == pytest.approx(ENABLE + 640 / 6.4e9)
    assert f"{ENABLE + 1152 / 6.4e9:.6e}" in seen["analysis"]
    assert ".control" not in seen["body"]
    assert seen["settled"] is False and seen["creeping"] is True


def test_the_bench_check_lies_after_the_model_check_and_before_the_first_run_length():
    print("startup: the bench's own check lies after the model's, inside the first run")
    assert startup.CHECK_CYCLES < startup.BENCH_CHECK_CYCLES < startup.RUN_CYCLES[0]
