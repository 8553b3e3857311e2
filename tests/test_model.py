import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import behavioural  # noqa: E402
import gazfa_model  # noqa: E402
from gazfa_model import LoopParameters, LoopRun  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not behavioural.OSDI.is_file(),
                                   reason="ngspice or build/osdi/gazfa_vco.osdi is missing (make -C model)")


# PARAMETERS
def test_first_cut_filter_is_default():
    nominal = LoopParameters()
    assert nominal.c1 == pytest.approx(66.8e-12, rel=0.005)
    assert nominal.c2 == pytest.approx(2.14e-12, rel=0.005)
    assert nominal.r == pytest.approx(2.70e3, rel=0.005)
    assert gazfa_model.filter_for(40e-6, 3e9)["r"] == pytest.approx(nominal.r, rel=1e-12)


@pytest.mark.parametrize("change", [{"kvco": "3e9"}, {"icp": -40e-6}, {"icp": None}, {"mismatch": 1.5},
                                    {"phase_error0": 3e-9}, {"divider_delay": 0.0}, {"r": math.nan},
                                    {"n": 10.5}, {"f_hold": 0.0}])
def test_parameters_refuse_bad_input(change):
    with pytest.raises(ValueError):
        LoopParameters(**change)


def test_margin_and_bandwidth_of_first_cut():
    margin, bandwidth = gazfa_model.margin_and_bandwidth(LoopParameters())
    assert margin == pytest.approx(60.7, abs=0.3)
    assert bandwidth == pytest.approx(4.98e6, rel=0.01)


def test_margin_uses_gain_at_lock():
    curved = LoopParameters(f_hold=2.45e9, kvco=3e9, kvco2=3e10)
    offset = (-3e9 + math.sqrt(9e18 + 4 * 3e10 * 50e6)) / (2 * 3e10)
    assert gazfa_model.lock_gain(curved) == pytest.approx(3e9 + 6e10 * offset, rel=1e-9)
    assert gazfa_model.lock_gain(curved) > 3e9
    _, straight = gazfa_model.margin_and_bandwidth(LoopParameters())
    _, steeper = gazfa_model.margin_and_bandwidth(curved)
    assert steeper > straight


# PHASE SEQUENCE
def test_phase_sequence_of_known_edges():
    reference = 2e-9 + 4e-9 * np.arange(30)
    late = np.linspace(50e-12, -20e-12, 30)
    errors, counts = behavioural.phase_sequence(reference, reference + late)
    assert errors == pytest.approx(late, abs=1e-18)
    assert np.all(counts == 1)
    errors, _ = behavioural.phase_sequence(reference + late, reference)
    assert errors == pytest.approx(-late, abs=1e-18)


def test_phase_sequence_counts_extra_edge():
    reference = 2e-9 + 4e-9 * np.arange(30)
    feedback = np.sort(np.append(reference + 10e-12, reference[-5] + 1.5e-9))
    _, counts = behavioural.phase_sequence(reference, feedback)
    assert counts[-5] == 2 and np.sum(counts) == 31


def test_phase_sequence_refuses_missing_edge():
    reference = 2e-9 + 4e-9 * np.arange(30)
    feedback = np.delete(reference + 10e-12, 12)
    with pytest.raises(Exception):
        behavioural.phase_sequence(reference, feedback)


def test_read_edges(tmp_path):
    table = tmp_path / "edges.txt"
    table.write_text("Time or Step\nref_d\nfb_d\n\n0.0e+00 0s 0s\n1.0e-09 1s 0s\n1.1e-09 1s 1s\n"
                     "3.0e-09 0s 1s\n3.2e-09 0s 0s\n5.0e-09 1s 0s\n5.05e-09 1s 1s\n")
    reference, feedback = behavioural.read_edges(table)
    assert reference == pytest.approx([1.0e-9, 5.0e-9])
    assert feedback == pytest.approx([1.1e-9, 5.05e-9])


