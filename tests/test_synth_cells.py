import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("synth_cells_bench", ROOT / "benches" / "synth_cells.py")
cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cells)

PHASE = 50e-12
VDD = 0.7
SAFE = (1, 10, (0, 0, 0, 0), None)


def square(time, rises, high, vdd=VDD, edge=10e-12):
    """Trapezoid pulses of the given high time starting at each rising edge (50% points)."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        wave += up - down
    return vdd * np.clip(wave, 0, 1)


# REFERENCE MODEL
def test_quarter_edges_in_safe_mode_are_four_ring_periods_apart():
    quarter = cells.predicted_quarter_edges([SAFE] * 3, reset=2.3e-9, start=100e-12)
    assert quarter[0] == pytest.approx(3.3e-9)
    assert np.diff(quarter) == pytest.approx([3.2e-9] * 3)


def test_quarter_edges_follow_the_word_one_cycle_late():
    groups = [SAFE, SAFE] + [(0, 10, (0, 0, 0, 0), None)] * 3 + [(0, 15, (0, 0, 0, 0), None)] * 3
    quarter = cells.predicted_quarter_edges(groups)
    spacing = np.diff(quarter) * 1e12
    # the last cycle of the previous group runs before each group's first three cycles
    assert spacing[:2] == pytest.approx([3200, 3200])
    assert spacing[2] == pytest.approx(800 + 3 * 500)
    assert spacing[3:5] == pytest.approx([2000, 2000])
    assert spacing[5] == pytest.approx(500 + 3 * 750)
    assert spacing[6] == pytest.approx(3000)


def test_carries_lengthen_their_own_cycles():
    groups = [SAFE, SAFE] + [(0, 10, (1, 0, 0, 0), None)] * 4
    spacing = np.diff(cells.predicted_quarter_edges(groups)) * 1e12
    # a carry in C0 lands inside the next QUARTER interval, one in C3 in the same
    assert spacing[3] == pytest.approx(550 + 500 + 500 + 500)
    late = [SAFE, SAFE] + [(0, 10, (0, 0, 0, 1), None)] * 4
    spacing_late = np.diff(cells.predicted_quarter_edges(late)) * 1e12
    assert spacing_late[3] == pytest.approx(550 + 500 + 500 + 500)
    assert spacing_late[2] == pytest.approx(800 + 3 * 500)


def test_expected_step():
    assert cells.expected_step(0, 12, 1) == 13
    assert cells.expected_step(1, 12, 1) == 16
    assert cells.expected_step(0, 10, 0) == 10


# MEASUREMENT
def test_group_periods_against_the_word_of_each_load_edge():
    clock = np.cumsum([0] + [500e-12, 550e-12, 500e-12, 550e-12, 750e-12, 800e-12, 750e-12, 800e-12])
    loads = np.array([clock[0] - 10e-12, clock[4] - 10e-12])
    words = [(0, 10, (0, 1, 0, 1)), (0, 15, (0, 1, 0, 1))]
    rows = cells.group_periods(clock, loads, words)
    assert [row[1] * 1e12 for row in rows] == pytest.approx([500, 550, 500, 550, 750, 800, 750, 800])
    assert [row[0] for row in rows] == pytest.approx([row[1] for row in rows])
    swapped = cells.group_periods(clock, loads, words[::-1])
    assert max(abs(row[0] - row[1]) for row in swapped) == pytest.approx(250e-12)


def test_group_periods_needs_a_whole_cycle():
    with pytest.raises(cells.BenchError):
        cells.group_periods(np.array([1e-9]), np.array([0.5e-9]), [(0, 10, (0, 0, 0, 0))])


def test_latency_counts_cycles_from_quarter_to_load():
    clock = np.arange(12) * 500e-12
    quarter = np.array([clock[2] + 30e-12, clock[6] + 30e-12])
    loads = np.array([clock[3] - 40e-12, clock[7] - 40e-12])
    assert cells.latencies(clock, quarter, loads) == [1, 1]
    late = np.array([clock[4] - 40e-12, clock[8] - 40e-12])
    assert cells.latencies(clock, quarter, late) == [2, 2]
    with pytest.raises(cells.BenchError):
        cells.latencies(clock, quarter, np.array([0.1e-9]))


def test_select_timing_delay_and_margin():
    time = np.arange(0, 3e-9, 0.5e-12)
    mux = square(time, [0.5e-9, 0.75e-9], 100e-12)
    phase = square(time, [0.75e-9], 200e-12)
    select = square(time, [0.58e-9], 1e-9)
    delays, margins = cells.select_timing(time, mux, [select], [phase], VDD)
    assert delays * 1e12 == pytest.approx([80], abs=0.5)
    assert margins * 1e12 == pytest.approx([170], abs=0.5)
    with pytest.raises(cells.BenchError):
        cells.select_timing(time, mux, [np.zeros_like(time)], [phase], VDD)


def test_runt_is_counted():
    time = np.arange(0, 2e-9, 0.5e-12)
    clean = square(time, [0.2e-9, 0.7e-9, 1.2e-9], 200e-12)
    assert cells.runts(time, clean, VDD) == 0
    runt = clean + np.where((time > 1.5e-9) & (time < 1.52e-9), 0.3 * VDD, 0)
    assert cells.runts(time, runt, VDD) == 1


def test_levels_read_at_rails_only():
    time = np.linspace(0, 1e-9, 101)
    high, rising = np.full_like(time, VDD), time / 1e-9 * VDD
    assert cells.levels_at(time, [high], [0.5e-9], VDD, "bit").tolist() == [[1]]
    with pytest.raises(cells.BenchError):
        cells.levels_at(time, [rising], [0.5e-9], VDD, "bit")


def test_pwl_steps_only_on_change():
    text = cells.pwl([(0.0, 0), (1e-9, 0), (2e-9, 1)], 0.7)
    assert text == "pwl(0 0 2e-09 0 2.02e-09 0.7)"


def test_power_window_spans_four_cycles_of_freq_10():
    groups = [SAFE, SAFE] + [(0, 10, (0, 0, 0, 0), None)] * 2 + [(0, 15, (0, 0, 0, 0), None)] * 2
    quarter = cells.predicted_quarter_edges(groups)
    start, end = cells.power_window(groups, quarter)
    assert end - start == pytest.approx(4 * 500e-12)
    with pytest.raises(cells.BenchError):
        cells.power_window(groups[:3] + groups[4:], quarter)


def test_quarter_lag_after_the_clock_edge():
    clock = np.array([0.0, 500e-12, 1000e-12, 1500e-12])
    assert cells.lags([520e-12, 1530e-12], clock) * 1e12 == pytest.approx([20, 30])
    assert cells.lags([1530e-12, 520e-12], clock) * 1e12 == pytest.approx([30, 20])
    with pytest.raises(cells.BenchError):
        cells.lags([-1e-12], clock)
