import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from divider import (delays, duty_cycle, edges_per_period, johnson_next, legal_states,  # noqa: E402
                     recovery_cycles, sample_states, worst_ratio)
from measure import MeasureError  # noqa: E402


def legal_run(start, count):
    states = [start]
    for _ in range(count - 1):
        states.append(johnson_next(states[-1]))
    return states


def square(time, period, high, delay=0.0, vdd=0.7):
    phase = np.mod(time - delay, period)
    return np.where((time >= delay) & (phase < high), vdd, 0.0)


# JOHNSON STATES
def test_legal_states_are_the_ten_of_the_count():
    legal = legal_states(5)
    assert len(legal) == 10
    assert (1, 1, 0, 0, 0) in legal and (0, 0, 0, 1, 1) in legal
    assert (0, 0, 1, 0, 0) not in legal


def test_recovery_counts_edges_before_the_legal_run():
    states = [(0, 0, 1, 0, 0), (1, 0, 0, 1, 0), (0, 1, 0, 0, 1)] + legal_run((0, 0, 0, 0, 0), 12)
    assert recovery_cycles(states) == 3


def test_recovery_of_a_legal_start_is_zero():
    assert recovery_cycles(legal_run((1, 1, 1, 0, 0), 15)) == 0


def test_recovery_ignores_a_legal_state_that_jumps():
    # 11000 is legal but is followed by 00000, not 11100
    states = [(1, 1, 0, 0, 0)] + legal_run((0, 0, 0, 0, 0), 12)
    assert recovery_cycles(states) == 1


def test_recovery_fails_when_never_settled():
    with pytest.raises(MeasureError):
        recovery_cycles([(0, 0, 1, 0, 0), (0, 1, 0, 1, 0)] * 8)


def test_recovery_fails_on_a_short_record():
    with pytest.raises(MeasureError):
        recovery_cycles(legal_run((0, 0, 0, 0, 0), 5))


def test_states_sampled_at_falling_clock():
    time = np.linspace(0, 4e-9, 4001)
    clock = square(time, 1e-9, 0.5e-9, delay=0.25e-9)
    bit = square(time, 2e-9, 1e-9, delay=0.3e-9)
    states = sample_states(time, [bit, 0.7 - bit], clock, 0.35)
    assert states[:4] == [(0, 1), (1, 0), (0, 1), (1, 0)]


# EDGE FIGURES
def test_ten_clock_edges_each_output_period():
    clock = np.arange(100) * 400e-12
    out = np.arange(1, 9) * 4e-9 + 30e-12
    assert list(edges_per_period(clock, out)) == [10] * 7


def test_a_divide_by_five_is_not_ten():
    clock = np.arange(100) * 400e-12
    out = np.arange(1, 9) * 2e-9 + 30e-12
    assert worst_ratio(edges_per_period(clock, out)) == 5


def test_worst_ratio_in_both_orders():
    assert worst_ratio([10, 9, 12, 11]) == 12
    assert worst_ratio([11, 12, 9, 10]) == 12
    assert worst_ratio([10, 10, 10]) == 10


def test_ratio_needs_two_output_edges():
    with pytest.raises(MeasureError):
        edges_per_period(np.arange(10) * 1e-9, [3e-9])
    with pytest.raises(MeasureError):
        worst_ratio([])


def test_delay_from_the_clock_edge_before():
    clock = np.arange(30) * 400e-12
    out = np.array([4e-9, 8e-9]) + 35e-12
    assert delays(clock, out) == pytest.approx([35e-12, 35e-12])


def test_delay_fails_before_any_clock():
    with pytest.raises(MeasureError):
        delays([1e-9, 2e-9], [0.5e-9])


def test_duty_cycle_known_and_inverted():
    time = np.linspace(0, 20e-9, 20001)
    out = square(time, 4e-9, 1.2e-9, delay=0.5e-9)
    assert duty_cycle(time, out, 0.35, 0.0) == pytest.approx(0.30, abs=0.002)
    assert duty_cycle(time, 0.7 - out, 0.35, 0.0) == pytest.approx(0.70, abs=0.002)


def test_duty_cycle_fails_on_a_flat_output():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        duty_cycle(time, np.zeros_like(time), 0.35, 0.0)
