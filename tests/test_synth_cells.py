import csv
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
TEN = (0, 10, (0, 0, 0, 0), None)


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
    # the toggle leaves reset on the second P0 rise after 2.1 ns, at 2.9 ns
    assert quarter[0] == pytest.approx(3.7e-9)
    assert np.diff(quarter) == pytest.approx([3.2e-9] * 3)


def test_toggle_starts_on_the_second_mux_edge_after_the_release():
    for reset, first in ((2.05e-9, 2.5e-9), (2.15e-9, 2.9e-9), (2.45e-9, 2.9e-9), (2.55e-9, 3.3e-9)):
        assert cells.predicted_quarter_edges([SAFE], reset=reset)[0] == pytest.approx(first + 0.8e-9)


def test_safe_acts_one_group_after_its_word():
    assert cells.acting_safe([1, 0, 0, 1, 0]) == [1, 1, 0, 0, 1]
    assert cells.acting_safe([0]) == [1]


def test_quarter_edges_follow_the_word_one_cycle_late():
    groups = [SAFE, TEN] + [(0, 10, (0, 0, 0, 0), None)] * 3 + [(0, 15, (0, 0, 0, 0), None)] * 3
    quarter = cells.predicted_quarter_edges(groups)
    spacing = np.diff(quarter) * 1e12
    # the last cycle of the previous group runs before each group's first three cycles
    assert spacing[:2] == pytest.approx([3200, 3200])
    assert spacing[2] == pytest.approx(800 + 3 * 500)
    assert spacing[3:5] == pytest.approx([2000, 2000])
    assert spacing[5] == pytest.approx(500 + 3 * 750)
    assert spacing[6] == pytest.approx(3000)


def test_carries_lengthen_their_own_cycles():
    groups = [SAFE] + [(0, 10, (1, 0, 0, 0), None)] * 5
    spacing = np.diff(cells.predicted_quarter_edges(groups)) * 1e12
    # a carry in C0 lands inside the next QUARTER interval, one in C3 in the same
    assert spacing[3] == pytest.approx(550 + 500 + 500 + 500)
    late = [SAFE] + [(0, 10, (0, 0, 0, 1), None)] * 5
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
    groups = [SAFE, TEN] + [(0, 10, (0, 0, 0, 0), "10p0")] * 2 + [(0, 15, (0, 0, 0, 0), None)] * 2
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


# SAFE SWEEP SCHEDULE
def test_sweep_points_cover_both_directions_at_every_offset():
    points = cells.sweep_points()
    assert len(points) == 58
    for rising in (True, False):
        offsets = [offset for edge, offset in points if edge == rising]
        assert sorted(offsets) == sorted(cells.SWEEP_OFFSETS)
    assert min(cells.SWEEP_OFFSETS) == -150 and max(cells.SWEEP_OFFSETS) == 150
    fine = sorted(offset for offset in cells.SWEEP_OFFSETS if abs(offset) <= 50)
    assert np.diff(fine).tolist() == [5] * 20
    assert [edge for edge, _ in points] == [True, False] * 29
    sizes = [abs(offset) for _, offset in points]
    assert sizes == sorted(sizes, reverse=True)
    assert points[0] == (True, -150) and points[-2:] == [(True, 0), (False, 0)]


def test_expected_outcome_splits_at_the_load_rise_until_outcomes_are_known():
    assert cells.expect_early(True, -5, [])
    assert not cells.expect_early(True, 0, [])
    seen = [(True, -15, True), (True, -10, False), (False, 20, True)]
    assert cells.expect_early(True, -12.6, seen)
    assert not cells.expect_early(True, -12.4, seen)
    assert cells.expect_early(False, 15, seen)
    assert not cells.expect_early(True, -5, seen)
    # a late outcome below the LOAD rise moves the split down to it
    assert not cells.expect_early(False, -5, [(False, -10, False)])
    assert cells.expect_early(False, -11, [(False, -10, False)])


def test_schedule_gives_a_late_point_one_more_load_rise():
    points = [(True, -10), (False, -10), (True, 10), (False, 10)]
    samples, rises, expected = cells.sweep_schedule(points)
    assert samples == [0, 1, 0, 0, 1, 1, 0, 0]
    assert rises == [1, 2, 3, 5]
    assert expected == [True, True, False, False]
    with pytest.raises(cells.BenchError):
        cells.sweep_schedule([(True, -10), (True, 10)])


def test_ideal_load_rises_follow_the_sampled_safe():
    _, rises, loads = cells.ideal_edges([(0, 10, (0, 0, 0, 0), None)], [0, 1, 0, 0])
    # a normal group lasts 2000 ps, a SAFE group 3200 ps, and LOAD rises a half before each LOAD edge;
    # the samples act one LOAD rise late, after the group that reset holds in SAFE
    assert np.diff(rises) * 1e12 == pytest.approx([3200, 2150, 3050])
    assert (loads - rises) * 1e12 == pytest.approx([400, 400, 250, 400])


def test_groups_run_safe_only_where_unlabelled():
    acting = cells.acting_safe([group[0] for group in cells.GROUPS])
    assert acting[:3] == [1, 1, 0] and sum(acting) == 3
    assert all(not label for safe, (*_, label) in zip(acting, cells.GROUPS) if safe)


def test_plan_puts_each_safe_edge_at_its_offset_from_its_load_rise():
    points = [(True, -10), (False, 10)]
    plan = cells.sweep_plan(points, [], -333e-12)
    samples, rises, _ = cells.sweep_schedule(points)
    _, ideal, loads = cells.ideal_edges([(0, 10, (0, 0, 0, 0), None)], samples)
    assert plan["point_rises"] == pytest.approx(ideal[rises] - 333e-12)
    assert (plan["edges"] - plan["point_rises"]) * 1e12 == pytest.approx([-10, 10])
    assert plan["stop"] > loads[-1] + 2e-9


def test_load_delay_from_the_nominal_run():
    ideal = np.array([3.7e-9, 6.9e-9, 10.1e-9])
    assert cells.load_delay(ideal - 333e-12, ideal) == pytest.approx(-333e-12)
    assert cells.load_delay(ideal + [60e-12, 62e-12, 61e-12], ideal) == pytest.approx(61e-12)
    with pytest.raises(cells.BenchError):
        cells.load_delay(ideal + [60e-12, 70e-12, 61e-12], ideal)
    with pytest.raises(cells.BenchError):
        cells.load_delay([], ideal)


