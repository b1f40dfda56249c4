"""Block run helper tests"""

import subprocess
import sys

from centerstrobe import blocks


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
