import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
NS, US = 1e-9, 1e-6


def node(*changes, start=0):
    """A node's transitions from its level at t = 0: node(0, (t1, 1), (t2, 0))."""
    times, levels = [0.0], [start]
    for moment, level in changes:
        times.append(moment)
        levels.append(level)
    return np.array(times), np.array(levels)


def clock(first, period, stop):
    rises = np.arange(first, stop, period)
    times = np.sort(np.concatenate([[0.0], rises, rises + period / 2]))
    levels = np.array([0] + [1 if k % 2 == 0 else 0 for k in range(times.size - 1)])
    return times, levels


def quiet_events(**nodes):
    events = {name: node() for name in cosim.RECORDED_EVENTS}
    events.update(nodes)
    return events


def state_nodes(changes):
    """state0..state3 for a list of (time, code)."""
    found = {}
    for bit in range(4):
        found[f"state{bit}"] = node(*[(moment, code >> bit & 1) for moment, code in changes])
    return found


# EVENT TABLE
def test_read_events_of_an_eprint_table():
    events = cosim.read_events(CASES / "model_events.txt", ["ref_d", "locked", "state0"])
    assert cosim.edges(events, "ref_d") == pytest.approx([1.0e-9, 5.0e-9])
    assert cosim.edges(events, "ref_d", 0) == pytest.approx([3.0e-9])
    assert cosim.edges(events, "locked") == pytest.approx([4.5e-9])
    assert cosim.level_at(events, "state0", 0.5e-9) == -1
    assert cosim.level_at(events, "state0", 2.5e-9) == 1


