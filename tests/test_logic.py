# Logic bench parameter and summary tests

import pytest

from centerstrobe import logic
from centerstrobe.logic import LogicError

BENCH_OUTPUT = """bench: band 0 at 6.6000 GHz, band 15 at 6.2250 GHz, 170.0 MHz/V, preset 0.576 V
case 1 lock with the preset band 4 MHz above the target: pass
  check failed: lock at 10.500 us, wanted 10.070 us
case 2 lock with the preset band 4 MHz below the target: FAIL
case 3 dead oscillator from the start: pass
failures = 1
cases_run = 3
/work/tb/pll_ctrl_tb.sv:716: $finish called at 381110700000 (1fs)
"""


def parameters(**changes):
    values = dict(band_hz=[6.6e9 - 25e6 * k for k in range(16)], gain_hz_per_v=170e6, preset_v=0.576,
                  window_low_v=0.30, window_high_v=0.85, settle_tau_s=50e-9, acquisition_s=1.5e-6)
    values.update(changes)
    return values


def test_bench_summary_reads_the_figures():
    print("bench summary with one failed case")
    assert logic.bench_summary(BENCH_OUTPUT) == {"failures": 1, "cases_run": 3}


def test_bench_summary_needs_both_figures():
    for name in ("failures", "cases_run"):
        text = "\n".join(line for line in BENCH_OUTPUT.splitlines() if not line.startswith(name))
        with pytest.raises(LogicError):
            logic.bench_summary(text)
    with pytest.raises(LogicError):
        logic.bench_summary("")


def test_bench_summary_rejects_garbled_figures():
    for bad in ("failures = one", "failures = -1", "failures = 1.5", "failures = "):
        with pytest.raises(LogicError):
            logic.bench_summary(BENCH_OUTPUT.replace("failures = 1", bad))
    with pytest.raises(LogicError):
        logic.bench_summary(BENCH_OUTPUT + "failures = 0\n")


def test_bench_summary_matches_the_case_lines():
    print("bench summary against its case lines")
    with pytest.raises(LogicError):
        logic.bench_summary(BENCH_OUTPUT.replace("cases_run = 3", "cases_run = 4"))
    with pytest.raises(LogicError):
        logic.bench_summary(BENCH_OUTPUT.replace("failures = 1", "failures = 0"))
    with pytest.raises(LogicError):
        logic.bench_summary(BENCH_OUTPUT.replace("FAIL", "pass"))
    with pytest.raises(LogicError):
        logic.bench_summary(BENCH_OUTPUT.replace("case 2 ", "case 4 "))


def test_reset_summary():
    assert logic.reset_summary("reset: 822 checks\nunknown_outputs = 2\n") == 2
    assert logic.reset_summary("unknown_outputs = 0") == 0
    for bad in ("", "reset: 822 checks", "unknown_outputs = x", "unknown_outputs = 0\nunknown_outputs = 0"):
        with pytest.raises(LogicError):
            logic.reset_summary(bad)


def test_include_text_lists_every_figure():
    print("include text from the model's figures")
    text = logic.include_text(parameters())
    assert "param_band_hz[0] = 6600000000.0;" in text
    assert "param_band_hz[15] = 6225000000.0;" in text
    assert "param_gain_hz_per_v = 170000000.0;" in text
    assert "param_acquisition_s = 1.5e-06;" in text
    assert text.count("param_band_hz[") == 16


def test_include_text_rejects_bad_figures():
    with pytest.raises(LogicError):
        logic.include_text(parameters(band_hz=[6.4e9] * 15))
    with pytest.raises(LogicError):
        logic.include_text(parameters(band_hz=[6.2e9 + 25e6 * k for k in range(16)]))
    with pytest.raises(LogicError):
        logic.include_text(parameters(gain_hz_per_v=float("nan")))
    with pytest.raises(LogicError):
        logic.include_text(parameters(settle_tau_s=-1e-9))
    with pytest.raises(LogicError):
        logic.include_text(parameters(preset_v=0.9))
    values = parameters()
    del values["acquisition_s"]
    with pytest.raises(LogicError):
        logic.include_text(values)


def test_progress_lines_drop_figures():
    lines = logic.progress_lines(BENCH_OUTPUT)
    assert "case 2 lock with the preset band 4 MHz below the target: FAIL" in lines
    assert not any("=" in line for line in lines)
