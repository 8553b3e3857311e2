import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("synth_bench", ROOT / "benches" / "synth.py")
synth = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(synth)

PHASE = 50e-12
DELAY = 30e-12  # CLK_OUT to QUARTER


def flying_adder(writes, cycles=120, first_word=0xA00000, late=(), phase=PHASE, safe=0):
    """Edges of an ideal flying adder whose pointer loads each group one output cycle after its QUARTER edge.

    The first cycle of a hand-off listed in late keeps the old word's integer. The first cycle and the
    groups launched at the first safe QUARTER edges step S = 16, as the pointer does under SAFE."""
    clock, quarter, steps = [0.0], [], {0: 16} if safe else {}
    total, previous = 0, first_word
    for cycle in range(cycles):
        if cycle % 4 == 0:
            edge = clock[-1] + DELAY
            quarter.append(edge)
            word = first_word
            for when, new in writes:
                if when < edge:
                    word = new
            for k in range(4):
                before, total = total, total + (word & 0xFFFFF)
                steps[cycle + 1 + k] = (word >> 20) + int((total >> 20) != (before >> 20))
                if len(quarter) <= safe:
                    steps[cycle + 1 + k] = 16
            for number in late:
                when = writes[number][0]
                if when < edge and (len(quarter) == 1 or when >= quarter[-2]):
                    steps[cycle + 1] = previous >> 20
            previous = word
        clock.append(clock[-1] + steps.get(cycle, 10) * phase)
    return np.array(clock), np.array(quarter)


def handoff_run(positions, late=(), words=(0xF80000, 0xA00000, 0xB80000, 0xC80000)):
    """Hand-offs placed in the given output cycle of a group, every third group from the sixth."""
    writes, word = [], 0xA00000
    clock, quarter = flying_adder([])
    for number, (position, new) in enumerate(zip(positions, words)):
        clock, quarter = flying_adder(writes)
        edge = quarter[6 + 3 * number]
        cycle = (word >> 20) * PHASE
        writes.append((edge + (0.5 * cycle if position == 3 else (position + 1.5) * cycle), new))
        word = new
    clock, quarter = flying_adder(writes, late=late)
    groups = synth.reference_groups(quarter, writes, 0xA00000)
    return clock, quarter, [when for when, _ in writes], groups


def test_reference_carries():
    for word, carries in ((0xA80000, (0, 1, 0, 1)), (0xA40000, (0, 0, 0, 1)), (0xF00000, (0, 0, 0, 0))):
        groups = synth.reference_groups([1e-9, 3e-9], [], word)
        assert [group[2] for group in groups] == [carries, carries]
        assert groups[0][1] == word >> 20


def test_reference_counts_a_tenth():
    groups = synth.reference_groups(np.arange(10) * 2e-9, [], 0xA1999A)
    assert sum(sum(group[2]) for group in groups) == 4


def test_reference_takes_write_before_edge():
    groups = synth.reference_groups([1e-9, 3e-9, 5e-9], [(2e-9, 0xF00000)], 0xA00000)
    assert [group[1] for group in groups] == [10, 15, 15]


def test_one_cycle_hand_off_at_every_position():
    clock, quarter, handoffs, groups = handoff_run([0, 1, 2, 3])
    assert synth.positions(clock, quarter, handoffs) == [0, 1, 2, 3]
    assert synth.switch_cycles(clock, quarter, handoffs, groups, PHASE) == [1, 1, 1, 1]


def test_late_hand_off_counts_two_in_either_order():
    for late, expected in (((0,), [2, 1, 1, 1]), ((1,), [1, 2, 1, 1])):
        clock, quarter, handoffs, groups = handoff_run([0, 1, 2, 3], late=late)
        counts = synth.switch_cycles(clock, quarter, handoffs, groups, PHASE)
        assert counts == expected
        assert max(counts) == 2


def test_wrong_phase_step_is_not_the_new_word():
    clock, quarter, handoffs, groups = handoff_run([0, 1, 2, 3])
    assert synth.switch_cycles(clock, quarter, handoffs, groups, PHASE * 1.02) == [1, 1, 1, 1]
    assert max(synth.switch_cycles(clock, quarter, handoffs, groups, PHASE * 2)) > 2


