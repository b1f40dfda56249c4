"""Block run helper tests"""

import subprocess
import sys

import numpy as np
import pytest

from centerstrobe import blocks, oscillator, spice


def test_stopwatch_counts_the_cpu_of_finished_runs():
    print("blocks: CPU time of a child process")
    clock = blocks.Stopwatch()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    used = clock.cpu()
    assert 0.25 < used < 5


def test_stopwatch_starts_from_zero():
    print("blocks: a fresh stopwatch")
    assert 0 <= blocks.Stopwatch().cpu() < 0.1


def test_filter_drive_holds_vctl_behind_the_filter():
    print("blocks: tune drive through the loop filter")
    lines = blocks.filter_drive(0.5761234).splitlines()
    assert lines == ["vtune_drive vctl 0 0.576123", "xfilter vctl vtune 0 loop_filter"]


def test_tune_path_reads_dc_drives_only():
    print("blocks: tune paths of a settled start")
    assert blocks.tune_path(blocks.filter_drive(0.5761234)) == ("filter", 0.576123)
    assert blocks.tune_path("vtune_drive vtune 0 0.610000") == ("pin", 0.61)
    assert blocks.tune_path("vtune_drive vtune 0 pwl(0 0.5 1n 0.52)") is None
    assert blocks.tune_path("vtune_drive vctl 0 0.5") is None


def starts(levels):
    known = blocks.Starts()
    for level, value in levels:
        known.record("key", level, oscillator.Start(8, {"xcore.tail": value, "xbank.plate_p0": 1.2}))
    return known


def test_starts_reuse_a_level_only():
    print("blocks: settled starts at a level run before, for any band")
    for order in ([(0.4, 1.0), (0.6, 2.0)], [(0.6, 2.0), (0.4, 1.0)]):
        known = starts(order)
        assert known.estimate("key", 0.4, 8)["xcore.tail"] == pytest.approx(1.0)
        assert known.estimate("key", 0.6, 12)["xcore.tail"] == pytest.approx(2.0)
        assert known.estimate("key", 0.5, 8) is None
        assert known.estimate("key", 0.65, 8) is None
        assert "xbank.plate_p0" not in known.estimate("key", 0.4, 9)


def test_starts_keep_the_first_run_and_refuse_other_keys():
    print("blocks: the first settled run of a level stands")
    known = starts([(0.4, 1.0), (0.4, 3.0)])
    assert known.estimate("key", 0.4, 8)["xcore.tail"] == pytest.approx(1.0)
    assert known.estimate("other", 0.4, 8) is None
    assert blocks.Starts().estimate("key", 0.4, 8) is None


class FakeCorner:
    name, vdd, temp, folder = "typical", 1.2, 27.0, "nowhere"


def fake_runs(monkeypatch, short_hz, full_hz):
    """tank_run with its simulator runs replaced: frequency by whether the run starts settled."""
    made = []

    def settled_run(corner, name, band, tune, supply, saves, found, start):
        made.append((name, start is not None))
        data = {"time": np.array([0.0, 6e-9])}
        return (short_hz if start else full_hz), 1.0, data

    monkeypatch.setattr(blocks, "settled_run", settled_run)
    monkeypatch.setattr(oscillator, "sample_start", lambda time, data, band, start, stop: oscillator.Start(
        band, {"xcore.tail": 1.05, "vtune": 0.5}))
    monkeypatch.setattr(blocks, "STARTS", blocks.Starts())
    return made


def test_tank_run_checks_its_first_settled_run_once(monkeypatch):
    print("blocks: one check of a settled start against a run from the kick")
    made = fake_runs(monkeypatch, 6.4001e9, 6.4e9)
    corner = FakeCorner()
    for band in (8, 4, 6):
        blocks.tank_run(corner, f"band{band}", band, blocks.filter_drive(0.576), corner.vdd)
    assert made == [("band8", False), ("band4", True), ("band4_full", False), ("band6", True)]


def test_tank_run_stops_on_a_settled_run_off_the_kicked_run(monkeypatch):
    print("blocks: a settled start off by 0.6 MHz, either way")
    corner = FakeCorner()
    for short_hz in (6.4006e9, 6.3994e9):
        fake_runs(monkeypatch, short_hz, 6.4e9)
        blocks.tank_run(corner, "band8", 8, blocks.filter_drive(0.576), corner.vdd)
        with pytest.raises(spice.SimulationError):
            blocks.tank_run(corner, "band4", 4, blocks.filter_drive(0.576), corner.vdd)


def test_tank_run_starts_other_drives_from_the_kick(monkeypatch):
    print("blocks: a stepped or pin-driven tune keeps its own starts")
    made = fake_runs(monkeypatch, 6.4e9, 6.4e9)
    corner = FakeCorner()
    blocks.tank_run(corner, "band8", 8, blocks.filter_drive(0.576), corner.vdd)
    blocks.tank_run(corner, "direct", 8, "vtune_drive vtune 0 0.576000", corner.vdd)
    blocks.tank_run(corner, "supply", 8, blocks.filter_drive(0.576), corner.vdd + 0.03)
    assert [settled for _, settled in made] == [False, False, False]


def test_settled_run_steps_coarse_and_refers_to_the_kick_step(monkeypatch, tmp_path):
    print("blocks: a tank run at the coarse step, referred, with the divider's load")
    decks = []

    class Corner(FakeCorner):
        process, folder = "tt", tmp_path

    def table(path, names):
        time = np.linspace(0, 14e-9, round(14e-9 / oscillator.TANK_STEP) + 1)
        wave = np.sin(2 * np.pi * 6.4e9 * time)
        return {"time": time, "v(tank_p)": 0.6 + 0.25 * wave, "v(tank_n)": 0.6 - 0.25 * wave}

    monkeypatch.setattr(spice, "run", lambda corner, name, text: decks.append(text))
    monkeypatch.setattr(spice, "table", table)
    frequency, swing, _ = blocks.settled_run(Corner(), "band8", 8, blocks.filter_drive(0.576), 1.2,
                                             ("v(tank_p)", "v(tank_n)"), None, None)
    assert f"tran {oscillator.TANK_STEP * 1e12:g}p 1.4" in decks[0]
    assert "cdivider_load clk_div 0 5.60f" in decks[0]
    assert frequency == pytest.approx(oscillator.referred(6.4e9, oscillator.TANK_STEP), rel=1e-6)
    assert frequency > 6.4e9
    assert swing == pytest.approx(0.5, rel=1e-3)