def test_read_edges_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(Exception):
        behavioural.read_edges(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Time or Step\nnothing here\n")
    with pytest.raises(Exception):
        behavioural.read_edges(garbled)


# LOCK
def fake_run(errors, counts=None):
    errors = np.asarray(errors, dtype=float)
    reference = 2e-9 + 4e-9 * np.arange(errors.size)
    counts = np.ones(errors.size, dtype=int) if counts is None else np.asarray(counts)
    return LoopRun(reference, errors, counts, np.zeros(2), np.zeros(2))


def test_lock_time_is_last_entry_into_the_limit():
    errors = np.concatenate([np.linspace(100e-12, 0, 20), [-6e-12, 4e-12], np.full(30, 1e-12)])
    run = fake_run(errors)
    assert run.locked()
    assert run.lock_time() == pytest.approx(run.reference[21])


def test_lock_needs_every_error_and_count():
    errors = np.concatenate([np.full(10, 50e-12), np.full(30, 1e-12)])
    assert fake_run(errors).locked()
    late = errors.copy()
    late[-3] = 5.5e-12
    assert not fake_run(late).locked() and fake_run(late).lock_time() is None
    early = errors.copy()
    early[-20] = -5.5e-12
    assert not fake_run(early).locked()
    counts = np.ones(40, dtype=int)
    counts[-7] = 2
    assert not fake_run(errors, counts).locked()
    assert not fake_run(np.full(15, 0.0)).locked()


# AGREEMENT
def test_agreement_of_known_sequences():
    reference = np.array([100e-12, 50e-12, -10e-12, 0.0])
    other = np.array([90e-12, 50e-12, -20e-12, 5e-12])
    assert gazfa_model.agreement_pct(reference, other) == pytest.approx(10.0)
    assert gazfa_model.agreement_pct(other, reference) == pytest.approx(100 * 10 / 90)
    assert gazfa_model.agreement_pct(-reference, -other) == pytest.approx(10.0)
    assert gazfa_model.agreement_pct(reference, 2 * reference) == pytest.approx(100.0)


@pytest.mark.parametrize("pair", [([], [1e-12, 2e-12]), ([1e-12, math.nan], [1e-12, 2e-12]),
                                  ([0.0, 0.0], [1e-12, 2e-12]), ("abc", [1e-12, 2e-12])])
def test_agreement_refuses_bad_input(pair):
    with pytest.raises(ValueError):
        gazfa_model.agreement_pct(*pair)


# BEHAVIOURAL LOOP
def test_deck_carries_parameters():
    text = behavioural.deck(LoopParameters(icp=30e-6, mismatch=0.1, c1=50e-12, divider_delay=30e-12), 40)
    assert "3.150000e-05 * v(up)" in text and "2.850000e-05 * v(dn)" in text
    assert "C1 vc1 0 5.000000e-11" in text
    assert "div_factor=10" in text and "rise_delay=2.900000e-11" in text
    assert "uic" in text and "set num_threads=1" in text


def test_run_refuses_missing_oscillator(tmp_path, monkeypatch):
    monkeypatch.setattr(behavioural, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(Exception):
        gazfa_model.run_loop(LoopParameters(), tmp_path, cycles=40)


@needs_ngspice
@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_phase_step_settles_like_linear_loop(tmp_path, step):
    nominal = LoopParameters(phase_error0=step)
    run = gazfa_model.run_loop(nominal, tmp_path, cycles=100)
    assert run.errors.size == 101
    assert run.errors[0] == pytest.approx(step, abs=3e-12)
    assert run.locked()
    assert 200e-9 < run.lock_time() < 360e-9
    undershoot = run.errors[np.argmax(-np.sign(step) * run.errors)]
    assert -0.17 < undershoot / step < -0.10
    linear = gazfa_model.linear_sequence(nominal, run.reference, run.errors[0])
    assert gazfa_model.agreement_pct(run.errors, linear) < 6


@needs_ngspice
def test_frequency_offset_settles_on_tuning_curve(tmp_path):
    curved = LoopParameters(f_hold=2.55e9, kvco2=3e10, phase_error0=0.0)
    run = gazfa_model.run_loop(curved, tmp_path, cycles=220)
    assert run.locked()
    offset = (-3e9 + math.sqrt(9e18 - 4 * 3e10 * 50e6)) / (2 * 3e10)
    assert run.vctrl[-1] == pytest.approx(0.425 + offset, abs=0.5e-3)


@needs_ngspice
def test_pump_mismatch_sets_static_error(tmp_path):
    skewed = LoopParameters(mismatch=0.2, phase_error0=0.0)
    run = gazfa_model.run_loop(skewed, tmp_path, cycles=150)
    expected = -skewed.reset_delay * (1.1 / 0.9 - 1)          # DN, the longer pulse, carries the smaller current
    assert np.mean(run.errors[-20:]) == pytest.approx(expected, abs=1.5e-12)


# TUNING CURVE
def test_fit_tuning_curve_of_known_quadratic():
    vctrl = np.linspace(0.30, 0.55, 26)
    frequency = 2.45e9 + 2.8e9 * (vctrl - 0.425) - 4e9 * (vctrl - 0.425) ** 2
    fitted = gazfa_model.fit_tuning_curve(vctrl[::-1], frequency[::-1])
    assert fitted["f_hold"] == pytest.approx(2.45e9, rel=1e-9)
    assert fitted["kvco"] == pytest.approx(2.8e9, rel=1e-9)
    assert fitted["kvco2"] == pytest.approx(-4e9, rel=1e-6)


@pytest.mark.parametrize("vctrl, frequency", [([0.36, 0.40], [2.4e9, 2.5e9]), ([0.36, 0.40, 0.44], [2.4e9, math.nan, 2.5e9]),
                                              ([0.36, 0.40, 0.44], [2.6e9, 2.5e9, 2.4e9]), ([0.36, 0.40], [2.4e9])])
def test_fit_tuning_curve_refuses_bad_input(vctrl, frequency):
    with pytest.raises(ValueError):
        gazfa_model.fit_tuning_curve(vctrl, frequency)


# OSCILLATOR
def oscillator_frequency(folder, vreg, code, band_fit=8, kvco2=0.0):
    import measure
    import simulate

    bits = "\n".join(f"VB{bit} b{bit} 0 {0.7 if code >> bit & 1 else 0}" for bit in range(4))
    text = f"""* gazfa_vco alone
.options method=trap
VREG vreg 0 {vreg}
{bits}
NVCO vreg 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 0 vco
.model vco gazfa_vco f_hold=2.5e9 kvco=3e9 kvco2={kvco2} band_fit={band_fit} band_step=0.05 vhold=0.425
.control
pre_osdi {behavioural.OSDI}
set num_threads=1
tran 1e-12 16e-9 0 2e-12 uic
rusage time
wrdata p0p2.txt v(p0) v(p2)
.endc
.end
"""
    simulate.run_deck(text, folder, "oscillator")
    time, (p0, p2) = simulate.read_wrdata(folder / "p0p2.txt")
    edges = measure.crossings(time, p0, 0.35)
    later = measure.crossings(time, p2, 0.35)
    return measure.frequency(edges, skip=2), np.median(later[later > edges[2]][:10] - edges[2:12])


@needs_ngspice
def test_oscillator_gain_and_phases(tmp_path):
    hold, spacing = oscillator_frequency(tmp_path / "hold", 0.425, 8)
    assert hold == pytest.approx(2.5e9, rel=1e-4)
    assert spacing == pytest.approx(2 / 8 / 2.5e9, abs=0.2e-12)
    raised, _ = oscillator_frequency(tmp_path / "raised", 0.445, 8)
    assert raised - hold == pytest.approx(60e6, rel=0.01)
    curved, _ = oscillator_frequency(tmp_path / "curved", 0.445, 8, kvco2=5e10)
    assert curved - hold == pytest.approx(60e6 + 20e6, rel=0.01)


@needs_ngspice
def test_oscillator_band_code(tmp_path):
    faster, _ = oscillator_frequency(tmp_path / "faster", 0.425, 6)
    slower, _ = oscillator_frequency(tmp_path / "slower", 0.425, 9)
    assert faster == pytest.approx(2.5e9 * 1.05**2, rel=1e-4)
    assert slower == pytest.approx(2.5e9 / 1.05, rel=1e-4)


# REGULATOR
@pytest.mark.parametrize("rise", [10e-3, -10e-3])
def test_regulator_pole_of_known_step(rise):
    tau = 1 / (2 * math.pi * 50e6)
    time = np.linspace(0, 20 * tau, 4001)
    vreg = 0.425 + rise * (1 - np.exp(-time / tau))
    assert gazfa_model.regulator_pole(time, vreg) == pytest.approx(50e6, rel=0.005)
    shifted = np.concatenate([np.full(100, 0.425), vreg])
    early = np.concatenate([np.linspace(-1e-9, -1e-11, 100), time])
    assert gazfa_model.regulator_pole(early, shifted, step_time=0.0) == pytest.approx(50e6, rel=0.005)


@pytest.mark.parametrize("time, vreg", [([0, 1e-9], [0.4, 0.41]), ([0, 1e-9, 2e-9], [0.4, 0.4, 0.4]),
                                        ([0, 1e-9, 2e-9], [0.4, math.nan, 0.41]), ([0, 2e-9, 1e-9], [0.4, 0.405, 0.41])])
def test_regulator_pole_refuses_bad_input(time, vreg):
    with pytest.raises(ValueError):
        gazfa_model.regulator_pole(time, vreg)


# DIVIDER EDGES
@needs_ngspice
def test_divider_edges_follow_oscillator_within_a_step(tmp_path):
    import measure
    import simulate

    text = f"""* gazfa_vco and divider
.options method=trap
VREG vreg 0 0.43
VB3 b3 0 0.7
NVCO vreg 0 0 0 0 b3 p0 p1 p2 p3 p4 p5 p6 p7 0 vco
.model vco gazfa_vco f_hold=2.5e9 kvco=3e9 band_fit=8 vhold=0.425 phase0=0.75
AP0 [p0] [p0_d] to_digital
.model to_digital adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
ADIVIDER p0_d fb_d divider
.model divider d_fdiv(div_factor=10 high_cycles=5 i_count=5 rise_delay=19e-12 fall_delay=19e-12)
.control
pre_osdi {behavioural.OSDI}
set num_threads=1
tran 1e-12 40e-9 0 1e-12 uic
rusage time
eprint fb_d fb_d > edges.txt
wrdata p0.txt v(p0)
.endc
.end
"""
    simulate.run_deck(text, tmp_path, "divider")
    feedback, _ = behavioural.read_edges(tmp_path / "edges.txt")
    time, (p0,) = simulate.read_wrdata(tmp_path / "p0.txt")
    crossings = measure.crossings(time, p0, 0.35)
    assert measure.frequency(crossings) == pytest.approx(2.515e9, rel=1e-4)
    assert feedback.size == 10
    late = np.array([edge - crossings[np.argmin(np.abs(crossings - edge + 20e-12))] - 20e-12 for edge in feedback])
    assert np.all(late > -0.01e-12) and np.all(late < 1.01e-12)
    assert np.all(np.abs(np.diff(feedback) - 10 / 2.515e9) < 1.1e-12)


# COMPARISON WITH TRANSISTORS
@needs_ngspice
def test_step_agreement_against_linear_response(tmp_path):
    nominal = LoopParameters()
    reference = 4e-9 * np.arange(61)
    linear = gazfa_model.linear_sequence(nominal, reference, 40e-12)
    difference, model = gazfa_model.step_agreement(nominal, linear, tmp_path)
    assert model.errors.size == linear.size
    assert model.errors[0] == pytest.approx(40e-12, abs=1.5e-12)
    assert difference < 10
    doubled, _ = gazfa_model.step_agreement(replace(nominal, icp=80e-6), linear, tmp_path / "doubled")
    assert doubled > 25


def test_step_agreement_refuses_short_or_garbled_run(tmp_path):
    with pytest.raises(ValueError):
        gazfa_model.step_agreement(LoopParameters(), [40e-12] * 5, tmp_path)
    with pytest.raises(ValueError):
        gazfa_model.step_agreement(LoopParameters(), [40e-12] * 30 + [math.nan], tmp_path)


def test_command_refuses_garbled_arguments():
    with pytest.raises(SystemExit):
        gazfa_model.main(["--cycles", "abc"])