def test_sweep_deck_steps_safe_at_the_planned_times(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    plan = cells.sweep_plan([(True, -10), (False, 10)], [], -333e-12)
    text = cells.sweep_deck(plan, VDD, "safe_sweep_0")
    line = next(line for line in text.splitlines() if line.startswith("vdrive_safe"))
    values = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    rises = cells.measure.crossings(time, level, VDD / 2)
    falls = cells.measure.crossings(time, level, VDD / 2, "fall")
    assert rises == pytest.approx([plan["edges"][0]], abs=1e-15)
    assert falls == pytest.approx([plan["edges"][1]], abs=1e-15)
    assert "alaunch" not in text and "wrdata safe_sweep_0.txt" in text
    assert "vdrive_i1 drive_i1 0 0.7" in text and "vdrive_i0 drive_i0 0 0\n" in text


# SAFE SWEEP MEASUREMENT
def test_runt_times_find_short_pulses_and_dips():
    time = np.arange(0, 3e-9, 0.5e-12)
    clean = square(time, [0.2e-9, 0.7e-9, 1.2e-9], 200e-12)
    assert cells.runt_times(time, clean, VDD).size == 0
    pulse = clean + np.where((time > 1.6e-9) & (time < 1.62e-9), 0.6 * VDD, 0)
    assert cells.runt_times(time, pulse, VDD) * 1e9 == pytest.approx([1.6], abs=1e-3)
    dip = clean - np.where((time > 0.75e-9) & (time < 0.77e-9), 0.6 * VDD, 0)
    assert cells.runt_times(time, dip, VDD) * 1e9 == pytest.approx([0.75], abs=1e-3)


def test_select_faults_need_exactly_one_select_high():
    time = np.array([0.0, 1e-9])
    high, low, middle = np.full(2, VDD), np.zeros(2), np.full(2, VDD / 2)
    moments = [0.5e-9]
    assert cells.select_faults(time, [high] + [low] * 7, moments, VDD).size == 0
    assert cells.select_faults(time, [high, high] + [low] * 6, moments, VDD).size == 1
    assert cells.select_faults(time, [low] * 8, moments, VDD).size == 1
    assert cells.select_faults(time, [high, middle] + [low] * 6, moments, VDD).size == 1
    assert cells.select_faults(time, [middle] + [low] * 7, moments, VDD).size == 1


def test_taken_at_its_own_load_rise_or_the_next():
    rises = np.array([1.0e-9, 3.0e-9])
    edges = np.array([1.25e-9, 3.25e-9])
    # against LOAD edges, as for one SAFE flop
    taken, delay, margin = cells.taken_at([1.03e-9], [], 1.0e-9, 5e-9, rises, edges)
    assert taken is True
    assert (delay * 1e12, margin * 1e12) == pytest.approx((30, 220))
    taken, delay, margin = cells.taken_at([3.05e-9], [], 1.0e-9, 5e-9, rises, edges)
    assert taken is False
    assert (delay * 1e12, margin * 1e12) == pytest.approx((50, 200))
    # the next SAFE edge came before the next LOAD edge could show the take
    assert cells.taken_at([], [], 1.0e-9, 3.1e-9, rises, edges)[0] is False
    # never taken, after its LOAD edge, moved back, or moved twice
    assert cells.taken_at([], [], 1.0e-9, 5e-9, rises, edges)[0] is None
    assert cells.taken_at([1.3e-9], [], 1.0e-9, 5e-9, rises, edges)[0] is None
    assert cells.taken_at([1.03e-9], [1.1e-9], 1.0e-9, 5e-9, rises, edges)[0] is None
    assert cells.taken_at([1.03e-9, 3.05e-9], [], 1.0e-9, 5e-9, rises, edges)[0] is None


def test_first_flop_has_until_the_next_load_rise():
    rises = np.array([1.0e-9, 3.0e-9, 5.0e-9])
    # a change 420 ps after its rise, past the LOAD edge, is still in time for the second flop
    taken, delay, margin = cells.taken_at([1.42e-9], [], 1.0e-9, 6e-9, rises, rises)
    assert taken is True
    assert (delay * 1e12, margin * 1e12) == pytest.approx((420, 1580))
    taken, delay, margin = cells.taken_at([3.05e-9], [], 1.0e-9, 6e-9, rises, rises)
    assert taken is False
    assert (delay * 1e12, margin * 1e12) == pytest.approx((50, 1950))
    assert cells.taken_at([5.1e-9], [], 1.0e-9, 6e-9, rises, rises)[0] is None


def test_second_flop_follows_at_the_next_load_rise():
    rises = np.array([1.0e-9, 3.0e-9, 5.0e-9])
    edges = np.array([1.25e-9, 3.25e-9, 5.25e-9])
    taken, delay, margin = cells.held_after([3.04e-9], [], 1.42e-9, rises, edges)
    assert taken is True
    assert (delay * 1e12, margin * 1e12) == pytest.approx((40, 210))
    # after its LOAD edge, a rise late, missing, or followed by a change back
    assert cells.held_after([3.3e-9], [], 1.42e-9, rises, edges)[0] is None
    assert cells.held_after([5.04e-9], [], 1.42e-9, rises, edges)[0] is None
    assert cells.held_after([], [], 1.42e-9, rises, edges)[0] is None
    assert cells.held_after([3.04e-9], [3.1e-9], 1.42e-9, rises, edges)[0] is None
    assert cells.held_after([3.04e-9], [], 5.1e-9, rises, edges)[0] is None


def test_threshold_between_the_last_early_and_the_first_late_offset():
    seen = [(True, -10, True), (True, -5, False), (True, -15, True), (True, 0, False), (False, 5, True)]
    assert cells.threshold(seen, True) == (-10, -5)
    with pytest.raises(cells.BenchError):
        cells.threshold(seen + [(True, 5, True)], True)
    with pytest.raises(cells.BenchError):
        cells.threshold(seen, False)


CASES = ROOT / "tests" / "cases"


def case_plan(shift=0.0):
    return {"points": [(True, -20), (False, 10)], "expected": [True, False], "samples": [0, 1, 1, 0, 0],
            "rise_times": np.array([1.0e-9, 2.5e-9, 4.5e-9, 6.5e-9]),
            "point_rises": np.array([2.5e-9, 4.5e-9 + shift]), "edges": np.array([2.48e-9, 4.51e-9 + shift])}


@pytest.mark.parametrize("name, short, rising, offset", [
    ("safe_short_after_rise.txt", 430, True, -20),
    ("safe_short_after_fall.txt", 430, False, 10),
])
def test_sweep_finds_the_shortest_period_and_its_edge(name, short, rising, offset):
    time, columns = cells.simulate.read_wrdata(CASES / name)
    records = cells.sweep_records(time, columns, case_plan(), VDD)
    assert [record["taken"] for record in records] == [True, False]
    assert [record["measured"] for record in records] == pytest.approx([-20, 10], abs=0.01)
    assert [record["first_delay"] for record in records] == pytest.approx([30, 50], abs=0.01)
    assert [record["first_margin"] for record in records] == pytest.approx([1970, 1950], abs=0.01)
    assert [record["held"] for record in records] == [True, True]
    assert [record["held_delay"] for record in records] == pytest.approx([40, 40], abs=0.01)
    assert [record["margin"] for record in records] == pytest.approx([190, 190], abs=0.01)
    assert sorted(record["min_period"] for record in records) == pytest.approx([430, 470], abs=0.01)
    figures = cells.sweep_figures(records, 1)
    assert figures["safe_sweep_min_period_ps"] == pytest.approx(short, abs=0.01)
    assert figures["safe_sweep_worst_rising"] == int(rising)
    assert figures["safe_sweep_worst_offset_ps"] == pytest.approx(offset, abs=0.01)
    assert figures["safe_sweep_runt_edges"] == 0 and figures["safe_sweep_select_faults"] == 0
    assert figures["safe_sweep_held_faults"] == 0
    assert figures["safe_sweep_max_first_delay_ps"] == pytest.approx(50, abs=0.01)
    assert figures["safe_sweep_min_first_margin_ps"] == pytest.approx(1950, abs=0.01)
    assert figures["safe_sweep_min_margin_ps"] == pytest.approx(190, abs=0.01)
    assert "safe_sweep_rise_threshold_ps" not in figures


def test_sweep_records_go_to_a_table(tmp_path):
    time, columns = cells.simulate.read_wrdata(CASES / "safe_short_after_fall.txt")
    records = cells.sweep_records(time, columns, case_plan(), VDD)
    for record in records:
        record.update(run=1, stage="grid")
    cells.write_records(tmp_path / "safe_sweep.csv", records)
    rows = list(csv.DictReader(open(tmp_path / "safe_sweep.csv")))
    assert [row["rising"] for row in rows] == ["True", "False"]
    assert [float(row["min_period"]) for row in rows] == pytest.approx([470, 430], abs=0.01)
    assert [row["taken"] for row in rows] == ["True", "False"]


def test_thresholds_from_measured_offsets():
    records = [{"rising": True, "offset": offset, "measured": offset + 0.5, "taken": taken, "first_delay": 30.0,
                "first_margin": 1900.0, "held": True, "held_delay": 30.0, "margin": 180.0, "min_period": 500.0,
                "runts": 0, "select_faults": 0}
               for offset, taken in ((-10, True), (-5, True), (0, False), (5, False))]
    figures = cells.sweep_figures(records, 1)
    assert figures["safe_sweep_rise_threshold_ps"] == pytest.approx(-2.0)
    assert "safe_sweep_fall_threshold_ps" not in figures


def test_sweep_stops_at_a_moved_chain_and_fails_on_a_misplaced_edge():
    time, columns = cells.simulate.read_wrdata(CASES / "safe_short_after_rise.txt")
    plan = case_plan()
    plan["point_rises"][1] += 1.2e-9
    assert len(cells.sweep_records(time, columns, plan, VDD)) == 1
    plan = case_plan()
    plan["edges"][1] += 8e-12
    with pytest.raises(cells.BenchError):
        cells.sweep_records(time, columns, plan, VDD)


def test_sweep_counts_a_first_flop_that_never_falls():
    time, columns = cells.simulate.read_wrdata(CASES / "safe_short_after_rise.txt")
    columns[4] = np.interp(time, [0, 2.525e-9, 2.535e-9, 1], [0, 0, VDD, VDD])
    records = cells.sweep_records(time, columns, case_plan(), VDD)
    assert [record["taken"] for record in records] == [True, None]
    figures = cells.sweep_figures(records, 1)
    assert figures["safe_sweep_held_faults"] == 1
    assert figures["safe_sweep_max_first_delay_ps"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("held", [
    [(0, 0), (4.735e-9, 0), (4.745e-9, VDD), (8.535e-9, VDD), (8.545e-9, 0)],   # past its LOAD edge
    [(0, 0), (8.535e-9, 0), (8.545e-9, VDD), (1, VDD)],                         # a group late
])
def test_sweep_counts_a_second_flop_out_of_step(held):
    time, columns = cells.simulate.read_wrdata(CASES / "safe_short_after_rise.txt")
    columns[5] = np.interp(time, *zip(*held))
    records = cells.sweep_records(time, columns, case_plan(), VDD)
    assert [record["taken"] for record in records] == [True, False]
    assert records[0]["held"] is None
    assert cells.sweep_figures(records, 1)["safe_sweep_held_faults"] >= 1


def test_sweep_stops_where_a_take_was_not_seen():
    time, columns = cells.simulate.read_wrdata(CASES / "safe_short_after_rise.txt")
    columns[4] = np.zeros_like(time)
    records = cells.sweep_records(time, columns, case_plan(), VDD)
    assert len(records) == 1 and records[0]["taken"] is False
    assert cells.sweep_figures(records, 1)["safe_sweep_held_faults"] == 0


def test_garbled_sweep_waveform_fails():
    with pytest.raises(ValueError):
        cells.simulate.read_wrdata(CASES / "safe_garbled.txt")
    with pytest.raises(cells.simulate.SimulationError):
        cells.simulate.read_wrdata(CASES / "safe_missing.txt")


# SAFE SWEEP IN CHAINS
def test_chains_are_even_and_start_with_safe_rising():
    found = cells.chains(cells.sweep_points())
    assert sum(map(len, found)) == 58 and [len(chain) for chain in found][:-1] == [cells.CHAIN_POINTS] * 7
    assert all(chain[0][0] is True and len(chain) % 2 == 0 for chain in found)
    assert [point for chain in found for point in chain] == cells.sweep_points()
    with pytest.raises(cells.BenchError):
        cells.chains(cells.sweep_points(), 3)


def fake_sweep(monkeypatch, truth):
    """run_sweep with every transient replaced by outcomes from truth(rising, offset); the plans seen are kept."""
    plans = []
    monkeypatch.setattr(cells, "sweep_deck", lambda plan, vdd, name: name)
    monkeypatch.setattr(cells.simulate, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(cells.simulate, "read_wrdata", lambda path: (None, [None] * 14))

    def records(time, columns, plan, vdd):
        plans.append(plan)
        found = []
        for (rising, offset), expected in zip(plan["points"], plan["expected"]):
            taken = truth(rising, offset)
            found.append({"rising": rising, "offset": offset, "measured": offset, "taken": taken,
                          "expected": expected, "min_period": 500.0, "held_delay": 50.0, "margin": 200.0,
                          "runts": 0, "select_faults": 0, "held_changes": 1})
            if taken is not expected:
                break
        return found

    monkeypatch.setattr(cells, "sweep_records", records)
    return plans


def test_sweep_reruns_a_chain_from_its_first_unexpected_point(tmp_path, monkeypatch):
    # SAFE rising is taken at its own LOAD rise up to 20 ps after it, falling up to 10 ps before it
    plans = fake_sweep(monkeypatch, lambda rising, offset: offset < (20 if rising else -10))
    records, runs = cells.run_sweep(tmp_path, 0.7, -300e-12, workers=3)
    grid = [record for record in records if record["stage"] == "grid"]
    assert sorted((r["rising"], r["offset"]) for r in grid) == sorted(cells.sweep_points())
    # before any outcome the split is at the LOAD rise, so three chains miss once: rising at 15 ps,
    # falling at -10 ps, rising at 0 ps; the missed point keeps its record, and its chain reruns in
    # the second wave from the point after it
    assert runs == len(plans) == 8 + 3 + 2 * cells.BISECT_STEPS
    second = sorted(plan["points"][0] for plan in plans[8:11])   # a wave's chains end in any order
    assert second == sorted([(False, 15), (True, 10), (False, 0)])
    assert sum(r["taken"] is not r["expected"] for r in grid) == 3
    assert all(r["taken"] == (r["offset"] < (20 if r["rising"] else -10)) for r in records)
    # both directions bisect side by side, a step of each at a time
    bisected = [r["offset"] for r in records if r["stage"] == "bisection" and r["rising"]]
    assert bisected == pytest.approx([17.5, 18.75, 19.375])
    bisected = [r["offset"] for r in records if r["stage"] == "bisection" and not r["rising"]]
    assert bisected == pytest.approx([-12.5, -11.25, -10.625])


def test_sweep_gives_up_after_its_waves(tmp_path, monkeypatch):
    calls = []
    fake_sweep(monkeypatch, lambda rising, offset: calls.append(1) or None)
    with pytest.raises(cells.BenchError, match="left after"):
        cells.run_sweep(tmp_path, 0.7, -300e-12, workers=2)


# RESET RELEASE COUNT
MUX = 0.13e-9 + 0.4e-9 * np.arange(15)
LAG = 40e-12


def toggled(mux, start, count, lag=LAG):
    """CLK_OUT rises and falls of a toggle that starts on mux[start] and runs for count mux edges."""
    edges = mux[start:start + count] + lag
    return edges[0::2], edges[1::2]


def test_release_clean_starts_on_the_second_mux_edge():
    rises, falls = toggled(MUX, 4, 6)
    found = cells.release_count(rises, falls, MUX, 1.32e-9, 4.2e-9)
    assert found == {"faults": 0, "min_high": pytest.approx(400e-12), "min_low": pytest.approx(400e-12),
                     "missed": 0, "wait": 2}


def test_release_edge_without_a_mux_edge_and_short_high_time():
    # RSTB rises 170 ps after a mux edge and CLK_OUT rises 40 ps later, with no mux edge of its own
    found = cells.release_count([4.34e-9, 4.97e-9, 5.77e-9], [4.57e-9, 5.37e-9], MUX, 4.3e-9)
    assert found["faults"] == 2 and found["wait"] == 0
    assert found["min_high"] == pytest.approx(230e-12) and found["min_low"] == pytest.approx(400e-12)
    # a rise 90 ps after the mux edge but before the release is just as much a fault
    found = cells.release_count([4.22e-9, 4.97e-9], [4.57e-9, 5.37e-9], MUX, 4.15e-9)
    assert found["faults"] == 1 and found["min_high"] == pytest.approx(350e-12)


def test_release_counts_every_short_time_and_picks_the_shortest_in_either_order():
    for shift in ((0, -20e-12), (-20e-12, 0)):
        rises, falls = toggled(MUX, 4, 6)
        falls = falls + np.array([shift[0], shift[1], 0])
        found = cells.release_count(rises, falls, MUX, 1.32e-9)
        assert found["min_high"] == pytest.approx(380e-12)
        assert found["min_low"] == pytest.approx(400e-12)
        assert found["faults"] == 0
    rises, falls = toggled(MUX, 4, 6)
    found = cells.release_count(rises, falls, MUX, 1.32e-9, shortest=401e-12)
    assert found["faults"] == 5


def test_release_counts_a_mux_edge_used_twice_and_a_missed_one():
    rises, falls = toggled(MUX, 4, 6)
    found = cells.release_count(rises, np.sort(np.append(falls, rises[1] + 30e-12)), MUX, 1.32e-9,
                                shortest=0)
    assert found["faults"] == 1
    found = cells.release_count(rises[[0, 2]], falls[[0, 2]], MUX, 1.32e-9)
    assert found["missed"] == 2 and found["faults"] == 0


def test_release_count_fails_on_garbled_or_missing_edges():
    rises, falls = toggled(MUX, 4, 6)
    with pytest.raises(cells.BenchError):
        cells.release_count(rises, [np.nan], MUX, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_count(rises[::-1], falls, MUX, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_count([], [], MUX, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_count(rises[:1], [], MUX, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_count(rises, falls, MUX, 1.32e-9, 1.0e-9)


def test_release_margin_to_the_nearest_clock_rise_either_side():
    clock = [1.35e-9, 1.75e-9, 2.15e-9]
    assert cells.release_margin([1.60e-9], clock, 1.32e-9) == pytest.approx(150e-12)
    assert cells.release_margin([1.42e-9, 1.60e-9], clock, 1.32e-9) == pytest.approx(70e-12)
    assert cells.release_margin([1.20e-9, 1.60e-9], clock, 1.32e-9) == pytest.approx(150e-12)
    assert cells.release_margin([1.60e-9], clock, 1.32e-9, end=2.0e-9) == pytest.approx(150e-12)


def test_release_margin_fails_on_missing_or_garbled_edges():
    clock = [1.35e-9, 1.75e-9]
    with pytest.raises(cells.BenchError):
        cells.release_margin([], clock, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.2e-9], clock, 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.60e-9], [1.35e-9], 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.60e-9], clock, 1.32e-9, end=1.7e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.60e-9], [np.nan, 1.75e-9], 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.60e-9], clock[::-1], 1.32e-9)
    with pytest.raises(cells.BenchError):
        cells.release_margin([1.60e-9], clock, 1.32e-9, end=1.0e-9)


def release_case_plan():
    return {"offsets": [-10, 170], "rises": np.array([1.32e-9, 4.3e-9])}


def test_release_records_from_waveforms():
    time, columns = cells.simulate.read_wrdata(CASES / "release_two_points.txt")
    records = cells.release_records(time, columns, release_case_plan(), VDD)
    assert [record["faults"] for record in records] == [0, 2]
    assert [record["wait"] for record in records] == [2, 0]
    assert [record["after_mux"] for record in records] == pytest.approx([390, 170], abs=0.01)
    assert [record["min_high"] * 1e12 for record in records] == pytest.approx([400, 230], abs=0.01)
    # dm sets the first margin and dh the second, one before and one after its clock rise
    assert [record["margin"] * 1e12 for record in records] == pytest.approx([140, 170], abs=0.01)
    for ordered in (records, records[::-1]):
        figures = cells.release_figures(ordered, 1)
        assert figures["reset_release_faults"] == 2
        assert figures["reset_release_min_high_ps"] == pytest.approx(230, abs=0.01)
        assert figures["reset_release_min_low_ps"] == pytest.approx(400, abs=0.01)
        assert figures["reset_release_min_wait_edges"] == 0
        assert figures["release_margin_ps"] == pytest.approx(140, abs=0.01)


def test_release_margin_reads_rises_of_the_named_nets():
    time, columns = cells.simulate.read_wrdata(CASES / "release_two_points.txt")

    def margins(waves):
        try:
            return [record["margin"] * 1e12 for record in cells.release_records(time, waves, release_case_plan(), VDD)]
        except cells.BenchError:
            return None

    assert margins(columns) == pytest.approx([140, 170], abs=0.01)
    for wrong in (columns[:3] + [columns[4], columns[3], columns[6], columns[5]],
                  columns[:3] + [columns[3], VDD - columns[4], columns[5], VDD - columns[6]],
                  columns[:3] + [columns[5], columns[4], columns[3], columns[6]]):
        found = margins(wrong)
        assert found is None or found != pytest.approx([140, 170], abs=1)
    with pytest.raises(cells.BenchError):
        cells.release_records(time, columns[:6], release_case_plan(), VDD)


def test_release_records_fail_on_a_misplaced_release_or_garbled_file():
    time, columns = cells.simulate.read_wrdata(CASES / "release_two_points.txt")
    plan = release_case_plan()
    plan["rises"][1] += 10e-12
    with pytest.raises(cells.BenchError):
        cells.release_records(time, columns, plan, VDD)
    plan = release_case_plan()
    plan["offsets"].append(0)
    with pytest.raises(cells.BenchError):
        cells.release_records(time, columns, plan, VDD)
    with pytest.raises(ValueError):
        cells.simulate.read_wrdata(CASES / "release_garbled.txt")
    with pytest.raises(cells.BenchError):
        cells.release_figures([], 0)


def test_release_plan_and_reset_source(monkeypatch, tmp_path):
    plan = cells.release_plan([0, 375, -5])
    spacing = cells.RELEASE_SPAN * cells.RING
    references = cells.PHASE_START + cells.RING * cells.RELEASE_FIRST + spacing * np.arange(3)
    assert plan["rises"] == pytest.approx(references + np.array([0, 375e-12, -5e-12]))
    assert plan["falls"] == pytest.approx(plan["rises"][1:] - cells.RELEASE_LOW)
    assert plan["stop"] == pytest.approx(references[-1] + spacing - cells.RELEASE_LOW)
    with pytest.raises(cells.BenchError):
        cells.release_plan([400])
    with pytest.raises(cells.BenchError):
        cells.release_plan([])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    text = cells.release_deck(plan, VDD, "release_0")
    line = next(line for line in text.splitlines() if line.startswith("vrstb"))
    values = [float(word) if word != "{vdd}" else VDD for word in line[line.index("pwl(") + 4:-1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert cells.measure.crossings(time, level, VDD / 2) == pytest.approx(plan["rises"], abs=1e-15)
    assert cells.measure.crossings(time, level, VDD / 2, "fall") == pytest.approx(plan["falls"], abs=1e-15)
    assert "vdrive_safe drive_safe 0 0.7" in text and "wrdata release_0.txt" in text
    assert "v(xsynth.xtoggle.dh) v(xsynth.xtoggle.ch) v(xsynth.xtoggle.dm) v(xsynth.xtoggle.ck)" in text
    assert next(line for line in text.splitlines() if line.startswith(".tran")).endswith(" uic")
    assert ".ic v(xsynth.vcells)=0.7" in text.splitlines()
    with pytest.raises(cells.BenchError):
        cells.reset_lines([1e-9, 2e-9])


def test_mux_edge_offsets_fold_into_one_ring_period():
    time = np.arange(0, 4e-9, 1e-12)
    mux = square(time, cells.PHASE_START - 10e-12 + cells.RING * np.arange(10), 200e-12)
    rise, fall = cells.mux_edge_offsets(time, mux, VDD)
    assert (rise, fall) == pytest.approx((-10, 190), abs=0.1)
    # a start-up pulse before the first phase edge is left out
    mux = square(time, np.concatenate([[2e-12], cells.PHASE_START + 28e-12 + cells.RING * np.arange(3)]), 150e-12)
    rise, fall = cells.mux_edge_offsets(time[:700], mux[:700], VDD)
    assert (rise, fall) == pytest.approx((28, 178), abs=0.1)


def fake_release(monkeypatch, truth, edges=(30.0, 230.0)):
    """run_release with every transient replaced by records from truth(offset) -> faults."""
    chains = []
    monkeypatch.setattr(cells, "release_deck", lambda plan, vdd, name: name)
    monkeypatch.setattr(cells.simulate, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(cells.simulate, "read_wrdata", lambda path: (None, [None] * len(cells.RELEASE_NETS)))
    monkeypatch.setattr(cells, "mux_edge_offsets", lambda time, mux, vdd: edges)

    def records(time, columns, plan, vdd):
        chains.append(plan["offsets"])
        return [{"offset": offset, "after_mux": offset, "faults": truth(offset), "wait": 2, "missed": 0,
                 "min_high": 400e-12, "min_low": 400e-12, "margin": 150e-12} for offset in plan["offsets"]]

    monkeypatch.setattr(cells, "release_records", records)
    return chains


def test_release_bisects_toward_each_mux_edge(monkeypatch, tmp_path):
    chains = fake_release(monkeypatch, lambda offset: 0)
    records, runs, _ = cells.run_release(tmp_path, VDD, cells.release_points(), workers=4)
    assert len(cells.release_points()) == 16 and runs == 4 + 2 * cells.RELEASE_BISECT
    assert all(len(chain) == cells.RELEASE_CHAIN for chain in chains[:4])
    rising = [record["offset"] for record in records[16::2]]
    falling = [record["offset"] for record in records[17::2]]
    assert rising == pytest.approx([37.5, 31.25, 28.125, 29.6875])
    assert falling == pytest.approx([237.5, 231.25, 228.125, 229.6875])


def test_release_bisects_where_the_outcome_changes(monkeypatch, tmp_path):
    fake_release(monkeypatch, lambda offset: int(40 <= offset < 60))
    records, _, _ = cells.run_release(tmp_path, VDD, cells.release_points(), workers=4)
    rising = [record["offset"] for record in records[16::2]]
    assert rising == pytest.approx([37.5, 43.75, 40.625, 39.0625])
    assert cells.release_figures(records, 1)["reset_release_faults"] == 1 + 2


def fake_seed(monkeypatch, rstb_delay=1.5e-12, rstb_rises=1):
    """seed_release with a probe of known mux edges (28 and 230 ps) and RSTB delay; returns the plans."""
    plans = []
    time = np.arange(0, 1.3e-9, 0.5e-12)
    mux = square(time, cells.PHASE_START + 28e-12 + cells.RING * np.arange(4), 202e-12)
    source = cells.PHASE_START + 2.75 * cells.RING
    rstb = square(time, source + rstb_delay + np.arange(rstb_rises) * 30e-12, 10e-12 if rstb_rises > 1 else 1e-9)
    monkeypatch.setattr(cells.mismatch, "draw_for_bench", lambda text, seed, extra=(): (text, []))
    monkeypatch.setattr(cells, "release_deck", lambda plan, vdd, name: name)
    monkeypatch.setattr(cells.simulate, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(cells.simulate, "read_wrdata", lambda path: (time, [mux, mux, rstb] + [mux] * 4))

    def records(time, columns, plan, vdd):
        plans.append(plan)
        return [{"offset": offset, "faults": 0, "margin": 150e-12} for offset in plan["offsets"]]

    monkeypatch.setattr(cells, "release_records", records)
    return plans


def test_seed_releases_sit_either_side_of_the_seeds_own_mux_edges(monkeypatch, tmp_path):
    plans = fake_seed(monkeypatch)
    result = cells.seed_release(tmp_path, VDD, "release-03")
    assert result["edges"] == pytest.approx((28, 230), abs=0.05)
    assert plans[0]["offsets"] == pytest.approx([25.5, 27.5, 227.5, 229.5], abs=0.05)
    assert {record["stage"] for record in result["records"]} == {"release-03"}


def test_seed_release_fails_on_a_probe_without_one_rstb_rise(monkeypatch, tmp_path):
    fake_seed(monkeypatch, rstb_rises=2)
    with pytest.raises(cells.BenchError):
        cells.seed_release(tmp_path, VDD, "release-03")
    fake_seed(monkeypatch, rstb_delay=8e-12)
    with pytest.raises(cells.BenchError):
        cells.seed_release(tmp_path, VDD, "release-03")


def test_fine_sweep_keeps_the_grid_order_within_its_offsets():
    points = cells.sweep_points(tuple(float(offset) for offset in range(-20, 25, 5)))
    assert len(points) == 18 and points[:2] == [(True, -20.0), (False, -20.0)]
    assert points[-2:] == [(True, 0.0), (False, 0.0)]
    assert [len(chain) for chain in cells.chains(points, 6)] == [6, 6, 6]


# POINTER SETUP
def test_word_steps_and_single_bit_words():
    base = cells.word_levels()
    assert cells.word_steps(base) == [16, 15, 15, 15]
    words = cells.setup_words([("i2", False, 300.0), None, ("c3", True, 300.0)])
    assert [cells.word_steps(word) for word in words] == [[16, 15, 15, 15], [12, 11, 11, 11], [12, 11, 11, 11],
                                                          [12, 11, 11, 12]]
    with pytest.raises(cells.BenchError):
        cells.setup_words([("i1", True, 300.0)])


def test_every_setup_point_gives_a_legal_word():
    blocks = cells.setup_points(cells.setup_keys(), [], cells.setup_keys())
    for word in cells.setup_words([item for block in blocks for item in block]):
        assert all(10 <= step <= 16 for step in cells.word_steps(word)) and word[3] == 1


def test_setup_outcome_takes_only_the_new_word():
    old, new = [14, 13, 13, 13], [16, 15, 15, 15]
    assert cells.setup_outcome(np.array(new) * PHASE, old, new) == (True, False)
    assert cells.setup_outcome(np.array(old) * PHASE, old, new) == (False, False)
    # a first cycle between the words is late, one outside them is late and odd
    assert cells.setup_outcome(np.array([15, 15, 15, 15]) * PHASE, old, new) == (False, False)
    assert cells.setup_outcome(np.array([8, 15, 15, 15]) * PHASE, old, new) == (False, True)
    assert cells.setup_outcome(np.array(new) * PHASE * 2, old, new) == (False, True)


def test_setup_outcome_fails_on_a_short_or_garbled_group():
    for periods in ([800e-12] * 3, [800e-12, np.nan, 750e-12, 750e-12], [800e-12, -750e-12, 750e-12, 750e-12]):
        with pytest.raises(cells.BenchError):
            cells.setup_outcome(periods, [16, 15, 15, 15], [14, 13, 13, 13])


def point(bit, rising, setup, taken, delay=400.0, previous=750.0):
    return {"bit": bit, "rising": rising, "setup": setup, "taken": taken, "delay": delay, "previous": previous}


def test_setup_bounds_from_the_measured_setups():
    key = ("i1", False)
    records = [point("i1", False, 220.0, True), point("i1", False, 90.0, False), point("i1", False, 150.0, True),
               point("i1", True, 300.0, False)]
    assert cells.setup_bounds(records, key) == (90.0, 150.0, 0)
    assert cells.setup_bounds([], key) == (None, None, 0)
    # a taken point with less setup than a late one is a reversal, left out on the safe side
    assert cells.setup_bounds(records + [point("i1", False, 80.0, True)], key) == (90.0, 150.0, 1)


def test_a_bit_taken_where_another_was_late_drops_out_in_either_order():
    first, second = ("i1", False), ("c2", True)
    records = [point("i1", False, 120.0, False), point("c2", True, 110.0, True)]
    assert cells.setup_active(records, [first, second]) == [first]
    assert cells.setup_active(records, [second, first]) == [first]
    swapped = [point("i1", False, 120.0, True), point("c2", True, 110.0, False)]
    assert cells.setup_active(swapped, [second, first]) == [second, first]
    swapped.append(point("c2", True, 130.0, False))
    assert cells.setup_active(swapped, [second, first]) == [second]
    # a point taken a few fs above where another was late still drops out
    near = [point("i2", True, 117.718, True), point("c0", False, 117.711, False)]
    assert cells.setup_active(near, [("i2", True), ("c0", False)]) == [("c0", False)]
    assert cells.setup_active(near, [("i2", True), ("c0", False)], tie=0.0) == [("i2", True), ("c0", False)]


def test_setup_points_keep_the_companion_above_its_taken_setup():
    keys = cells.setup_keys(("i1",))
    records = [point("i1", False, 216.0, False), point("i1", True, 216.0, True), point("i1", True, 88.0, False)]
    active = cells.setup_active(records, keys)
    assert active == [("i1", False)]
    assert cells.setup_points(active, records, keys) == [[("i1", False, 344.0), ("i1", True, 236.0)]]
    # from the third step a hold follows an uncertain point on a bit of the last cycle
    assert cells.setup_points(active, records, keys, step=2) == [[("i1", False, 344.0), None, ("i1", True, 236.0)]]
    assert cells.setup_points([("c1", True)], [point("c1", False, 100.0, True)], cells.setup_keys(("c1",)),
                              step=2) == [[("c1", True, 216.0), ("c1", False, 120.0)]]


def test_split_points_keeps_each_bit_in_one_chain():
    blocks = cells.setup_points(cells.setup_keys(), [], cells.setup_keys())
    chains = cells.split_points(blocks, 2)
    assert [len(chain) for chain in chains] == [8, 6]
    for chain in chains:
        assert all(chain[k][0] == chain[k + 1][0] for k in range(0, len(chain), 2))
    assert cells.split_points(blocks[:1], 4) == blocks[:1]


def test_setup_plan_places_each_point_against_the_cycle_before_its_load_edge():
    plan = cells.setup_plan([("i1", False, 315.0), ("i1", True, 15.0)], offset=35e-12)
    assert plan["quarters"] == [2, 3]
    # 750 ps and then 650 ps before the LOAD edge, less the setup and the offset
    assert [entry[3] for entry in plan["points"]] == pytest.approx([400.0, 600.0])
    assert cells.word_steps(plan["points"][1][4]) == [14, 13, 13, 13]
    # the word without I1 runs 400 ps shorter, and the stop leaves room for it to run late
    assert plan["stop"] == pytest.approx(cells.ideal_edges([(0, 15, (1, 0, 0, 0), None)] * 5)[2][4] + 0.5e-9,
                                         abs=1e-13)
    held = cells.setup_plan([("i1", False, 315.0), None, ("i1", True, 15.0)], offset=35e-12)
    assert held["quarters"] == [2, 4]
    with pytest.raises(cells.BenchError):
        cells.setup_plan([("i1", False, 740.0), ("i1", True, 15.0)], offset=35e-12)


def test_launch_offset_from_the_measured_points():
    assert cells.launch_offset([]) == cells.LAUNCH_OFFSET
    records = [point("i1", False, 227.0, True, delay=484.0), point("i1", True, 127.0, True, delay=484.0, previous=650.0),
               point("c0", True, 100.0, True, delay=600.0, previous=800.0)]
    assert cells.launch_offset(records) == pytest.approx(39e-12)


def test_setup_records_of_a_known_waveform():
    plan = cells.setup_plan([("i1", False, 315.0), ("i1", True, 15.0)], offset=35e-12)
    time, columns = cells.simulate.read_wrdata(CASES / "synth_cells_setup_two_points.txt")
    taken, late = cells.setup_records(time, columns, plan, VDD)
    # I1 falls 410 ps after QUARTER, 320 ps before the CLK_OUT rise that ends a 750 ps cycle
    assert taken["taken"] is True and taken["setup"] == pytest.approx(320.0, abs=0.5)
    assert taken["setup_mux"] == pytest.approx(290.0, abs=0.5) and taken["after_rise"] == pytest.approx(35.0, abs=0.5)
    assert taken["lag"] == pytest.approx(20.0, abs=0.5) and taken["previous"] == pytest.approx(750.0, abs=0.5)
    assert late["taken"] is False and late["odd"] is False and late["setup"] == pytest.approx(20.0, abs=0.5)
    assert late["periods"] == "700.0 650.0 650.0 650.0"


def test_setup_records_fail_on_a_misplaced_edge_or_a_bad_file():
    time, columns = cells.simulate.read_wrdata(CASES / "synth_cells_setup_two_points.txt")
    for items in ([("i1", False, 415.0), ("i1", True, 15.0)], [("i0", False, 315.0), ("i0", True, 15.0)]):
        with pytest.raises(cells.BenchError):
            cells.setup_records(time, columns, cells.setup_plan(items, offset=35e-12), VDD)
    plan = cells.setup_plan([("i1", False, 315.0), ("i1", True, 15.0)], offset=35e-12)
    with pytest.raises(cells.BenchError):
        cells.setup_records(time, columns[:-1], plan, VDD)
    time, columns = cells.simulate.read_wrdata(CASES / "synth_cells_setup_truncated.txt")
    with pytest.raises(cells.BenchError):
        cells.setup_records(time, columns, plan, VDD)
    with pytest.raises(ValueError):
        cells.simulate.read_wrdata(CASES / "synth_cells_setup_garbled.txt")
    with pytest.raises(cells.simulate.SimulationError):
        cells.simulate.read_wrdata(CASES / "synth_cells_setup_missing.txt")


def test_setup_deck_launches_each_point_from_its_quarter_edge(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    plan = cells.setup_plan([("c0", False, 315.0), ("c0", True, 103.0)], offset=35e-12)
    text = cells.setup_deck(plan, VDD, "setup_0")
    assert "alaunch0 count1_d quarter_d" in text and "alaunch1 count2_d quarter_d" in text
    assert "clk_delay=4e-10" in text and "clk_delay=6.12e-10" in text
    assert "axor_c0 [one_d toggle0_d toggle1_d] drive_c0_d" in text
    assert "vdrive_i1 drive_i1 0 0.7" in text and "vdrive_c1 drive_c1 0 0\n" in text
    assert "wrdata setup_0.txt" in text and "v(c3)" in text


def fake_setup(monkeypatch, thresholds):
    """run_setup with every transient replaced by outcomes from the least setup of each bit and
    direction, in ps; every point lands at its planned setup."""
    chains = []
    monkeypatch.setattr(cells, "setup_deck", lambda plan, vdd, name: name)
    monkeypatch.setattr(cells.simulate, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(cells.simulate, "read_wrdata", lambda path: (None, [None] * 12))

    def records(time, columns, plan, vdd):
        chains.append(plan["points"])
        return [{"bit": bit, "rising": rising, "target": target, "delay": delay,
                 "taken": target > thresholds[(bit, rising)], "odd": False, "setup": target,
                 "setup_mux": target - 30.0, "after_rise": 100.0, "lag": 20.0,
                 "previous": cells.word_steps(old)[3] * 50.0, "periods": ""}
                for bit, rising, target, delay, old, _ in plan["points"]]

    monkeypatch.setattr(cells, "setup_records", records)
    return chains


@pytest.mark.parametrize("worst", [("i1", False), ("c0", True)])
def test_setup_bisection_finds_the_worst_bit_within_two_ps(tmp_path, monkeypatch, worst):
    thresholds = {key: 0.0 for key in cells.setup_keys()}
    thresholds[("i1", False)] = thresholds[("c0", True)] = 180.0
    thresholds[worst] = 198.7
    chains = fake_setup(monkeypatch, thresholds)
    records, runs, keys = cells.run_setup(tmp_path, VDD, workers=2)
    found, figures = cells.setup_figures(records, keys)
    assert found == worst
    taken, late, reversals = figures[worst]
    assert 198.7 < taken <= 200.7 and late == pytest.approx(taken - 2.0) and reversals == 0
    assert len(chains) == runs and len(chains[0]) == 8 and sum(map(len, chains[:2])) == 14
    # the bits that were never late drop out once the worst one is late with more setup
    assert all(entry[0] in ("i1", "c0") for chain in chains[-2:] for entry in chain)
    assert (tmp_path / "pointer_setup.csv").is_file()


def test_setup_figures_fail_outside_the_bracket(tmp_path, monkeypatch):
    fake_setup(monkeypatch, {key: 600.0 for key in cells.setup_keys(("i1",))})
    records, _, keys = cells.run_setup(tmp_path, VDD, bits=("i1",))
    with pytest.raises(cells.BenchError, match="never taken"):
        cells.setup_figures(records, keys)
    fake_setup(monkeypatch, {key: -100.0 for key in cells.setup_keys(("i1",))})
    records, _, keys = cells.run_setup(tmp_path, VDD, bits=("i1",))
    with pytest.raises(cells.BenchError, match="never late"):
        cells.setup_figures(records, keys)


def test_setup_steps_reach_the_resolution():
    assert cells.setup_steps() == 8
    assert cells.setup_steps((-40.0, 88.0)) == 6 and cells.setup_steps((0.0, 130.0)) == 7
    for bracket in ((100.0, 101.0), (100.0, -40.0)):
        with pytest.raises(cells.BenchError):
            cells.setup_steps(bracket)


def test_a_narrow_bracket_bisects_in_fewer_steps(tmp_path, monkeypatch):
    chains = fake_setup(monkeypatch, {key: 50.3 for key in cells.setup_keys(("c0",))})
    records, runs, keys = cells.run_setup(tmp_path, VDD, bits=("c0",), bracket=(-40.0, 88.0))
    assert runs == len(chains) == 6 and chains[0][0][2] == pytest.approx(24.0)
    taken, late, _ = cells.setup_figures(records, keys)[1][("c0", False)]
    assert 50.3 < taken <= 52.3 and late == pytest.approx(taken - 2.0)