def test_min_period_either_order():
    regular = np.arange(20) * 500e-12
    for index in (3, 15):
        edges = regular.copy()
        edges[index:] -= 10e-12
        assert synth.min_period(edges, 0.0) == pytest.approx(490e-12)
    edges = regular.copy()
    edges[2:] -= 100e-12
    assert synth.min_period(edges, 1e-9) == pytest.approx(500e-12)


def test_min_period_needs_two_edges():
    with pytest.raises(synth.BenchError):
        synth.min_period([1e-9, 2e-9], 1.5e-9)


def test_garbled_inputs_fail():
    clock, quarter, handoffs, groups = handoff_run([0, 1, 2, 3])
    with pytest.raises(synth.BenchError):
        synth.switch_cycles(clock, quarter, [], groups, PHASE)
    with pytest.raises(synth.BenchError):
        synth.switch_cycles(clock, quarter, handoffs[::-1], groups, PHASE)
    with pytest.raises(synth.BenchError):
        synth.switch_cycles(clock, quarter, [clock[-1] + 1e-9], groups, PHASE)
    with pytest.raises(synth.BenchError):
        synth.switch_cycles(clock, quarter, handoffs, groups[:10], PHASE)


def test_launched_groups_read_bits_in_order():
    time = np.linspace(0, 4e-9, 401)
    high = np.full_like(time, 0.7)
    low = np.zeros_like(time)
    bits = [high, low, high, low, low, high, low, high]  # I = 1010, C3..C0 = 0101
    groups = synth.launched_groups([1e-9, 3e-9], time, bits, 0.7)
    assert groups == [(1e-9, 10, (1, 0, 1, 0))]


def test_launched_groups_refuse_a_bit_between_rails():
    time = np.linspace(0, 4e-9, 401)
    bits = [np.zeros_like(time)] * 7 + [np.full_like(time, 0.35)]
    with pytest.raises(synth.BenchError):
        synth.launched_groups([1e-9, 3e-9], time, bits, 0.7)
    with pytest.raises(synth.BenchError):
        synth.launched_groups([1e-9, 3e-9], time, bits[:7], 0.7)


def test_schedule_covers_each_position_and_step():
    entries = synth.schedule(1)
    assert sorted({entry[3] for entry in entries}) == [0, 1, 2, 3]
    assert [entry[2] for entry in entries] == synth.WORDS[1:]
    full = synth.schedule(4)
    for step in zip(synth.WORDS, synth.WORDS[1:]):
        seen = set()
        word = synth.WORDS[0]
        for entry in full:
            if (word, entry[2]) == step:
                seen.add(entry[3])
            word = entry[2]
        assert seen == {0, 1, 2, 3}


def scheduled_run(entries, safe=synth.SAFE_GROUPS):
    """An ideal flying adder under SAFE for its first groups, written on the bench's schedule, with the
    QUARTER edges counted from the first."""
    writes = []
    for edge, delay, word, _ in entries:
        _, quarter = flying_adder(writes, safe=safe)
        writes.append((quarter[edge - 1] + delay * 1e-12, word))
    clock, quarter = flying_adder(writes, safe=safe)
    return clock, quarter, writes


def test_schedule_lands_each_hand_off_in_its_position_after_the_safe_groups():
    for rounds in (1, 4):
        entries = synth.schedule(rounds)
        clock, quarter, writes = scheduled_run(entries)
        handoffs = [when for when, _ in writes]
        assert synth.positions(clock, quarter, handoffs) == [entry[3] for entry in entries]
        groups = synth.reference_groups(quarter, writes, 0xA00000)
        assert synth.switch_cycles(clock, quarter, handoffs, groups, PHASE) == [1] * len(entries)
        assert synth.safe_groups(clock, quarter, PHASE) == synth.SAFE_GROUPS


def test_run_stops_just_after_the_last_group():
    entries = synth.schedule(synth.ROUNDS)
    clock, quarter, _ = scheduled_run(entries)
    last = int(np.searchsorted(clock, quarter[entries[-1][0]], side="right")) + 4
    # The model's first QUARTER edge comes in its first cycle, the pointer's in its second.
    needed = synth.FIRST_CLOCK + (synth.RESET_CYCLES - 1) * synth.SAFE_STEP * PHASE + clock[last]
    available = synth.run_length(entries) - synth.TIMES["reset"] - synth.TAIL
    assert needed < available < needed * (1 + synth.RING_TOLERANCE) + 0.1e-9


