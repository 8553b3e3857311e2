import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ci_timing  # noqa: E402


def run_folder(spec, bench, corner, start, end, log=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("cd x && python3 benches/x.py\n")
    os.utime(command, (start, start))
    if log:
        (folder / "command.log").write_text("figure = 1\n")
        os.utime(folder / "command.log", (end, end))


# WALL TIMES
def test_minutes_of_each_run(tmp_path):
    run_folder(tmp_path, "loop", "fast", 1000.0, 1000.0 + 36 * 60)
    run_folder(tmp_path, "loop", "typical", 1000.0, 1000.0 + 20 * 60)
    run_folder(tmp_path, "logic", "typical", 1000.0, 1000.0 + 90)
    found = ci_timing.run_minutes(tmp_path)
    assert found == {("loop", "fast"): pytest.approx(36), ("loop", "typical"): pytest.approx(20),
                     ("logic", "typical"): pytest.approx(1.5)}


def test_a_missing_log_or_an_empty_run_fails(tmp_path):
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)
    run_folder(tmp_path, "ring", "slow", 1000.0, 0.0, log=False)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)


def test_a_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, "ring", "slow", 2000.0, 1000.0)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.run_minutes(tmp_path)


def test_a_copy_without_its_times_fails(tmp_path):
    run_folder(tmp_path, "ring", "slow", 1000.0, 1000.0)
    with pytest.raises(ci_timing.TimingError, match="same moment"):
        ci_timing.run_minutes(tmp_path)


OLD_LAYOUT = """Sign-off run times
==================

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - loop
     - 36.6
     - 32.6
     - 39.2
   * - logic
     - 4.5
     - no run
     - no run
"""


def test_recorded_minutes_in_either_layout(tmp_path):
    old = tmp_path / "old.rst"
    old.write_text(OLD_LAYOUT)
    found = ci_timing.recorded_minutes(old)
    assert found == {("loop", "typical"): 36.6, ("loop", "slow"): 32.6, ("loop", "fast"): 39.2,
                     ("logic", "typical"): 4.5}
    new = tmp_path / "new.rst"
    rows = ci_timing.headroom(found, {"loop": 100, "logic": 20})
    new.write_text(ci_timing.document(rows, "a run", 41))
    assert ci_timing.recorded_minutes(new) == found


def test_the_landed_document_is_read():
    found = ci_timing.recorded_minutes(ROOT / "doc" / "ci_timing.rst")
    assert found["synth", "typical"] == 28.1 and found["loop", "fast"] == 26.4


def test_a_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "timing.rst"
    with pytest.raises(ci_timing.TimingError, match="missing"):
        ci_timing.recorded_minutes(path)
    path.write_text(OLD_LAYOUT.replace("32.6", "slow-ish"))
    with pytest.raises(ci_timing.TimingError, match="not a number"):
        ci_timing.recorded_minutes(path)
    path.write_text(OLD_LAYOUT.replace("     - 39.2\n", ""))
    with pytest.raises(ci_timing.TimingError, match="cells"):
        ci_timing.recorded_minutes(path)
    path.write_text("Sign-off run times\n==================\n\nNo table.\n")
    with pytest.raises(ci_timing.TimingError, match="no run table"):
        ci_timing.recorded_minutes(path)


# TIME-OUTS
def test_time_outs_of_the_project():
    found = ci_timing.time_outs()
    assert found["loop"] == 220 and found["logic"] == 55


def test_a_bench_without_minutes_or_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "gazfa.toml"
    path.write_text('[[bench]]\nname = "ring"\ncommand = "x"\n')
    with pytest.raises(ci_timing.TimingError, match="no time-out"):
        ci_timing.time_outs(path)
    path.write_text('[[bench]\nname = "ring"\n')
    with pytest.raises(ci_timing.TimingError):
        ci_timing.time_outs(path)


def test_headroom_flags_under_two_and_a_half_in_either_order():
    found = {("ring", "slow"): 29.4, ("loop", "fast"): 40.0, ("logic", "typical"): 4.5}
    limits = {"ring": 45, "loop": 100, "logic": 20}
    for order in (found, dict(reversed(list(found.items())))):
        rows = ci_timing.headroom(order, limits)
        assert [row[:2] for row in rows] == [("ring", "slow"), ("loop", "fast"), ("logic", "typical")]
        assert rows[0][4] == pytest.approx(45 / 29.4) and rows[1][4] == pytest.approx(2.5)
    table = ci_timing.list_tables(ci_timing.run_table(rows))[0]
    assert [row[6] for row in table[1:]] == ["yes", "", ""]
    assert "1 of 3 runs have a time-out under 2.5 times" in ci_timing.document(rows, "a run", 41)


