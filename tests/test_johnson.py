# Johnson state and recovery tests

import numpy as np
import pytest

from centerstrobe import johnson
from centerstrobe.waves import WaveformError

ILLEGAL = (0b0010, 0b0101, 0b1011, 0b0110, 0b1101, 0b1010, 0b0100, 0b1001)


def run_counter(start, successor, clocks):
    states = [start]
    for _ in range(clocks):
        states.append(successor(states[-1]))
    return states


def test_legal_sequence_counts_up_and_wraps():
    assert johnson.legal_successor(0b0000) == 0b0001
    assert johnson.legal_successor(0b0111) == 0b1111
    assert johnson.legal_successor(0b1000) == 0b0000
    with pytest.raises(ValueError):
        johnson.legal_successor(0b0101)


def test_plain_counter_keeps_the_illegal_cycle():
    print("plain counter from each illegal state")
    for state in ILLEGAL:
        assert johnson.plain_successor(state) in ILLEGAL
    assert run_counter(0b0010, johnson.plain_successor, 8)[8] == 0b0010


def test_corrected_counter_keeps_the_legal_sequence_and_recovers():
    for state in johnson.SEQUENCE:
        assert johnson.corrected_successor(state) == johnson.legal_successor(state)
    print("corrected counter from each illegal state")
    counts = {state: johnson.recovery_cycles(run_counter(state, johnson.corrected_successor, 20))
              for state in ILLEGAL}
    assert counts[0b1001] == 5
    assert counts[0b0110] == 1
    assert max(counts.values()) == 5


def test_decode_orders_bits_by_phase():
    vdd = 1.2
    levels = np.array([[1.2, 0, 0, 0], [0, 0, 0, 1.2], [1.1, 1.1, 0.1, 1.1]])
    assert list(johnson.decode(levels, vdd)) == [0b0001, 0b1000, 0b1011]


def test_decode_marks_a_middle_level_undecided():
    levels = np.array([[1.2, 0.6, 0, 0], [1.2, 0.9, 0, 0]])
    assert list(johnson.decode(levels, 1.2)) == [johnson.UNDECIDED, 0b0011]


def test_decode_rejects_garbled_levels():
    with pytest.raises(WaveformError):
        johnson.decode(np.zeros((3, 3)), 1.2)
    with pytest.raises(WaveformError):
        johnson.decode(np.array([[0, np.nan, 0, 0]]), 1.2)
    with pytest.raises(WaveformError):
        johnson.decode(np.zeros((2, 4)), 0)


def test_recovery_counts_the_last_illegal_state():
    legal_run = run_counter(0b0011, johnson.legal_successor, 10)
    assert johnson.recovery_cycles(legal_run) == 0
    assert johnson.recovery_cycles([0b0101, 0b1011] + legal_run) == 2
    assert johnson.recovery_cycles([0b0101, 0b0011, 0b0100] + legal_run) == 3


def test_recovery_needs_the_legal_order_not_only_legal_states():
    tail = run_counter(0b0001, johnson.legal_successor, 10)
    assert johnson.recovery_cycles([0b0000, 0b1111] + tail) == 2
    assert johnson.recovery_cycles([0b0000, johnson.UNDECIDED] + tail) == 2


def test_recovery_is_none_without_enough_legal_cycles_at_the_end():
    assert johnson.recovery_cycles(run_counter(0b0010, johnson.plain_successor, 24)) is None
    assert johnson.recovery_cycles([0b0101] + run_counter(0b0000, johnson.legal_successor, 7)) is None
    assert johnson.recovery_cycles([0b0101] + run_counter(0b0000, johnson.legal_successor, 8)) == 1
    assert johnson.recovery_cycles([0b0001] * 12) is None


def test_recovery_rejects_garbled_states():
    with pytest.raises(WaveformError):
        johnson.recovery_cycles([])
    with pytest.raises(WaveformError):
        johnson.recovery_cycles([0, 1, 16])
    with pytest.raises(WaveformError):
        johnson.recovery_cycles(np.array([0.0, 1.0]))


def test_states_sampled_ahead_of_each_clock_edge():
    period = 625e-12
    time = np.linspace(0, 10 * period, 10001)
    edges = (np.arange(1, 10) - 0.5) * period
    count = np.searchsorted(edges + 50e-12, time)
    states = np.array([0b0110] + run_counter(0b0001, johnson.legal_successor, 9))[count]
    phases = [1.2 * ((states >> k) & 1) for k in range(4)]
    times = johnson.sample_times(edges, time[0])
    assert times[0] == pytest.approx(0.5 * period - 0.2 * period)
    sampled = johnson.states_at(time, phases, 1.2, times)
    assert list(sampled[:3]) == [0b0110, 0b0001, 0b0011]
    assert johnson.recovery_cycles(sampled, settle=7) == 1


def test_sampling_rejects_bad_edges_and_waveforms():
    with pytest.raises(WaveformError):
        johnson.sample_times([1e-9, 2e-9], 0)
    with pytest.raises(WaveformError):
        johnson.sample_times([3e-9, 2e-9, 1e-9], 0)
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        johnson.states_at(time, [time] * 3, 1.2, [0.5e-9])
    with pytest.raises(WaveformError):
        johnson.states_at(time, [time] * 4, 1.2, [2e-9])
    with pytest.raises(WaveformError):
        johnson.states_at(time, [time[:-1]] * 4, 1.2, [0.5e-9])
