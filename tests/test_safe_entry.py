import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("synth_cells_entry", ROOT / "benches" / "synth_cells.py")
cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cells)

VDD = 0.7
TEN_THREE = 0xA4CCCD
RESET_WORD = (15, (1, 1, 1, 1))


# LOGIC REPLICA
def test_word_carries_follow_the_accumulator():
    assert cells.entry_word(TEN_THREE, 0) == (10, (0, 0, 0, 1), 0x33334)
    assert cells.entry_word(TEN_THREE, 0x33334)[:2] == (10, (0, 0, 1, 0))
    assert cells.entry_word(0xA80000, 0)[:2] == (10, (0, 1, 0, 1))
    assert cells.entry_word(0xDB3333, 0x33334)[:2] == (13, (0, 1, 1, 1))


def test_reset_word_from_the_third_quarter_rise_after_safe():
    safe = [0] * 4 + [1] * 3 + [0] * 5
    words = cells.entry_launches(safe, [TEN_THREE] * len(safe))
    assert words[:2] == [RESET_WORD] * 2
    assert words[2] == cells.entry_word(TEN_THREE, 0)[:2]
    # SAFE is seen from edge 5, so edges 5 and 6 still run and edge 7 launches the reset word
    assert RESET_WORD not in words[2:6]
    assert words[6] == words[7] == words[8] == RESET_WORD
    # the flops see SAFE low from edge 8, so edge 10 runs again from a cleared accumulator
    assert words[9] == words[2]
    assert words[10] == words[3]


def test_replica_fails_on_unequal_levels():
    with pytest.raises(cells.BenchError):
        cells.entry_launches([0, 0, 0], [TEN_THREE] * 2)


# PLAN
def test_schedule_raises_and_drops_safe_on_counted_edges():
    references, actions = cells.entry_schedule([("fraction", 300.4), ("change", 1200)])
    assert references == [4, 10]
    assert actions[4] == ["safe <= #300 1'b1;"]
    assert actions[6] == [f"safe <= #{cells.ENTRY_HOLD} 1'b0;"]
    assert actions[9] == [f"freq <= #{cells.ENTRY_WRITE} 24'hDB3333;"]
    assert actions[10] == ["safe <= #1200 1'b1;"]
    assert actions[12] == [f"safe <= #{cells.ENTRY_HOLD} 1'b0;", f"freq <= #{cells.ENTRY_WRITE} 24'hA4CCCD;"]


@pytest.mark.parametrize("point", [("fraction", 0.2), ("fraction", -50), ("still", 100)])
def test_schedule_refuses_a_point_outside_its_group_or_case(point):
    with pytest.raises(cells.BenchError):
        cells.entry_schedule([point])


def test_reference_groups_of_both_cases():
    # the first word's last cycle (10 + carry, 550 ps), then three cycles of the second word
    fraction = cells.entry_timing("fraction")
    assert fraction["group"] == pytest.approx(550 + 500 + 500 + 550)
    assert fraction["rise"] == pytest.approx(250)
    assert fraction["load"] == pytest.approx(550)
    # 13.7 from the same accumulator: cycles of 650, 700 and 700 ps
    assert cells.entry_timing("change")["group"] == pytest.approx(550 + 650 + 700 + 700)


def test_ideal_pointer_steps_sixteen_under_safe():
    quarter, rises, loads, words = cells.entry_edges([("fraction", 100.0)])
    periods = np.diff(quarter)
    assert periods[:2] == pytest.approx([3.2e-9] * 2)
    assert words[6] == RESET_WORD and RESET_WORD not in words[2:6]
    assert periods[5] == pytest.approx(3.2e-9)
    assert rises.size and loads.size


def test_grid_covers_one_group_and_the_plan_refuses_a_point_past_it():
    points = cells.entry_points()
    fraction = [offset for case, offset in points if case == "fraction"]
    assert len(fraction) == 16 and len([1 for case, _ in points if case == "change"]) == 8
    assert min(fraction) > 0 and max(fraction) < 2100
    assert np.diff(fraction) == pytest.approx([2100 / 16] * 15)
    with pytest.raises(cells.BenchError):
        cells.entry_plan([("fraction", 2150.0)])


def test_short_points_straddle_the_load_rise():
    points = cells.entry_points(short=True)
    assert [round(offset) for _, offset in points] == [223, 243, 533]


def test_top_launches_as_the_replica(tmp_path):
    points = [("fraction", 700.0), ("change", 1500.0)]
    plan = cells.entry_plan(points)
    image = cells.build_entry_logic(plan, tmp_path, "entry_test")
    assert image == "entry_test_logic.vvp" and (tmp_path / image).is_file()
    bench = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(bench), str(ROOT / "tests" / "rtl" / "safe_entry_tb.sv"),
                    str(tmp_path / "entry_test_logic.sv"), str(ROOT / "rtl" / "synth.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(bench)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^edge (\d+) safe ([01]) word ([01]{4}) ([01]{4})$", output, re.MULTILINE)
    assert len(found) == 40
    launched = [(int(integer, 2), tuple(int(bit) for bit in reversed(carries))) for _, _, integer, carries in found]
    safe = [int(level) for _, level, _, _ in found]
    # SAFE is high at edges 5, 6 and 11, 12 as the logic samples them, and 13.7 runs from edge 10
    assert [n + 1 for n, level in enumerate(safe) if level] == [5, 6, 11, 12]
    _, _, freq = cells.entry_levels(points, plan["references"], 40)
    assert launched == cells.entry_launches(safe, freq)
    assert launched[9][0] == 13 and launched[12] == RESET_WORD


# MEASUREMENT
MUX = np.arange(10) * 400e-12 + 1e-9