def test_words_start_in_the_trim_window_and_safe_falls_between_load_rises():
    for stretch in synth.STRETCHES:
        times = synth.stretched(stretch)
        # The ring may still run up to 15% fast while the pointer steps S = 16.
        for speed in (1.0, 1 / 0.85):
            cycle = synth.SAFE_STEP * PHASE / speed
            for first_clock in (0.45e-9 / speed, synth.FIRST_CLOCK):
                start = times["reset"] + first_clock
                words = start + (synth.RESET_CYCLES + 4 * synth.SAFE_GROUPS) * cycle
                assert words > synth.TRIM_FROM * stretch
                first_quarter = start + (synth.RESET_CYCLES - 1) * cycle
                assert times["reset"] < times["logic"] < first_quarter - 10 * synth.RELEASE_WINDOW
                # LOAD rises half a cycle before each group's first edge
                rises = [start + (synth.RESET_CYCLES - 0.5 + 4 * group) * cycle for group in range(synth.SAFE_GROUPS)]
                assert rises[0] + 0.5e-9 < times["safe"] < rises[1] - 0.5e-9


def test_safe_groups_counts_whole_groups_of_sixteen():
    for safe in (1, 2, 3):
        clock, quarter = flying_adder([], safe=safe)
        assert synth.safe_groups(clock, quarter, PHASE) == safe
    clock, quarter = flying_adder([], safe=2)
    assert synth.safe_groups(clock, quarter[1:], PHASE) == 1
    # A ring still 15% fast in the SAFE groups, or 1% slow in the words
    assert synth.safe_groups(clock, quarter, PHASE * 1.15) == 2
    assert synth.safe_groups(clock, quarter, PHASE * 0.99) == 2
    with pytest.raises(synth.BenchError, match="record ends"):
        synth.safe_groups(clock[:6], quarter, PHASE)
    with pytest.raises(synth.BenchError, match="record ends"):
        synth.safe_groups(clock, quarter[:2], PHASE)


def test_bench_top_writes_on_schedule(tmp_path):
    entries = synth.schedule(1)
    image = synth.build_logic(entries, tmp_path)
    assert image.is_file() and image.parent == tmp_path
    text = next(tmp_path.glob("*.sv")).read_text()
    for edge, delay, word, _ in entries:
        assert f"{edge}: begin freq <= #{delay} 24'h{word:06X};" in text
    assert synth.build_logic(entries, tmp_path) == image


# MISMATCH SEEDS
def test_worst_figures_in_either_order():
    runs = [{"seed": "synth-01", "shortest": 496e-12, "cycles": 1},
            {"seed": "synth-02", "shortest": 489e-12, "cycles": 1},
            {"seed": "synth-03", "shortest": 493e-12, "cycles": 2}]
    for order in (runs, runs[::-1]):
        assert synth.worst_figures(order) == ("synth-02", pytest.approx(489e-12), "synth-03", 2)


def test_seed_deck_draws_the_synthesizer_too(ip_environment):
    tmp_path = ip_environment
    deck = synth.circuit("../cosim/logic.vvp", 0.7, 7, 0.4242, synth.TIMES, 50e-9, synth.MAX_STEP)
    text, devices = synth.mismatch.draw_for_bench(deck, "synth-01", extra=[ROOT / "spice" / "synthesizer.sp"])
    assert "synthesizer.sp" not in "".join(line for line in text.splitlines() if line.startswith(".include"))
    assert any(device["path"].lower().startswith("xsynthesizer.xpointer.") for device in devices)
    assert any(device["path"].lower().startswith("xsynthesizer.xtoggle.") for device in devices)
    assert len({device["path"].lower() for device in devices}) == len(devices)
    top = [line for line in text.split(".ends")[-1].splitlines() if line.startswith("N")]
    assert top and not any("delvtrand" in line for line in top)
    assert "alogic [quarter_d logic_rstb_d]" in text