def test_a_run_without_time_out_or_with_no_wall_time_fails():
    with pytest.raises(ci_timing.TimingError, match="no time-out"):
        ci_timing.headroom({("regulator", "slow"): 3.0}, {"ring": 45})
    with pytest.raises(ci_timing.TimingError):
        ci_timing.headroom({("ring", "slow"): 0.0}, {"ring": 45})


# LOAD PLAN
def test_cores_are_shared_by_weight_and_capped_at_one():
    assert ci_timing.shares([1024] * 3) == pytest.approx([1, 1, 1])
    assert ci_timing.shares([1024] * 16) == pytest.approx([0.5] * 16)
    found = ci_timing.shares([1024] * 8 + [335] * 4)
    assert sum(found) == pytest.approx(8)
    assert found[0] == pytest.approx(8 * 1024 / (8 * 1024 + 4 * 335))
    assert found[-1] == pytest.approx(found[0] * 335 / 1024)
    found = ci_timing.shares([1024] * 4 + [335] * 8)
    assert found[:4] == pytest.approx([1] * 4) and found[4:] == pytest.approx([0.5] * 8)


def test_load_plan_of_known_queues():
    runs = [("a", 10.0, [], 0), ("b", 10.0, [], 0)]
    ended, whole, peak = ci_timing.load_plan(runs, slots=2, cores=1, step=0.01)
    assert whole == pytest.approx(20, abs=0.05) and peak == 2
    ended, whole, peak = ci_timing.load_plan(runs, slots=1, cores=1, step=0.01)
    assert ended["a"] == pytest.approx((0, 10), abs=0.05) and ended["b"] == pytest.approx((10, 20), abs=0.05)
    assert peak == 1
    seeds = [("pool", 1.0, [2.0] * 4, 2)]
    ended, whole, peak = ci_timing.load_plan(seeds, slots=1, cores=8, step=0.01)
    assert whole == pytest.approx(5, abs=0.05) and peak == 2


def test_load_plan_refuses_a_garbled_run():
    with pytest.raises(ci_timing.TimingError):
        ci_timing.load_plan([("a", -1.0, [], 0)], slots=1)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.load_plan([("a", 1.0, [1.0], 0)], slots=1)
    with pytest.raises(ci_timing.TimingError):
        ci_timing.load_plan([("a", 1.0, [], 0)], slots=0)


def test_a_garbled_plan_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('[[run]]\nname = "synth typical"\nsingle = 3\nseeds = 10\nsource = "x"\n'
                    '[[setting]]\nname = "a"\nslots = 9\n')
    with pytest.raises(ci_timing.TimingError, match="together"):
        ci_timing.read_plan(path)
    path.write_text('[[run]]\nname = "synth typical"\nsingle = 3\nseeds = 10\nseed_minutes = 8\npool = "synth"\n'
                    'source = "x"\n[[setting]]\nname = "a"\nslots = 9\n')
    with pytest.raises(ci_timing.TimingError, match="worker count"):
        ci_timing.read_plan(path)


def test_the_proposed_setting_matches_the_makefile_and_benches():
    plan = ci_timing.read_plan(ROOT / "tools" / "ci_plan.toml")
    proposed = [setting for setting in plan["settings"] if setting.get("proposed")]
    assert len(proposed) == 1
    assert f"SLOTS ?= {proposed[0]['slots']}\n" in (ROOT / "Makefile").read_text()
    for bench in ("synth", "spacing"):
        assert f"SEED_WORKERS = {proposed[0][bench]}" in (ROOT / "benches" / f"{bench}.py").read_text()


@pytest.mark.xfail(reason="listed miss ci.time: with the CPU minutes measured under load no setting plans the "
                          "sign-off under 60 minutes with at most 16 runnable processes", strict=False)
def test_the_proposed_setting_fits():
    plan = ci_timing.read_plan(ROOT / "tools" / "ci_plan.toml")
    proposed = [setting for setting in plan["settings"] if setting.get("proposed")]
    _, whole, peak = ci_timing.whole_plan(plan, proposed[0])
    assert whole < ci_timing.CI_MINUTES and peak <= ci_timing.RUNNABLE


