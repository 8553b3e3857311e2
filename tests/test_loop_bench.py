import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = 4e-9


def edges(errors, carrier=2.5e9, modulation=0.0):
    reference = np.arange(len(errors)) * PERIOD + 1e-9
    feedback = reference + np.asarray(errors)
    output = np.arange(int(len(errors) * PERIOD * carrier)) / carrier + 1e-9
    output = output + modulation * np.sin(2 * np.pi * 250e6 * output)
    return reference, feedback, output


def test_decaying_error_locks_and_keeps_its_sign():
    errors = 30e-12 * np.exp(-np.arange(60) / 8)
    found = loop.lock_figures(*edges(errors))
    assert found["locked"]
    assert found["errors"][0] == pytest.approx(30e-12)
    assert found["settle"] == pytest.approx(np.ceil(8 * np.log(6)) * PERIOD, abs=PERIOD)


def test_an_error_over_five_ps_in_the_last_cycles_is_not_lock():
    errors = np.zeros(60)
    errors[-3] = 5.5e-12
    assert not loop.lock_figures(*edges(errors))["locked"]
    errors[-3] = -5.5e-12
    assert not loop.lock_figures(*edges(errors))["locked"]
    errors[-3] = 4.5e-12
    assert loop.lock_figures(*edges(errors))["locked"]


def test_a_missing_feedback_edge_is_not_lock():
    reference, feedback, output = edges(np.zeros(60))
    assert not loop.lock_figures(reference, np.delete(feedback, 50), output)["locked"]


def test_a_run_too_short_fails():
    with pytest.raises(loop.BenchError):
        loop.lock_figures(*edges(np.zeros(15)))


def test_spur_follows_the_output_modulation():
    quiet = loop.lock_figures(*edges(np.zeros(60), modulation=0.1e-12))["spur"]
    loud = loop.lock_figures(*edges(np.zeros(60), modulation=1e-12))["spur"]
    assert loud - quiet == pytest.approx(20.0, abs=0.3)
    assert loud == pytest.approx(20 * np.log10(np.pi * 2.5e9 * 1e-12), abs=0.3)


@pytest.mark.parametrize("text, value", [("526", 526.0), ("343p", 343e-12), ("2.70k", 2700.0),
                                         ("11.0p", 11e-12), ("1meg", 1e6), ("5e-12", 5e-12)])
def test_spice_numbers(text, value):
    assert loop.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p5", "1..2k", "abc"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(loop.BenchError):
        loop.spice_number(text)


def test_filter_values_scale_with_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.9")
    netlist = ".subckt filter VSS VCTRL HOLD VHOLD\n.param rzero=526\n.param czero=343p\n.param cpole=11.0p\n.ends\n"
    r, c1, c2 = loop.filter_values(netlist)
    assert r == pytest.approx(604.9) and c1 == pytest.approx(308.7e-12) and c2 == pytest.approx(9.9e-12)
    with pytest.raises(loop.BenchError):
        loop.filter_values(netlist.replace(".param czero=343p\n", ""))


def test_phase_errors_are_measured_on_real_edges():
    time = np.linspace(0, 40e-9, 40001)
    reference = 0.7 * (np.mod(time, PERIOD) < PERIOD / 2)
    feedback = 0.7 * (np.mod(time - 12e-12, PERIOD) < PERIOD / 2)
    _, errors = measure.phase_errors(measure.crossings(time, reference, 0.35), measure.crossings(time, feedback, 0.35))
    assert np.allclose(errors, 12e-12, atol=1e-12)


def trim_points(gain, lock, controls, noise=()):
    noise = list(noise) + [0.0] * (len(controls) - len(noise))
    return [(v, 2.5e9 + gain * (v - lock) + error, 0.0, 240e-12) for v, error in zip(controls, noise)]


def test_trim_gain_takes_the_line_through_the_near_points():
    # The two last points lie 0.1 mV apart and carry 0.5 MHz of error in opposite directions,
    # which alone would read 5 GHz/V more.
    points = trim_points(17e9, 0.4260, [0.4230, 0.4280, 0.42595, 0.42605], noise=[0, 0, -0.25e6, 0.25e6])
    gain, lock = loop.trim_gain(points)
    assert gain == pytest.approx(17e9, rel=0.01)
    assert lock == pytest.approx(0.4260, abs=2e-5)
    assert loop.trim_gain(points[::-1]) == pytest.approx((gain, lock))


def test_trim_gain_leaves_out_points_far_from_the_lock():
    points = trim_points(15e9, 0.4240, [0.4240, 0.4290])
    points.append((0.3800, 1.0e9, 0.0, 240e-12))
    assert loop.trim_gain(points)[0] == pytest.approx(15e9, rel=1e-6)


def test_trim_gain_refuses_points_too_close_or_falling():
    with pytest.raises(loop.BenchError):
        loop.trim_gain(trim_points(17e9, 0.4260, [0.4260, 0.4261]))
    with pytest.raises(loop.BenchError):
        loop.trim_gain(trim_points(-17e9, 0.4260, [0.4240, 0.4280]))


def test_a_deck_that_ngspice_gives_up_on_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    tried = []

    def run(text, where, name, last, minutes=30):
        tried.append((text, last))
        return len(tried) > 1

    monkeypatch.setattr(loop.ring, "run_with_retry", run)
    loop.run_steps(lambda step: f"step {step:.0e}", tmp_path, "loop")
    assert tried == [("step 3e-12", False), ("step 2e-12", True)]


def test_the_typical_corner_starts_at_four_ps(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert loop.steps()[0] == pytest.approx(4e-12)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert loop.steps()[0] == pytest.approx(3e-12)


def test_trim_stops_where_the_next_guess_would_repeat_a_run(monkeypatch, tmp_path):
    # The ring follows the VCTRL that the deck holds (10 uV), and the target lies between two such values.
    gain, lock = 17e9, 0.4250049
    runs = []

    def open_loop(vdd, band, vctrl, where, name):
        runs.append(round(vctrl, 5))
        return 2.5e9 + gain * (round(vctrl, 5) - lock), 7.8e-9, 240e-12

    monkeypatch.setattr(loop, "open_loop", open_loop)
    points = loop.lock_point(0.7, 7, 0.4200, tmp_path)
    assert runs == [0.42, 0.425]
    assert round(points[-1][0], 5) == pytest.approx(0.425)
    assert points[-1][1] == min((point[1] for point in points), key=lambda f: abs(f - 2.5e9))



def test_the_loop_decks_run_at_three_and_a_half_ps_at_fast_and_other_benches_keep_three(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    tried = []

    def run(text, where, name, last, minutes=30):
        tried.append((text, last))
        return len(tried) != 1

    monkeypatch.setattr(loop.ring, "run_with_retry", run)
    loop.run_steps(lambda step: f"step {step:.2g}", tmp_path, "loop", table=loop.OWN_STEPS)
    loop.run_steps(lambda step: f"step {step:.2g}", tmp_path, "power")
    assert tried == [("step 3.5e-12", False), ("step 3e-12", True), ("step 3e-12", False)]
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert loop.steps(loop.OWN_STEPS) == loop.steps() == loop.DEFAULT_STEPS