def test_short_run_loads_the_phases_with_the_mux_and_draws_the_same_offsets(ip_environment):
    tmp_path = ip_environment
    extra = [ROOT / "spice" / "synthesizer.sp"]
    full, full_devices = synth.mismatch.draw_for_bench(
        synth.circuit("../cosim/logic.vvp", 0.7, 7, 0.4242, synth.TIMES, 50e-9, synth.MAX_STEP), "synth-04", extra=extra)
    short, short_devices = synth.mismatch.draw_for_bench(
        synth.trim_circuit(0.7, 7, 0.4242, synth.TRIM_STOP, synth.MAX_STEP), "synth-04")
    oscillator = {d["path"]: d["delvtrand"] for d in full_devices if not d["path"].lower().startswith("xsynthesizer.")}
    short_offsets = {d["path"]: d["delvtrand"] for d in short_devices}
    assert oscillator and all(short_offsets[path] == offset for path, offset in oscillator.items())
    load = [path for path in short_offsets if path not in oscillator]
    assert load and all(path.lower().startswith("xload.") for path in load)
    assert len(load) == sum(d["path"].lower().startswith("xsynthesizer.xmux.") for d in full_devices)
    assert "d_cosim" not in short and "d_cosim" in full and "xsynthesizer" not in short.lower()
    assert ".options method=trap klu" in short and ".options method=trap klu" in full
    assert "wrdata waves.txt v(ph0)\n" in short


def test_seed_table_keeps_a_failed_seed_in_place(tmp_path, capsys):
    runs = [{"seed": "synth-03", "shortest": 493e-12, "cycles": 1, "phase": 50e-12, "vctrl": 0.42412},
            {"seed": "synth-01", "shortest": 496e-12, "cycles": 1, "phase": 50.1e-12, "vctrl": 0.42501}]
    synth.write_seeds(tmp_path, runs, {"synth-02": synth.BenchError("the ring ran at 2.530 GHz")}, "band 7")
    rows = (tmp_path / "seeds.txt").read_text().splitlines()
    assert [row.split()[0] for row in rows[1:4]] == ["synth-01", "synth-02", "synth-03"]
    assert "failed: the ring ran at 2.530 GHz" in rows[2]
    assert rows[-1] == "band 7"
    assert rows[1].split()[-1] == "0.42501" and rows[3].split()[-1] == "0.42412"


# VCTRL TRIM OF A SEED
def ring_wave(frequency, stop=synth.TRIM_STOP + 1e-9, wobble=0.0):
    time = np.arange(0, stop, 0.5e-12)
    phase = 2 * np.pi * frequency * time + wobble * np.sin(2 * np.pi * 0.3e9 * time)
    return time, 0.35 + 0.35 * np.sin(phase)


def test_trim_moves_a_fast_ring_down_and_a_slow_one_up():
    for frequency, sign in ((2.53e9, -1), (2.47e9, 1)):
        time, wave = ring_wave(frequency)
        trimmed, measured = synth.trimmed_control(time, wave, 0.7, 0.424, 15e9, "synth-01")
        assert measured == pytest.approx(frequency, rel=1e-4)
        assert trimmed - 0.424 == pytest.approx((2.5e9 - frequency) / 15e9, rel=1e-3)
        assert np.sign(trimmed - 0.424) == sign


def test_trim_fails_on_an_unsettled_or_missing_ring():
    time, wave = ring_wave(2.5e9, wobble=0.5)
    with pytest.raises(synth.BenchError, match="not settled"):
        synth.trimmed_control(time, wave, 0.7, 0.424, 15e9, "synth-02")
    time = np.arange(0, synth.TRIM_STOP, 1e-12)
    with pytest.raises(synth.BenchError, match="too few"):
        synth.trimmed_control(time, np.zeros_like(time), 0.7, 0.424, 15e9, "synth-03")


def slow_start_wave(stop=2 * synth.TRIM_STOP + 1e-9):
    """A ring whose frequency falls to 2.5 GHz with a 2 ns time constant, 3% fast at 6 ns as seed synth-10's was."""
    time = np.arange(0, stop, 0.5e-12)
    frequency = 2.5e9 * (1 + 0.6 * np.exp(-time / 2e-9))
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
    return time, 0.35 + 0.35 * np.sin(phase)


def test_a_slowly_settling_ring_is_trimmed_in_the_stretched_window():
    time, wave = slow_start_wave()
    with pytest.raises(synth.Unsettled):
        synth.trimmed_control(time, wave, 0.7, 0.424, 15e9, "synth-10")
    trimmed, measured = synth.trimmed_control(time, wave, 0.7, 0.424, 15e9, "synth-10", stretch=synth.STRETCHES[-1])
    assert measured == pytest.approx(2.5e9, rel=2e-3)


