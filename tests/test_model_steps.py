import importlib.util
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench_steps", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# WORKER COUNT
@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), (" 5 ", 5), ("12", 12)])
def test_worker_count_reads_a_whole_number(text, count):
    assert bench.worker_count({"GAZFA_MODEL_WORKERS": text}) == count


def test_worker_count_defaults_to_three():
    assert bench.worker_count({}) == 3


@pytest.mark.parametrize("text", ["0", "00", "-1", "", "  ", "two", "2.5", "3x", "1e1"])
def test_worker_count_refuses_zero_and_garbled(text):
    with pytest.raises(bench.BenchError, match="GAZFA_MODEL_WORKERS"):
        bench.worker_count({"GAZFA_MODEL_WORKERS": text})


def test_worker_count_reads_the_environment(monkeypatch):
    monkeypatch.setenv("GAZFA_MODEL_WORKERS", "0")
    with pytest.raises(bench.BenchError):
        bench.worker_count()
    monkeypatch.setenv("GAZFA_MODEL_WORKERS", "4")
    assert bench.worker_count() == 4


# STEPS
def failing(message="the stub deck failed"):
    raise bench.BenchError(message)


def test_steps_return_results_in_the_order_asked():
    with bench.Steps(3) as steps:
        slow = steps.start(lambda: time.sleep(0.2) or "slow")
        fast = steps.start(lambda: "fast")
        assert (steps.result(slow), steps.result(fast)) == ("slow", "fast")


def test_steps_run_side_by_side():
    both = threading.Barrier(2, timeout=5)
    with bench.Steps(2) as steps:
        first, second = steps.start(both.wait), steps.start(both.wait)
        assert {steps.result(first), steps.result(second)} == {0, 1}


def test_a_failing_step_fails_the_wait_for_another_at_once():
    release = threading.Event()
    with pytest.raises(bench.BenchError, match="the stub deck failed"):
        with bench.Steps(2) as steps:
            long = steps.start(release.wait, 10)
            steps.start(failing)
            begun = time.monotonic()
            try:
                steps.result(long)
            finally:
                assert time.monotonic() - begun < 5
                release.set()


def test_a_failure_drops_the_queued_steps():
    release, ran = threading.Event(), []
    with pytest.raises(bench.BenchError):
        with bench.Steps(2) as steps:
            steps.start(release.wait, 10)
            steps.start(failing)
            queued = steps.start(ran.append, "queued")
            try:
                steps.result(queued)
            finally:
                release.set()
    assert ran == []


def test_one_worker_runs_each_step_at_once_and_fails_there():
    order = []
    with bench.Steps(1) as steps:
        first = steps.start(order.append, "first")
        order.append("between")
        steps.result(first)
        with pytest.raises(bench.BenchError, match="stub"):
            steps.start(failing, "stub failure")
    assert order == ["first", "between"]


def test_a_failing_noise_step_names_the_budget():
    with pytest.raises(bench.BenchError, match="the noise budget failed: ZeroDivisionError"):
        bench.noise_step(lambda: 1 / 0)


@pytest.mark.parametrize("workers", ["1", "3"])
def test_a_failing_worker_fails_the_bench(tmp_path, monkeypatch, workers):
    monkeypatch.setenv("GAZFA_MODEL_WORKERS", workers)
    monkeypatch.setattr(bench.simulate, "folder", lambda: tmp_path)
    monkeypatch.setattr(bench.simulate, "corner_parameter", lambda name: {"vdd": 0.7, "temp": 25.0}[name])
    monkeypatch.setattr(bench.cosim, "build_image", lambda **options: tmp_path / "image.vvp")
    release = threading.Event()

    def fit(vdd, temperature, where, steps):
        steps.start(failing, "stub stairs deck failed")
        return steps.result(steps.start(release.wait, 10)), 0.42, {}

    monkeypatch.setattr(bench, "fit", fit)
    try:
        with pytest.raises(bench.BenchError, match="stub stairs deck failed"):
            bench.main()
    finally:
        release.set()
