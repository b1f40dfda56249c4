"""Cold start to lock"""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop as loop_model

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"
NAMES = ("CLOCK_HZ", "STARTUP_WAIT_CYCLES", "SEARCH_SETTLE_CYCLES", "WINDOW_CYCLES", "SEARCH_WINDOWS",
         "RELEASE_WAIT_CYCLES", "LOCK_WINDOWS", "LOCK_TIMEOUT_CYCLES", "OFFSET_TOLERANCE", "FB_COUNT_TARGET",
         "FB_COUNT_TOLERANCE", "DRIFT_LIMIT", "WATCHDOG_FB_CYCLES")
LOCALPARAM = re.compile(r"\blocalparam\s+(?:int\s+(?:unsigned\s+)?|integer\s+|logic\s*\[[^\]]*\]\s*)?"
                        r"([A-Z_][A-Z0-9_]*)\s*=\s*([^;]+);")
LITERAL = re.compile(r"(?:\d+)?'[sS]?[dD]([0-9_]+)|\b(\d[\d_]*)\b")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.FloorDiv: operator.floordiv}

# a Johnson step is one 1.6 GHz cycle, 4 oscillator cycles or an eighth of a reference period
STEPS_PER_REFERENCE_PERIOD = 8
COUNT_HZ = 4e6
PHASE_ERRORS = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)


class ColdStartError(ValueError):
    """A sequencer constant that can't be read, or a loop that can't lock in time."""


def evaluate(text, known):
    """Value of a constant expression of integers and earlier constants."""
    text = LITERAL.sub(lambda match: (match[1] or match[2]).replace("_", ""), text.strip())
    text = text.replace("/", "//")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ColdStartError(f"can't evaluate '{text}'")

    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise ColdStartError(f"can't evaluate '{text}'") from None


def read_constants(path=PACKAGE):
    """The sequencer's constants from the logic's package, by name. A missing or repeated one raises."""
    path = Path(path)
    if not path.exists():
        raise ColdStartError(f"{path} is missing, so the sequencer's constants are unknown")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    known = {}
    for name, expression in LOCALPARAM.findall(text):
        if name in known:
            raise ColdStartError(f"{name} is defined twice in {path.name}")
        known[name] = evaluate(expression, known)
    missing = [name for name in NAMES if name not in known]
    if missing:
        raise ColdStartError(f"{path.name} lacks " + ", ".join(missing))
    bad = [name for name in NAMES if known[name] < 0 or known[name] == 0 and not name.endswith("TOLERANCE")]
    if bad:
        raise ColdStartError(f"{path.name} sets " + ", ".join(f"{name} = {known[name]}" for name in bad))
    return {name: known[name] for name in NAMES}


@dataclass
class Sequence:
    clock_hz: float
    startup_wait_s: float
    search_settle_s: float
    window_s: float
    search_windows: int
    release_wait_s: float
    lock_windows: int
    lock_timeout_s: float
    offset_tolerance: int

    @classmethod
    def from_constants(cls, constants):
        clock = constants["CLOCK_HZ"]
        return cls(clock_hz=clock, startup_wait_s=constants["STARTUP_WAIT_CYCLES"] / clock,
                   search_settle_s=constants["SEARCH_SETTLE_CYCLES"] / clock,
                   window_s=constants["WINDOW_CYCLES"] / clock, search_windows=constants["SEARCH_WINDOWS"],
                   release_wait_s=constants["RELEASE_WAIT_CYCLES"] / clock, lock_windows=constants["LOCK_WINDOWS"],
                   lock_timeout_s=constants["LOCK_TIMEOUT_CYCLES"] / clock,
                   offset_tolerance=constants["OFFSET_TOLERANCE"])


def acquisition(loop, residue_hz, phase_error_s, stop_s):
    """fb less ref offset at each reference edge after hold is released.

    The filter starts at the preset, residue_hz above the lock point's frequency, and fb starts
    phase_error_s after ref."""
    tune = residue_hz / loop.gain_hz_per_v
    cycles = int(math.ceil(stop_s * loop.reference_hz)) + 1
    return loop_model.sampled_offsets(loop, np.array([tune, tune, tune, phase_error_s]), 0.0, cycles)


def windows_to_lock(offsets, sequence, reference_hz):
    """Windows after the release wait until the lock flag, and the window counts that were read.

    A window reads the Johnson steps that fb gained on ref. The logic reads a drift of x steps as
    the whole number just below or above x, so a window is sure to pass only where the drift
    lies within the offset tolerance."""
    period = 1 / reference_hz
    per_window = int(round(sequence.window_s * reference_hz))
    first = int(round(sequence.release_wait_s * reference_hz))
    counts, passed = [], 0
    for index in range(first, offsets.size - per_window, per_window):
        drift = offsets[index + per_window] - offsets[index]
        counts.append(-STEPS_PER_REFERENCE_PERIOD * drift / period)
        passed = passed + 1 if abs(counts[-1]) <= sequence.offset_tolerance else 0
        if passed == sequence.lock_windows:
            return len(counts), counts
    raise ColdStartError(f"no {sequence.lock_windows} passing windows in a row within the run, counts {counts}")


def lock_time(loop, sequence, start_s, residue_hz, phase_errors=PHASE_ERRORS):
    """Worst time from en to the lock flag over both signs of the residue and the release phase errors.

    The sequencer waits its fixed time, and the model takes the measured start where that is longer."""
    stop = sequence.release_wait_s + sequence.lock_timeout_s + sequence.window_s
    worst = None
    for sign in (-1, 1):
        for share in phase_errors:
            offsets = acquisition(loop, sign * residue_hz, share / loop.reference_hz, stop)
            windows, counts = windows_to_lock(offsets, sequence, loop.reference_hz)
            after_release = sequence.release_wait_s + windows * sequence.window_s
            if after_release > sequence.lock_timeout_s:
                raise ColdStartError(f"lock {after_release * 1e6:.2f} us after release passes the timeout of "
                                     f"{sequence.lock_timeout_s * 1e6:.2f} us")
            case = dict(residue_hz=sign * residue_hz, phase_error_s=share / loop.reference_hz, windows=windows,
                        counts=counts, after_release_s=after_release)
            if worst is None or after_release > worst["after_release_s"]:
                worst = case
    wait = max(sequence.startup_wait_s, start_s)
    search = sequence.search_windows * (sequence.search_settle_s + sequence.window_s)
    worst.update(wait_s=wait, search_s=search, total_s=wait + search + worst["after_release_s"])
    return worst


def calibration_residue(step_low_hz, step_high_hz):
    """Worst distance of the chosen band from the target at the preset: half the larger step and one count."""
    steps = np.array([step_low_hz, step_high_hz], dtype=float)
    if not np.all(np.isfinite(steps) & (steps > 0)):
        raise ColdStartError(f"band steps {steps} are not positive")
    return float(steps.max() / 2 + COUNT_HZ)