def test_stretched_releases_keep_their_spacing_and_lengthen_the_run():
    entries = synth.schedule(synth.ROUNDS)
    times = synth.stretched(2.0)
    for name in ("reset", "logic", "safe"):
        assert times[name] - synth.TIMES[name] == pytest.approx(synth.TRIM_STOP)
    assert synth.stretched(1.0) == synth.TIMES
    assert synth.run_length(entries, times) - synth.run_length(entries) == pytest.approx(synth.TRIM_STOP)


# CO-SIMULATION BACK-STEPS
def test_short_cosim_backstep_is_let_through_and_nothing_else():
    assert synth.cosim_backup("Error: time reversal (2.048e-08->2.047890877e-08) in Icarus Shim VPI!")
    assert not synth.cosim_backup("Error: time reversal (2.048e-08->2.0470e-08) in Icarus Shim VPI!")   # 10 ps
    assert not synth.cosim_backup("Error: time reversal (2.047e-08->2.048e-08) in Icarus Shim VPI!")    # forward
    assert not synth.cosim_backup("Error: no such vector v(clk_out)")
    assert not synth.cosim_backup("Error: time reversal in Icarus Shim VPI!")


def test_log_with_a_short_backstep_passes_and_any_other_error_fails():
    simulate = synth.simulate
    finished = "\nNo. of Data Rows : 16584\n"
    backstep = "Error: time reversal (2.048e-08->2.047890877e-08) in Icarus Shim VPI!\n"
    simulate.check_log(backstep + finished, benign=synth.cosim_backup)
    with pytest.raises(simulate.SimulationError, match="time reversal"):
        simulate.check_log(backstep + finished)
    with pytest.raises(simulate.SimulationError, match="singular"):
        simulate.check_log(backstep + "Error: singular matrix\n" + finished, benign=synth.cosim_backup)


# SOLVER FALLBACK
def test_a_lost_operating_point_runs_again_on_the_sparse_solver(tmp_path, monkeypatch):
    seen = []

    def run_deck(text, where, name, minutes=30, benign=None):
        seen.append(text)
        if " klu" in text:
            raise synth.simulate.SimulationError(f"{name}.log: Error: Transient op failed, timestep too small")
        return "finished"

    monkeypatch.setattr(synth.simulate, "run_deck", run_deck)
    text = f"title\n{synth.OPTIONS}\nr1 a 0 1k\n.end\n"
    assert synth.run_on_either_solver(text, tmp_path, "trim") == "finished"
    assert len(seen) == 2 and " klu" not in seen[1] and "rshunt=1e9" in seen[1]


def test_any_other_error_is_not_retried(tmp_path, monkeypatch):
    def run_deck(text, where, name, minutes=30, benign=None):
        raise synth.simulate.SimulationError(f"{name}.log: Error: no such vector v(clk_out)")

    monkeypatch.setattr(synth.simulate, "run_deck", run_deck)
    with pytest.raises(synth.simulate.SimulationError, match="no such vector"):
        synth.run_on_either_solver(f"title\n{synth.OPTIONS}\n.end\n", tmp_path, "synth")


# FIRST LAUNCH AFTER THE LOGIC'S RESET
RELEASE = 5.01e-9
WORD = 0xDFD70A               # 13.99
HELD_OUT = [RELEASE + 7e-12, 8.217e-9, 11.417e-9, 13.417e-9, 15.417e-9, 17.417e-9]


def logic_waves(quarter_edges, first, word=WORD, vdd=0.7):
    """Outputs I3..I0, C3..C0 of an ideal logic that holds its reset word until quarter_edges[first] and
    launches the accumulator's words from there, 40 ps after each edge."""
    quarter_edges = np.asarray(quarter_edges)
    time = np.arange(0, quarter_edges[-1] + 2e-9, 1e-12)
    groups = [(edge, *synth.RESET_WORD) for edge in quarter_edges[:first]]
    groups += synth.reference_groups(quarter_edges[first:], [], word)
    bits = np.zeros((8, time.size))
    for edge, integer, carries in groups:
        after = time >= edge + 40e-12
        for k in range(4):
            bits[3 - k, after] = vdd * (integer >> k & 1)
            bits[7 - k, after] = vdd * carries[k]
    return time, list(bits)


def test_launch_just_after_the_release_starts_the_reference():
    time, bits = logic_waves(HELD_OUT, 0)
    edges, launched = synth.checked_launches(time, np.array(HELD_OUT), bits, 0.7, RELEASE, [], WORD)
    assert edges[0] == pytest.approx(HELD_OUT[0])
    assert launched[0][1:] == (13, (0, 1, 1, 1)) and launched[1][1:] == (13, (1, 1, 1, 1))
    # A reference started one group late, as a fixed cut 20 ps after the release gave it, differs
    late = synth.reference_groups(HELD_OUT[1:-1], [], WORD)
    assert late[0][1:] == (13, (0, 1, 1, 1)) != launched[1][1:]