def test_read_events_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_events(tmp_path / "absent.txt", ["ref_d"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Time or Step\nref_d\n\nnot a table\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_events(garbled, ["ref_d"])
    with pytest.raises(cosim.CosimError):
        cosim.read_events(CASES / "model_events.txt", ["ref_d", "locked"])


# SETTLING
def test_settle_time_of_known_waves():
    time = np.linspace(0, 1 * US, 1001)
    target = np.full(time.size, 0.425)
    vctrl = 0.425 * (1 - np.exp(-time / (50 * NS)))
    settled = cosim.settle_time(time, [vctrl], target, 1e-3, 0.0, time[-1])
    assert settled == pytest.approx(50 * NS * math.log(425), abs=1.5 * NS)
    later = cosim.settle_time(time, [vctrl, vctrl - 0.002], 0.425, 1e-3, 0.0, time[-1])
    assert later is None
    assert cosim.settle_time(time, [vctrl], target, 1e-3, 0.0, 200 * NS) is None


# COLD START, RELOCK, LOST REFERENCE
def start_events():
    return quiet_events(rstb=node((20 * NS, 1)), locked=node((1.92 * US, 1), (2.13 * US, 0), (3.9 * US, 1)),
                        **state_nodes([(24 * NS, 1), (0.425 * US, 2), (1.5 * US, 3), (1.92 * US, 4)]))


def test_cold_start_from_rstb():
    time = np.linspace(0, 3 * US, 3001)
    vhold = np.full(time.size, 0.424)
    vctrl = np.where(time < 0.3 * US, 0.424 * time / (0.3 * US), 0.424)
    found = bench.cold_start(start_events(), time, {"vctrl": vctrl, "vc1": vctrl, "vhold": vhold}, 20 * NS)
    assert found["lock"] == pytest.approx(1.90 * US)
    assert found["first_window"] == pytest.approx(0.405 * US)
    assert found["precharge"] == pytest.approx(0.3 * US - 20 * NS - 1e-3 / 0.424 * 0.3 * US, abs=1.5 * NS)


def test_cold_start_refuses_a_run_without_lock():
    events = start_events()
    events["locked"] = node()
    time = np.linspace(0, 3 * US, 31)
    with pytest.raises(bench.BenchError):
        bench.cold_start(events, time, {"vctrl": time, "vc1": time, "vhold": time}, 20 * NS)


def test_relock_needs_lock_to_fall_and_rise():
    assert bench.relock(start_events(), 2.129 * US) == pytest.approx(3.9 * US - 2.129 * US)
    steady = quiet_events(locked=node((1.9 * US, 1)))
    with pytest.raises(bench.BenchError):
        bench.relock(steady, 2.129 * US)


def loss_events(flag_at=4.141 * US, relocked=7.005 * US):
    reference = clock(1 * NS, 4 * NS, 4.104 * US)
    return quiet_events(ref_d=reference, ref_lost=node((flag_at, 1), (5.113 * US, 0)),
                        locked=node((3.9 * US, 1), (flag_at, 0), (relocked, 1)))


def test_reference_loss_figures():
    time = np.linspace(4 * US, 8 * US, 4001)
    vctrl = np.where(time < 4.104 * US, 0.43, 0.43 - 0.002 * (time - 4.104 * US) / US)
    found = bench.reference_loss(loss_events(), time, vctrl, 4.104 * US, 5.104 * US)
    assert found["latency"] == pytest.approx(4.141 * US - 4.101 * US)
    assert found["droop"] == pytest.approx(0.002, rel=1e-3)
    assert found["relock"] == pytest.approx(7.005 * US - 5.104 * US)


def test_reference_loss_refuses_a_flag_that_never_rose():
    time = np.linspace(4 * US, 8 * US, 401)
    with pytest.raises(bench.BenchError):
        bench.reference_loss(loss_events(flag_at=6 * US), time, np.full(time.size, 0.43), 4.104 * US, 5.104 * US)


def test_temperature_hold_in_lock_and_out_of_it():
    time = np.linspace(0, 14 * US, 1401)
    vctrl = np.linspace(0.45, 0.41, time.size)
    held = quiet_events(locked=node((2.0 * US, 1)), band3=node((0.5 * US, 1)), band0=node((0.5 * US, 1)))
    found = bench.temperature_hold(held, time, vctrl, 3.5 * US, 13.5 * US)
    assert found["held"] and found["band"] == 9
    assert found["vctrl_start"] == pytest.approx(0.45 - 0.04 * 3.5 / 14)
    lost = quiet_events(locked=node((2.0 * US, 1), (9 * US, 0), (9.5 * US, 1)))
    assert not bench.temperature_hold(lost, time, vctrl, 3.5 * US, 13.5 * US)["held"]
    late = quiet_events(locked=node((4.0 * US, 1)))
    assert not bench.temperature_hold(late, time, vctrl, 3.5 * US, 13.5 * US)["held"]


# PERIODS
def output_events(short_at):
    """CLK_OUT at 500 ps with one short period at short_at. QUARTER at 2.6 ns while SAFE is high, up to 1 us,
    then at 2 ns, with one period of 1.99 ns in SAFE and one of 1.97 ns after it."""
    rises = list(np.arange(0.1 * US, 2 * US, 0.5 * NS))
    index = int(np.searchsorted(rises, short_at))
    rises = rises[:index] + [value - 12e-12 for value in rises[index:]]
    quarter = list(np.arange(0.1 * US, 1.0 * US, 2.6 * NS)) + list(np.arange(1.0 * US, 2 * US, 2.0 * NS))
    quarter = [value - 0.61 * NS if k > 10 else value for k, value in enumerate(quarter)]
    quarter = [value - 30e-12 if k > 400 else value for k, value in enumerate(quarter)]
    return quiet_events(clk_out=node(*[(t, 1) for t in rises], *[(t + 0.25 * NS, 0) for t in rises]),
                        quarter=node(*sorted([(t, 1) for t in quarter] + [(t + 1 * NS, 0) for t in quarter])),
                        safe=node((1.0 * US, 0), start=1))


def sorted_node(events, name):
    times, levels = events[name]
    order = np.argsort(times, kind="stable")
    events[name] = (times[order], levels[order])
    return events


@pytest.mark.parametrize("short_at", [0.3 * US, 1.7 * US])
def test_output_periods_find_the_shortest_anywhere(short_at):
    events = sorted_node(output_events(short_at), "clk_out")
    found = bench.output_periods(events, 0.0)
    assert found["clock"] == pytest.approx(488e-12, abs=1e-15)
    assert found["quarter_safe"] == pytest.approx(1.99e-9, abs=1e-15)
    assert found["quarter_running"] == pytest.approx(1.97e-9, abs=1e-15)
    assert found["violations"] == 1


def test_quarter_classes_in_both_orders():
    edges = np.arange(0, 20) * 2e-9
    early = cosim.quarter_classes(edges, np.array([0.0, 10e-9]), np.array([1, 0]))[2]
    late = cosim.quarter_classes(edges, np.array([0.0, 10e-9]), np.array([0, 1]))[2]
    assert early.tolist() == [True] * 4 + [False] * 15
    # the first whole period after SAFE rises may still run the programmed word
    assert late.tolist() == [False] * 6 + [True] * 13


def test_output_periods_refuse_a_run_without_periods():
    with pytest.raises(bench.BenchError):
        bench.output_periods(quiet_events(), 0.0)


# BLOCK MEASUREMENTS
def test_stair_frequency_of_settled_dying_and_stopped_rings():
    time = np.linspace(0, 10 * NS, 20001)
    vreg = np.full(time.size, 0.27)
    settled = 0.27 * np.sin(2 * math.pi * 0.45e9 * time)
    assert bench.stair_frequency(time, settled, vreg, 2 * NS, 10 * NS) == pytest.approx(0.45e9, rel=1e-3)
    dying = settled * np.exp(-time / (3 * NS))
    assert bench.stair_frequency(time, dying, vreg, 2 * NS, 10 * NS) == 0.0
    slowing = 0.27 * np.sin(2 * math.pi * 0.45e9 * time * (1 - time / (40 * NS)))
    assert bench.stair_frequency(time, slowing, vreg, 2 * NS, 10 * NS) == 0.0
    assert bench.stair_frequency(time, np.full(time.size, 0.1), vreg, 2 * NS, 10 * NS) == 0.0
    with pytest.raises(bench.BenchError):
        bench.stair_frequency(time, settled, vreg, 11 * NS, 12 * NS)


def test_chain_delays_of_known_edges():
    time = np.linspace(0, 12 * NS, 120001)
    ring_wave = np.sin(2 * math.pi * 2.5e9 * time)
    buffered = 0.35 + 0.35 * np.sign(np.sin(2 * math.pi * 2.5e9 * (time - 30e-12)))
    fb_rises = np.arange(1.2 * NS, 12 * NS, 4 * NS) + 30e-12 + 45e-12
    divided = np.zeros(time.size)
    for rise in fb_rises:
        divided[(time >= rise) & (time < rise + 2 * NS)] = 0.7
    buffer_delay, divider_delay, feedback = bench.chain_delays(time, ring_wave, buffered, divided, 0.7, 1 * NS)
    assert buffer_delay == pytest.approx(30e-12, abs=0.2e-12)
    assert divider_delay == pytest.approx(45e-12, abs=0.2e-12)
    assert feedback.size == 3
    with pytest.raises(bench.BenchError):
        bench.chain_delays(time, ring_wave, buffered, np.zeros(time.size), 0.7, 1 * NS)


def test_buffer_table_keeps_the_points_near_its_level():
    voltage = np.arange(0, 0.485, 0.005)
    current = np.where(voltage < 0.42, 3.5e-3 * np.tanh((0.4225 - voltage) / 0.02), -4e-4 * np.tanh((voltage - 0.4225) / 0.01))
    table_v, table_i = bench.buffer_table(voltage, current)
    assert table_v[0] == 0 and table_v[-1] == pytest.approx(0.48)
    near = [v for v in voltage if abs(v - 0.42) < 0.025]
    assert all(any(abs(v - kept) < 1e-12 for kept in table_v) for v in near)
    assert len(table_v) < voltage.size / 2
    with pytest.raises(bench.BenchError):
        bench.buffer_table(voltage, np.abs(current))
    with pytest.raises(bench.BenchError):
        bench.buffer_table(voltage[::-1], current[::-1])
