"""Tuning staircase of the vco bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402


def test_level_ends_follow_the_first_dwell():
    print("vco: level ends after a start-up and after a settled start")
    assert vco.level_end(0) == pytest.approx(14e-9)
    assert vco.level_end(5) == pytest.approx(34e-9)
    assert vco.level_end(0, vco.SETTLED_FIRST) == pytest.approx(5e-9)
    assert vco.level_end(5, vco.SETTLED_FIRST) == pytest.approx(25e-9)


def test_staircase_steps_after_the_first_dwell():
    print("vco: staircase from a settled start")
    text = vco.staircase(5e-9).splitlines()[0]
    assert text.startswith("vtune_source vtune_drive 0 pwl(0 0.3 5e-09 0.3 5.02e-09 0.41 8e-09 0.41")
    assert "1.4e-08 0.3" in vco.staircase()
    assert "1.4e-08 0.3" not in vco.staircase(5e-9)