def test_an_edge_inside_the_window_may_launch_at_the_next_one():
    time, bits = logic_waves(HELD_OUT, 1)
    edges, launched = synth.checked_launches(time, np.array(HELD_OUT), bits, 0.7, RELEASE, [], WORD)
    assert edges[0] == pytest.approx(HELD_OUT[1]) and launched[0][1:] == (13, (0, 1, 1, 1))


def test_a_late_or_early_launch_fails():
    edges = [RELEASE + 100e-12] + HELD_OUT[1:]
    time, bits = logic_waves(edges, 1)
    with pytest.raises(synth.BenchError, match="1 QUARTER edges after"):
        synth.checked_launches(time, np.array(edges), bits, 0.7, RELEASE, [], WORD)
    edges = [RELEASE - 3e-9] + HELD_OUT
    time, bits = logic_waves(edges, 0)
    with pytest.raises(synth.BenchError, match="before its reset's release"):
        synth.checked_launches(time, np.array(edges), bits, 0.7, RELEASE, [], WORD)


def test_a_wrong_word_or_a_logic_stuck_in_reset_fails():
    time, bits = logic_waves(HELD_OUT, 0, word=0xDFD70A)
    with pytest.raises(synth.BenchError, match="its reference"):
        synth.checked_launches(time, np.array(HELD_OUT), bits, 0.7, RELEASE, [], 0xD80000)
    time, bits = logic_waves(HELD_OUT, len(HELD_OUT))
    with pytest.raises(synth.BenchError, match="never left its reset word"):
        synth.checked_launches(time, np.array(HELD_OUT), bits, 0.7, RELEASE, [], WORD)
    with pytest.raises(synth.BenchError):
        synth.first_launch([], RELEASE)



# CO-SIMULATION FROM A FOLDER WITH CAPITALS
def logic_deck(image, stop=36e-9):
    """The bench's co-simulated logic alone, released at 1.3 ns and clocked by a 3.2 ns QUARTER source, which
    is longer than the latest FREQ write of the schedule."""
    recorded = "v(quarter) v(I3) v(I2) v(I1) v(I0) v(C3) v(C2) v(C1) v(C0) v(MARKER)"
    return "\n".join([
        "synth bench: co-simulated logic alone",
        ".param cwire=0.15f",
        "vquarter quarter_source 0 pulse(0 0.7 0.3n 20p 20p 1.58n 3.2n)",
        "rquarter quarter_source quarter 1k",
        "vlogic_rstb logic_rstb_source 0 pwl(0 0 1.3n 0 1.32n 0.7)",
        "rlogic_rstb logic_rstb_source logic_rstb 1k",
        synth.logic_netlist(image, 0.7),
        f".tran 1p {stop:.3g} 0 10p",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata waves.txt {recorded}",
        ".endc",
        ".end",
    ])


def test_the_logic_runs_from_a_folder_with_capitals_and_a_space(tmp_path):
    simulate = synth.simulate
    entries = synth.schedule(1)
    where = tmp_path / "Tile Clocks" / "Synth Bench"
    image = synth.build_logic(entries, where / "cosim")
    folder = where / "synth-01"
    name = simulate.cosim_image(image, folder)
    assert name == f"../cosim/{image.name}"
    simulate.run_deck(logic_deck(name), folder, "logic", minutes=2)

    time, (quarter, *bits, marker) = simulate.read_wrdata(folder / "waves.txt")
    edges = synth.measure.crossings(time, quarter, 0.35)
    writes = np.sort(np.concatenate([synth.measure.crossings(time, marker, 0.35, edge) for edge in ("rise", "fall")]))
    assert writes.size == len(entries)
    edges, launched = synth.checked_launches(time, edges, bits, 0.7, 1.31e-9,
                                             [(when, entry[2]) for when, entry in zip(writes, entries)], synth.WORDS[0])
    assert len(launched) >= 8 and {group[1] for group in launched} >= {10, 15, 11, 12}

    # Named by its absolute path, as the bench once did, the image is not found under a folder with
    # capitals, and a space breaks the model line.
    copy = tmp_path / "Projects" / image.name
    copy.parent.mkdir()
    copy.write_bytes(image.read_bytes())
    # Without its image ngspice runs on with a silent logic, so the run is stopped after a few seconds and
    # its log read.
    for number, absolute in enumerate((copy, image)):
        folder = where / f"absolute_{number}"
        with pytest.raises(simulate.SimulationError):
            simulate.run_deck(logic_deck(name).replace(f'"{name}"', f'"{absolute}"'), folder, "logic", minutes=0.1)
        log = (folder / "logic.log").read_text()
        assert re.search(r"(?i)unable to open input file|fatal error", log)


