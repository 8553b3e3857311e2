import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import simulate  # noqa: E402


def square(frequency, delay=0.0, points=200, cycles=20, swing=0.7):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = (time - delay) * frequency
    return time, swing * (np.mod(phase, 1.0) < 0.5)


def test_rising_edges_of_a_known_clock():
    time, signal = square(2.5e9, delay=13e-12)
    edges = measure.crossings(time, signal, 0.35, "rise")
    assert np.allclose(np.diff(edges), 400e-12, atol=3e-12)
    assert edges[1] == pytest.approx(413e-12, abs=3e-12)


def test_falling_edges_sit_half_a_period_after_rising_ones():
    time, signal = square(2.5e9)
    rise = measure.crossings(time, signal, 0.35, "rise")
    fall = measure.crossings(time, signal, 0.35, "fall")
    assert fall[0] == pytest.approx(200e-12, abs=3e-12)
    assert rise[0] == pytest.approx(400e-12, abs=3e-12)


def test_interpolated_crossing_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 0.7, 0.0])
    assert measure.crossings(time, ramp, 0.35)[0] == pytest.approx(0.5e-9)
    assert measure.crossings(time, ramp, 0.35, "fall")[0] == pytest.approx(1.5e-9)


def test_frequency_of_a_known_clock_is_not_doubled():
    time, signal = square(2.5e9)
    assert measure.frequency(measure.crossings(time, signal, 0.35)) == pytest.approx(2.5e9, rel=1e-3)


def test_phase_error_has_the_sign_of_a_late_feedback():
    reference = np.arange(10) * 4e-9
    late = measure.phase_errors(reference, reference + 30e-12)[1]
    early = measure.phase_errors(reference, reference - 12e-12)[1]
    assert np.allclose(late, 30e-12) and np.allclose(early, -12e-12)


def test_phase_error_pairs_the_nearest_edge():
    reference = np.arange(6) * 4e-9
    feedback = np.concatenate([reference[:3] + 5e-12, reference[3:] - 7e-12])
    assert np.allclose(measure.phase_errors(reference, feedback)[1], [5e-12] * 3 + [-7e-12] * 3)


def test_edge_counts_see_a_missing_edge():
    reference = np.arange(8) * 4e-9
    feedback = np.delete(reference + 10e-12, 4)
    assert list(measure.edge_counts(reference, feedback)) == [1, 1, 1, 1, 0, 1, 1]


def test_spur_of_a_known_modulation():
    carrier, offset, amplitude = 2.5e9, 250e6, 0.2e-12
    index = np.arange(4000)
    ideal = index / carrier
    edges = ideal + amplitude * np.sin(2 * np.pi * offset * ideal)
    expected = 20 * np.log10(2 * np.pi * carrier * amplitude / 2)
    assert measure.spur_dbc(edges, offset) == pytest.approx(expected, abs=0.2)
    stronger = measure.spur_dbc(ideal + 2 * amplitude * np.sin(2 * np.pi * offset * ideal), offset)
    assert stronger - measure.spur_dbc(edges, offset) == pytest.approx(6.02, abs=0.2)


def test_spur_of_a_clean_clock_is_far_down():
    edges = np.arange(4000) / 2.5e9
    assert measure.spur_dbc(edges, 250e6) < -200


@pytest.mark.parametrize("bad", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(*bad, 0.35)


def test_short_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) / 2.5e9, 250e6)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_log_without_the_end_of_analysis_fails():
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("Circuit: x\nDoing analysis at TEMP = 25\n")


def test_failed_measure_fails():
    report = "meas tran period when v(a)=0.3 failed!\nTotal analysis time (seconds) = 1\n"
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(report)


def test_values_of_a_clean_log():
    report = "period              =  4.000000e-10 targ= 1e-9 trig= 6e-10\nTotal analysis time (seconds) = 1\n"
    simulate.check_log(report)
    assert simulate.values(report)["period"] == pytest.approx(4e-10)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.read_wrdata(tmp_path / "none.txt")
    (tmp_path / "odd.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_wrdata(tmp_path / "odd.txt")


# CPU ACCOUNT
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def test_cpu_minutes_count_a_child_that_was_waited_for():
    before = simulate.cpu_minutes()
    subprocess.run([sys.executable, "-c", BUSY.format(seconds=0.6)], check=True)
    used = (simulate.cpu_minutes() - before) * 60
    assert 0.55 < used < 0.9


def test_a_bench_prints_its_minutes_as_it_exits_even_when_it_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "GAZFA_BENCH_PID"}
    script = Path(simulate.__file__).with_name("loop.py")
    result = subprocess.run([sys.executable, str(script)], env=environment, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    lines = result.stdout.strip().splitlines()
    assert lines and lines[-1].startswith("bench_cpu_min = ")
    assert 0 < float(lines[-1].split("=")[1]) < 1
    nested = subprocess.run([sys.executable, str(script)], env=environment | {"GAZFA_BENCH_PID": "1"}, cwd=tmp_path,
                            capture_output=True, text=True)
    assert nested.returncode != 0 and "bench_cpu_min" not in nested.stdout


def test_only_a_script_of_the_benches_counts_as_a_bench():
    benches = Path(simulate.__file__).parent
    assert simulate.started_as_bench(str(benches / "ring.py"))
    assert not simulate.started_as_bench(str(benches.parent / "tools" / "hand_run.py"))
    assert not simulate.started_as_bench("")
    assert not simulate.started_as_bench(str(benches / "-c"))
