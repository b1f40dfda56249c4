"""Cold start model tests"""

import numpy as np
import pytest

from model import coldstart, loop

PACKAGE = """\
package pll_ctrl_pkg;
  localparam int CLOCK_HZ = 100_000_000;  // logic clock
  localparam int STARTUP_WAIT_CYCLES = 32'd50;
  localparam int SEARCH_SETTLE_CYCLES = 20;
  localparam int WINDOW_CYCLES = CLOCK_HZ / 1_000_000;
  localparam int SEARCH_WINDOWS = 5;
  localparam int RELEASE_WAIT_CYCLES = 150;
  localparam int LOCK_WINDOWS = 2;
  /* six windows after release */
  localparam int LOCK_TIMEOUT_CYCLES = 6 * WINDOW_CYCLES;
  localparam int OFFSET_TOLERANCE = 1;
  localparam int FB_COUNT_TARGET = 200;
  localparam logic [3:0] PRESET_BAND = 4'd8;
  localparam int FB_COUNT_TOLERANCE = 1;
  localparam int DRIFT_LIMIT = 4;
  localparam int WATCHDOG_FB_CYCLES = 16;
endpackage
"""


def package(tmp_path, text=PACKAGE):
    path = tmp_path / "pll_ctrl_pkg.sv"
    path.write_text(text)
    return path


def typical_loop(pump=100e-6):
    return loop.Loop(pump, 20e3, 24e-12, 0.49e-12, 8e3, 0.14e-12, 170e6, latency_s=1.1e-9)


def test_constants_are_read_by_name(tmp_path):
    print("coldstart: constants with underscores, sized literals and expressions")
    constants = coldstart.read_constants(package(tmp_path))
    assert constants["CLOCK_HZ"] == 100_000_000
    assert constants["STARTUP_WAIT_CYCLES"] == 50
    assert constants["WINDOW_CYCLES"] == 100
    assert constants["LOCK_TIMEOUT_CYCLES"] == 600
    assert constants["OFFSET_TOLERANCE"] == 1


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "no_file"])
def test_bad_packages_fail(tmp_path, damage):
    print(f"coldstart: a package with a {damage.replace('_', ' ')} constant fails")
    text = PACKAGE
    if damage == "missing":
        text = text.replace("  localparam int LOCK_WINDOWS = 2;\n", "")
    elif damage == "twice":
        text = text.replace("endpackage", "  localparam int LOCK_WINDOWS = 3;\nendpackage")
    elif damage == "garbled":
        text = text.replace("= 150;", "= 150 + ;")
    path = package(tmp_path, text)
    if damage == "no_file":
        path = tmp_path / "absent.sv"
    with pytest.raises(coldstart.ColdStartError):
        coldstart.read_constants(path)


def test_quick_loop_locks_after_the_release_wait_and_two_windows(tmp_path):
    print("coldstart: 0.5 + 6 + 1.5 + 2 us for a loop that settles within the release wait")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants(package(tmp_path)))
    worst = coldstart.lock_time(typical_loop(), sequence, 0.07e-6, 19.5e6)
    assert worst["windows"] == 2
    assert worst["total_s"] == pytest.approx(10.0e-6, rel=1e-9)


def test_longer_start_replaces_the_fixed_wait(tmp_path):
    print("coldstart: a 0.8 us start adds 0.3 us")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants(package(tmp_path)))
    worst = coldstart.lock_time(typical_loop(), sequence, 0.8e-6, 19.5e6)
    assert worst["total_s"] == pytest.approx(10.3e-6, rel=1e-9)


def test_slow_loop_needs_more_windows(tmp_path):
    print("coldstart: a quarter of the pump current settles later than the release wait")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants(package(tmp_path)))
    quick = coldstart.lock_time(typical_loop(), sequence, 0.07e-6, 19.5e6)
    slow = coldstart.lock_time(typical_loop(pump=20e-6), sequence, 0.07e-6, 19.5e6)
    assert slow["windows"] > quick["windows"]


def test_loop_that_misses_the_timeout_fails(tmp_path):
    print("coldstart: a loop far too slow for the timeout fails")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants(package(tmp_path)))
    with pytest.raises(coldstart.ColdStartError):
        coldstart.lock_time(typical_loop(pump=1e-6), sequence, 0.07e-6, 19.5e6)


def test_window_counts_follow_the_drift():
    print("coldstart: fb gaining 0.75 ns a window reads +1.2 counts, then +0.6 and 0, which pass")
    sequence = coldstart.Sequence(100e6, 0.5e-6, 0.2e-6, 1e-6, 5, 1.5e-6, 2, 6e-6, 1)
    offsets = -0.75e-9 / 200 * np.minimum(np.arange(1600), 600)
    windows, counts = coldstart.windows_to_lock(offsets, sequence, 200e6)
    assert counts[0] == pytest.approx(1.2)
    assert counts[1] == pytest.approx(0.6)
    assert windows == 3


def test_acquisition_starts_at_the_release_phase_error():
    print("coldstart: the first offset is the release phase error, and a high residue pulls fb earlier")
    offsets = coldstart.acquisition(typical_loop(), 19.5e6, 1e-9, 0.2e-6)
    assert offsets[0] == pytest.approx(1e-9)
    high = coldstart.acquisition(typical_loop(), 19.5e6, 0.0, 0.1e-6)
    low = coldstart.acquisition(typical_loop(), -19.5e6, 0.0, 0.1e-6)
    assert high[5] < 0 < low[5]


@pytest.mark.parametrize("steps", [(25e6, 31e6), (31e6, 25e6)])
def test_residue_takes_the_larger_step(steps):
    print(f"coldstart: band steps {steps[0] / 1e6:.0f} and {steps[1] / 1e6:.0f} MHz give 19.5 MHz")
    assert coldstart.calibration_residue(*steps) == pytest.approx(19.5e6)


def test_negative_step_fails():
    print("coldstart: a band step of no size fails")
    with pytest.raises(coldstart.ColdStartError):
        coldstart.calibration_residue(0.0, 25e6)


def test_project_package_holds_every_constant():
    print("coldstart: rtl/pll_ctrl_pkg.sv gives every constant the model reads")
    sequence = coldstart.Sequence.from_constants(coldstart.read_constants())
    assert sequence.window_s == pytest.approx(1e-6)
    assert sequence.lock_windows >= 1