def test_the_logic_netlist_refuses_an_absolute_or_capital_image_path(tmp_path):
    assert 'sim_args=["../cosim/synth_bench_0.vvp"]' in synth.logic_netlist("../cosim/synth_bench_0.vvp", 0.7)
    for image in (tmp_path / "synth_bench_0.vvp", "../Cosim/synth_bench_0.vvp"):
        with pytest.raises(synth.BenchError, match="run folder"):
            synth.logic_netlist(image, 0.7)
    with pytest.raises(synth.simulate.SimulationError, match="capital"):
        synth.simulate.cosim_image(tmp_path / "Cosim" / "synth_bench_0.vvp", tmp_path / "run")
    with pytest.raises(synth.simulate.SimulationError, match="space"):
        synth.simulate.cosim_image(tmp_path / "co sim" / "synth_bench_0.vvp", tmp_path / "run")


def test_seed_option_takes_only_the_bench_seeds():
    assert synth.chosen_seeds(None) == [f"synth-{number:02d}" for number in range(1, 11)]
    assert synth.chosen_seeds("synth-01, synth-10") == ["synth-01", "synth-10"]
    for text in ("synth-11", "synth-1", "", "spacing-01"):
        with pytest.raises(synth.BenchError):
            synth.chosen_seeds(text)


# SUPPLY STEP
PATTERN = np.array([497.3, 502.1, 499.0, 501.6]) * 1e-12   # a seed's periods at FREQ 10.0, by group position


def stepped_clock(steps, vdd=0.7, cycles=64, start=1e-9):
    """CLK_OUT rising edges of a seed at FREQ 10.0 and its supply, each step (time, volts, shift) moving VDD by
    volts and every later edge by shift, as the cells' delay follows the supply."""
    edges = start + np.concatenate([[0.0], np.cumsum(np.resize(PATTERN, cycles))])
    time = np.arange(0, edges[-1] + 1e-9, 1e-12)
    supply = np.full(time.size, vdd)
    for when, volts, shift in steps:
        edges[edges > when] += shift
        supply[time > when] += volts
    return edges, time, supply


def middle_of(cycle, steps=()):
    edges, _, _ = stepped_clock(steps)
    return (edges[cycle] + edges[cycle + 1]) / 2


def test_supply_schedule_steps_down_and_up_in_every_position():
    entries = synth.supply_schedule()
    assert len(entries) == 8 and all(word == synth.WORDS[0] for _, _, word, _ in entries)
    downs, ups = entries[0::2], entries[1::2]
    assert [position for *_, position in downs] == [0, 1, 2, 3]
    for (down, delay, _, position), (up, delay_up, _, position_up) in zip(downs, ups):
        assert up - down == synth.SUPPLY_HOLD and delay == delay_up and position == position_up
        assert delay == pytest.approx((position + 1.5) * 500)
    assert downs[0][0] == synth.FIRST_EDGE + synth.SUPPLY_SETTLE
    groups = entries[-1][0] + synth.SUPPLY_TAIL - synth.FIRST_EDGE + 1
    phases = (synth.RESET_CYCLES + 4 * synth.SAFE_GROUPS) * 16 + 40 * groups
    assert synth.supply_run_length(entries) == pytest.approx(
        synth.TIMES["reset"] + (synth.FIRST_CLOCK + phases * PHASE) * 1.01 + synth.TAIL)