def test_unmatched_edges_clean_and_faulty():
    rises, falls = MUX[0::2] + 30e-12, MUX[1::2] + 30e-12
    assert cells.unmatched_edges(rises, falls, MUX).size == 0
    # a fall with no mux edge of its own, and one that shares the mux edge of the rise before it
    extra = np.sort(np.append(falls, MUX[2] + 60e-12))
    assert cells.unmatched_edges(rises, extra, MUX) == pytest.approx([MUX[2] + 60e-12])
    late = falls.copy()
    late[0] = MUX[1] + 150e-12
    assert cells.unmatched_edges(rises, late, MUX) == pytest.approx([MUX[1] + 150e-12])


def test_unmatched_edges_fail_on_garbled_edges():
    with pytest.raises(cells.BenchError):
        cells.unmatched_edges([1e-9, np.nan], [], MUX)
    with pytest.raises(cells.BenchError):
        cells.unmatched_edges(MUX[::-1], [], MUX)


def test_rail_levels_mark_a_pin_between_the_rails():
    time = np.linspace(0, 1e-9, 101)
    waves = [np.full_like(time, VDD), np.where(time < 0.5e-9, 0.0, VDD), np.full_like(time, 0.35)]
    assert cells.rail_levels(time, waves[:2], [0.2e-9, 0.8e-9], VDD) == [(1, 0), (1, 1)]
    assert cells.rail_levels(time, waves, [0.2e-9], VDD) == [None]
    assert cells.word_of((0, 1, 0, 1, 1, 0, 0, 1)) == (10, (1, 0, 0, 1))


def pins_of(time, words, changes):
    """Eight pin waveforms holding each word from its change time, with 20 ps ramps."""
    pins = []
    for bit in range(8):
        wave = np.zeros_like(time)
        for (integer, carries), when in zip(words, changes):
            level = (integer >> bit & 1) if bit < 4 else carries[bit - 4]
            ramp = np.clip((time - when) / 20e-12 + 0.5, 0, 1)
            wave = wave * (1 - ramp) + level * VDD * ramp
        pins.append(wave)
    return pins


def test_launch_finds_the_third_rise_and_its_pin_delay():
    time = np.arange(0, 12e-9, 1e-12)
    quarter = np.array([1e-9, 3e-9, 5e-9, 7e-9, 9e-9])
    running = (10, (0, 0, 1, 0))
    pins = pins_of(time, [running, running, running, RESET_WORD], [0.0, 3.29e-9, 5.29e-9, 7.29e-9])
    launch, edge, arrival = cells.entry_launch(time, pins, quarter, 2.2e-9, VDD)
    assert launch == 3 and edge == pytest.approx(7e-9)
    assert arrival - edge == pytest.approx(290e-12, abs=2e-12)
    # a reset word one edge early is found at the second rise
    early = pins_of(time, [running, RESET_WORD], [0.0, 5.29e-9])
    assert cells.entry_launch(time, early, quarter, 2.2e-9, VDD)[0] == 2
    # none at all
    assert cells.entry_launch(time, pins_of(time, [running], [0.0]), quarter, 2.2e-9, VDD)[0] is None


def test_launch_fails_when_the_run_ends_early_or_a_pin_hangs():
    time = np.arange(0, 8e-9, 1e-12)
    quarter = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    pins = pins_of(time, [(10, (0, 0, 0, 0))], [0.0])
    with pytest.raises(cells.BenchError):
        cells.entry_launch(time, pins, quarter, 4.2e-9, VDD)
    pins[0][:] = 0.35
    with pytest.raises(cells.BenchError):
        cells.entry_launch(time, pins, quarter, 0.5e-9, VDD)


def record(case, offset, catch, **values):
    base = {"case": case, "offset": offset, "to_rise": offset - 300.0, "catch": catch, "faults": 0,
            "min_period": 515.0, "first_delay": 60.0, "first_margin": 400.0, "held_delay": 70.0, "margin": 200.0,
            "launch_delay": 292.0, "reset_setup": 500.0}
    base.update({name: 0 for name in cells.ENTRY_FAULTS})
    base.update(values)
    return base


def test_bracket_between_the_own_load_rise_and_the_next():
    records = [record("fraction", offset, int(offset > 300)) for offset in (100, 250, 350, 900)]
    records.append(record("change", 500, 1))
    assert cells.entry_bracket(records, "fraction") == (250, 350)
    with pytest.raises(cells.BenchError):
        cells.entry_bracket(records, "change")
    records.append(record("fraction", 1000, 0))
    with pytest.raises(cells.BenchError):
        cells.entry_bracket(records, "fraction")


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_the_worst_point_in_either_order(order):
    records = [record("fraction", 250, 0, min_period=515.2, margin=180.0, reset_setup=520.0),
               record("fraction", 350, 1, min_period=489.0, margin=150.0, short_periods=1, faults=1,
                      reset_setup=480.0)][::order]
    figures = cells.entry_figures(records, 2)
    assert figures["safe_entry_faults"] == 1 and figures["safe_entry_short_periods"] == 1
    assert figures["safe_entry_min_period_ps"] == pytest.approx(489.0)
    assert figures["safe_entry_worst_offset_ps"] == pytest.approx(350)
    assert figures["safe_entry_min_margin_ps"] == pytest.approx(150.0)
    assert figures["safe_entry_min_reset_setup_ps"] == pytest.approx(480.0)
    assert figures["safe_entry_fraction_threshold_ps"] == pytest.approx(0.0)


def test_figures_fail_without_points():
    with pytest.raises(cells.BenchError):
        cells.entry_figures([], 0)


def test_records_fail_on_a_garbled_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(cells.BenchError):
        cells.entry_records(time, [time] * 5, cells.entry_plan([("fraction", 100.0)]), VDD)