# PLANTED FAULTS
def test_fault_minutes_of_a_rerun_and_of_a_command(tmp_path):
    run_folder(tmp_path / "pump_ratio" / "run" / "spec", "model", "typical", 1000.0, 1000.0 + 12 * 60)
    command = tmp_path / "band_bit"
    command.mkdir()
    (command / "patch.log").write_text("patching file spice/ring.sp\n")
    os.utime(command / "patch.log", (500.0, 500.0))
    (command / "command.log").write_text("caught\n")
    os.utime(command / "command.log", (500.0 + 3 * 60, 500.0 + 3 * 60))
    found = ci_timing.fault_minutes(tmp_path)
    assert found == {("pump_ratio", "model", "typical"): pytest.approx(12), ("band_bit", "command", ""): pytest.approx(3)}
    table = ci_timing.fault_table(found, {"model": 30.0})
    assert "   * - pump_ratio\n     - model\n     - typical\n     - 12.0\n     - \n     - 30\n     - 2.50" in table


def test_a_fault_folder_without_a_run_or_a_bench_without_time_out_fails(tmp_path):
    with pytest.raises(ci_timing.TimingError):
        ci_timing.fault_minutes(tmp_path)
    (tmp_path / "empty").mkdir()
    with pytest.raises(ci_timing.TimingError, match="neither"):
        ci_timing.fault_minutes(tmp_path)
    with pytest.raises(ci_timing.TimingError, match="no time-out"):
        ci_timing.fault_table({("pump_ratio", "model", "typical"): 12.0}, {"loop": 30.0})


def test_the_faults_start_once_the_benches_have_ended():
    plan = {"runs": [{"name": "ring typical", "single": 10.0, "source": "x"},
                     {"name": "loop typical", "single": 20.0, "source": "x"},
                     {"name": "fault model typical", "single": 5.0, "source": "x", "after": True}],
            "settings": [{"name": "a", "slots": 4}]}
    ended, whole, peak = ci_timing.whole_plan(plan, plan["settings"][0])
    assert ended["fault model typical"][0] == pytest.approx(20.0, abs=0.05)
    assert whole == pytest.approx(25.0, abs=0.1) and peak == 2


def test_a_deck_bench_is_timed_from_its_run_log(tmp_path):
    folder = tmp_path / "band_weights" / "fast"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    (folder / "run.log").write_text("weight_error_pct = 10.3\n")
    os.utime(folder / "run.log", (1000.0 + 57, 1000.0 + 57))
    assert ci_timing.run_minutes(tmp_path) == {("band_weights", "fast"): pytest.approx(0.95)}


# CPU MINUTES
def cpu_folder(spec, bench, corner, text, log="command.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd x && run\n")
    (folder / log).write_text(text)
    return folder


def test_cpu_minutes_of_a_command_bench_and_a_deck_bench(tmp_path):
    cpu_folder(tmp_path, "loop", "fast", "locked = 1\nbench_cpu_min = 3.000\nloop bench: done\nbench_cpu_min = 12.500\n")
    cpu_folder(tmp_path, "band_weights", "slow", "weight_error_pct = 8.2\n\nTotal analysis time (seconds) = 30.6\n"
               "\nTotal elapsed time (seconds) = 31.2 \n", log="run.log")
    assert ci_timing.run_cpu(tmp_path) == {("loop", "fast"): pytest.approx(12.5),
                                           ("band_weights", "slow"): pytest.approx(0.51)}


def test_a_run_without_a_cpu_print_or_with_a_garbled_one_fails(tmp_path):
    cpu_folder(tmp_path, "ring", "slow", "band_overlap_pct = 33.8\n")
    with pytest.raises(ci_timing.TimingError, match="no CPU time"):
        ci_timing.run_cpu(tmp_path)
    (tmp_path / "ring" / "slow" / "command.log").write_text("bench_cpu_min = many\n")
    with pytest.raises(ci_timing.TimingError, match="no CPU time"):
        ci_timing.run_cpu(tmp_path)
    (tmp_path / "ring" / "slow" / "command.log").write_text("bench_cpu_min = 0\n")
    with pytest.raises(ci_timing.TimingError, match="0.0 CPU minutes"):
        ci_timing.run_cpu(tmp_path)
    deck = cpu_folder(tmp_path, "band_weights", "fast", "Total elapsed time (seconds) = 31.2\n", log="run.log")
    (tmp_path / "ring" / "slow" / "command.log").write_text("bench_cpu_min = 9\n")
    with pytest.raises(ci_timing.TimingError, match="band_weights"):
        ci_timing.run_cpu(tmp_path)
    (deck / "run.log").unlink()
    with pytest.raises(ci_timing.TimingError, match="missing"):
        ci_timing.run_cpu(tmp_path)