def test_supply_step_deck_steps_vdd_through_its_impedance(ip_environment):
    plain = synth.circuit("../cosim/logic.vvp", 0.7, 7, 0.4242, synth.TIMES, 50e-9, synth.MAX_STEP)
    stepped = synth.circuit("../cosim/logic.vvp", 0.7, 7, 0.4242, synth.TIMES, 50e-9, synth.MAX_STEP, 0.035)
    assert "vsupply vdd 0 {vdd}" in plain and "bsupply" not in plain and "v(vdd)" not in plain
    assert "vsupply vdd 0" not in stepped
    assert "bsupply supply_source 0 v = 0.7 - 0.035 * v(dip)" in stepped
    assert "rsupply supply_source vdd 1\n" in stepped and "t_rise=2e-11 t_fall=2e-11" in stepped
    assert f"wrdata waves.txt {synth.RECORDED} v(vdd) v(dip)\n" in stepped


def test_supply_steps_give_the_change_of_the_step_cycle():
    down, up = middle_of(17), middle_of(30)
    steps = [(down, -0.035, 9e-12), (up, 0.035, -7e-12)]
    edges, time, supply = stepped_clock(steps)
    found = synth.supply_steps(edges, time, supply, [down, up], [-1, 1])
    assert [step["step"] for step in found] == [pytest.approx(-0.035, abs=1e-4), pytest.approx(0.035, abs=1e-4)]
    assert found[0]["period"] - found[0]["before"] == pytest.approx(9e-12)
    assert found[1]["period"] - found[1]["before"] == pytest.approx(-7e-12)
    assert found[1]["before"] == pytest.approx(PATTERN[30 % 4])
    assert found[0]["position"] == pytest.approx(0.5, abs=0.02)
    assert np.allclose(found[1]["changes"][1:], 0, atol=1e-15)

    figures = synth.supply_figures(found)
    assert figures["down_slope"] == pytest.approx(9e-12 / -0.035, rel=1e-3)    # -0.257 ps/mV
    assert figures["up_slope"] == pytest.approx(-7e-12 / 0.035, rel=1e-3)      # -0.200 ps/mV
    # The up step takes position 2 (499.0 ps) down 0.2 ps a millivolt, so 45 mV reaches 490 ps.
    assert figures["allowed"] == pytest.approx(9e-12 / 7e-12 * 0.035, rel=1e-3)


def test_supply_figures_pick_the_worst_step_in_either_order():
    first, second = middle_of(17), middle_of(34)
    steps = [(first, 0.035, -4e-12), (second, 0.035, -8e-12)]
    edges, time, supply = stepped_clock(steps)
    found = synth.supply_steps(edges, time, supply, [first, second], [1, 1])
    found += [{"step": -0.035, "period": 510e-12, "before": 500e-12, "changes": np.zeros(4),
               "baselines": np.full(4, 500e-12)}]
    for order in (found, found[::-1]):
        figures = synth.supply_figures(order)
        assert figures["up_slope"] == pytest.approx(-8e-12 / 0.035, rel=1e-3)
        assert figures["up_change"] == pytest.approx(-8e-12)
        # position 2 (499.0 ps) loses 8 ps for 35 mV: 9 ps of room is 39.4 mV
        assert figures["allowed"] == pytest.approx(9 / 8 * 0.035, rel=1e-3)


def test_a_step_on_an_edge_the_wrong_way_or_unmatched_fails():
    down = middle_of(17)
    edges, time, supply = stepped_clock([(down, -0.035, 9e-12)])
    with pytest.raises(synth.BenchError, match="up"):
        synth.supply_steps(edges, time, supply, [down], [1])
    with pytest.raises(synth.BenchError, match="scheduled"):
        synth.supply_steps(edges, time, supply, [down], [-1, 1])
    near = edges[17] + 40e-12
    edges, time, supply = stepped_clock([(near, -0.035, 9e-12)])
    with pytest.raises(synth.BenchError, match="rising edge"):
        synth.supply_steps(edges, time, supply, [near], [-1])
    late = middle_of(60)
    edges, time, supply = stepped_clock([(late, -0.035, 9e-12)])
    with pytest.raises(synth.BenchError, match="whole group"):
        synth.supply_steps(edges, time, supply, [late], [-1])
    edges, time, supply = stepped_clock([(down, -0.035, 9e-12)])
    with pytest.raises(synth.BenchError, match="no supply step up"):
        synth.supply_figures(synth.supply_steps(edges, time, supply, [down], [-1]))
    up = middle_of(30)
    edges, time, supply = stepped_clock([(down, -0.035, 0.0), (up, 0.035, 0.0)])
    with pytest.raises(synth.BenchError, match="no period shortened"):
        synth.supply_figures(synth.supply_steps(edges, time, supply, [down, up], [-1, 1]))
