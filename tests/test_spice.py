# ngspice runner tests

import numpy as np
import pytest

from centerstrobe import spice


def corner_in(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist.write_text("* no cells\n")
    return spice.Corner({"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                         "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(folder)})


def test_corner_needs_signoff_environment():
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "typical"})


def test_rc_step_gives_its_time_constant(tmp_path):
    corner = corner_in(tmp_path)
    body = "\n".join([
        "vin in 0 pwl(0 0 10p {vdd})",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".tran 1p 5n",
        ".meas tran tau when v(out)='vdd*0.632' rise=1",
        spice.control("run", "wrdata rc.txt v(out)"),
    ])
    log = spice.run(corner, "rc", body)
    tau = spice.measures(log, ["tau"])["tau"]
    assert tau == pytest.approx(1e-9 + 5e-12, rel=0.02)
    data = spice.table(tmp_path / "rc.txt", ["time", "out"])
    assert data["out"][-1] == pytest.approx(1.2 * (1 - np.exp(-5.0 + 0.005)), rel=0.01)


def test_error_in_deck_raises(tmp_path):
    corner = corner_in(tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "bad", "x1 a b nosuchcell\nr1 a 0 1k\n.tran 1p 1n\n")


@pytest.mark.parametrize("log", [
    "Error: no such vector v(x)\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "tau = failed\n",
    "meas tran tau when v(out)=0.7 rise=1 failed!\n",
])
def test_bad_logs_raise(log):
    with pytest.raises(spice.SimulationError):
        spice.check_log(log, "test")


def test_nonzero_exit_raises():
    with pytest.raises(spice.SimulationError):
        spice.check_log("all fine\n", "test", returncode=1)


def test_measures_must_all_be_there():
    log = "tau                 =  1.000e-09 at=  1.000e-09\nrise = 2e-11\n"
    assert spice.measures(log, ["tau", "rise"]) == {"tau": 1e-9, "rise": 2e-11}
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["tau", "fall"])


def test_table_rejects_missing_short_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert list(spice.table(good, ["time", "a"])["a"]) == [1.0, 2.0]
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.txt", ["time", "a"])
    with pytest.raises(spice.SimulationError):
        spice.table(good, ["time", "a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError):
        spice.table(garbled, ["time", "a"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n")
    with pytest.raises(spice.SimulationError):
        spice.table(short, ["time", "a"])


def test_table_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n1e-9 2\n2e-9 3\n")
    data = spice.table(path, ["time", "a"])
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["a"]) == [0.0, 2.0, 3.0]


RC_STEP = "\n".join([
    "vin in 0 pwl(0 0 10p {vdd})",
    "r1 in out 1k",
    "c1 out 0 1p",
    ".save v(out)",
])


@pytest.mark.parametrize("going_on", [True, False])
def test_a_paused_run_ends_at_the_pause_or_at_its_end(tmp_path, going_on):
    print(f"spice: RC step paused at 2 ns, going on: {going_on}")
    corner = corner_in(tmp_path)
    seen = []

    def finish(data):
        seen.append(data["time"][-1])
        return going_on

    finished, _ = spice.paused_run(corner, "rc_paused", RC_STEP, "tran 1p 5n", tmp_path / "rc.txt", ["v(out)"],
                                   2e-9, finish)
    data = spice.table(tmp_path / "rc.txt", ["time", "out"])
    assert finished is going_on
    assert seen[0] == pytest.approx(2e-9, abs=2e-12)
    end = 5e-9 if going_on else 2e-9
    assert data["time"][-1] == pytest.approx(end, abs=2e-12)
    assert data["out"][-1] == pytest.approx(1.2 * (1 - np.exp(-(end - 5e-12) / 1e-9)), rel=0.01)


def test_a_paused_run_of_a_broken_deck_raises(tmp_path):
    print("spice: paused run of a deck with an unknown cell")
    corner = corner_in(tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.paused_run(corner, "bad", "x1 a b nosuchcell\nr1 a 0 1k\n", "tran 1p 1n", tmp_path / "bad.txt",
                         ["v(a)"], 0.5e-9, lambda data: True)