def test_cpu_minutes_of_the_faults(tmp_path):
    cpu_folder(tmp_path / "pump_bias_diode" / "run" / "spec", "model", "typical", "bench_cpu_min = 19.25\n")
    cpu_folder(tmp_path / "ring_band_bit" / "run" / "spec", "band_weights", "fast", "Total analysis time (seconds) = 60\n",
               log="run.log")
    assert ci_timing.fault_cpu(tmp_path) == {("pump_bias_diode", "model", "typical"): pytest.approx(19.25),
                                             ("ring_band_bit", "band_weights", "fast"): pytest.approx(1.0)}
    (tmp_path / "own").mkdir()
    (tmp_path / "own" / "command.log").write_text("caught\n")
    with pytest.raises(ci_timing.TimingError, match="no CPU time"):
        ci_timing.fault_cpu(tmp_path)


def test_the_run_table_and_the_totals_against_the_budget():
    found = {("ring", "slow"): 29.4, ("loop", "fast"): 40.0}
    cpu = {("ring", "slow"): 9.5, ("loop", "fast"): 14.25}
    rows = ci_timing.headroom(found, {"ring": 75, "loop": 100}, cpu)
    table = ci_timing.list_tables(ci_timing.run_table(rows))[0]
    assert table[0][3] == "CPU minutes" and [row[3] for row in table[1:]] == ["14.2", "9.5"]
    faults = {("pump_bias_diode", "model", "typical"): 12.0}
    text = ci_timing.document(rows, "a run", 41, faults=faults, limits={"ring": 75, "loop": 100, "model": 180},
                              fault_cpus={("pump_bias_diode", "model", "typical"): 220.0})
    assert "took 23.8 CPU minutes and the planted faults' runs 220.0, 243.8 in all, 3.8 over the budget of 240" in text
    text = ci_timing.document(rows, "a run", 41, faults=faults, limits={"ring": 75, "loop": 100, "model": 180},
                              fault_cpus={("pump_bias_diode", "model", "typical"): 20.0}, whole_cpu=45.04)
    assert "43.8 in all, within the budget of 240" in text and "counted 45.0 CPU minutes" in text
    assert "took 23.8 CPU minutes, within the budget of 240, with no planted fault counted" in \
        ci_timing.document(rows, "a run", 41)
    with pytest.raises(ci_timing.TimingError, match="no CPU minutes"):
        ci_timing.headroom(found, {"ring": 75, "loop": 100}, {("ring", "slow"): 9.5})


def test_cpu_of_the_whole_sign_off_from_gnu_time(tmp_path):
    path = tmp_path / "signoff_time.txt"
    path.write_text("Command exited with non-zero status 1\n2520.00 13200.50 199.50\n")
    wall, cpu = ci_timing.signoff_cpu(path)
    assert wall == pytest.approx(42) and cpu == pytest.approx(223.3333, abs=1e-3)
    assert ci_timing.cpu_line(wall, cpu) == ("Sign-off: 223.3 CPU minutes (within the budget of 240) in 42.0 minutes "
                                             "of wall")
    assert "16.7 over the budget" in ci_timing.cpu_line(42.0, 256.7)
    assert ci_timing.main(["cpu", str(path)]) == 0
    for text in ("", "2520.00 13200.50\n", "Command terminated by signal 9\n"):
        path.write_text(text)
        with pytest.raises(ci_timing.TimingError):
            ci_timing.signoff_cpu(path)
    assert ci_timing.main(["cpu", str(path)]) == 1
    with pytest.raises(ci_timing.TimingError, match="missing"):
        ci_timing.signoff_cpu(tmp_path / "none.txt")


def test_planned_cpu_of_benches_and_faults_leaves_out_the_unit_tests():
    plan = {"runs": [{"name": "unit tests", "single": 2.3, "outside": True, "source": "x"},
                     {"name": "spacing typical", "single": 5.0, "seeds": 30, "seed_minutes": 0.9, "pool": "spacing",
                      "source": "x"},
                     {"name": "loop fast", "single": 12.0, "source": "x"},
                     {"name": "fault model typical", "single": 19.0, "after": True, "source": "x"}],
            "settings": [{"name": "a", "slots": 4, "spacing": 2}]}
    assert ci_timing.plan_cpu(plan) == (pytest.approx(44.0), pytest.approx(19.0))
    text = "\n".join(ci_timing.plan_section(plan))
    assert "the benches need 44.0 CPU minutes and the planted faults 19.0, 63.0 in all" in text
    assert "(within it)" in text


def test_make_check_times_the_sign_off_in_the_format_that_is_read():
    makefile = (ROOT / "Makefile").read_text()
    assert "$(GNU_TIME) -f '%e %U %S' -o build/signoff_time.txt signoff run" in makefile
    assert "tools/ci_timing.py cpu build/signoff_time.txt" in makefile
    assert "/usr/bin/time" in (ROOT / ".ci" / "run").read_text()
