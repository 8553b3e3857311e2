import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import linear_loop  # noqa: E402


# FILTER CALCULATOR
def test_filter_twenty_microamps():
    values = linear_loop.filter_values(20e-6, 3e9, fc=5e6, x=3.73)
    assert values["ctot"] == pytest.approx(22.7e-12, rel=0.005)
    assert values["r"] == pytest.approx(5.64e3, rel=0.005)
    assert values["c1"] / values["c2"] == pytest.approx(3.73**2 - 1, rel=1e-9)


def test_filter_first_cut():
    values = linear_loop.filter_values(40e-6, 3e9, x=5.67)
    assert values["c1"] == pytest.approx(66.8e-12, rel=0.005)
    assert values["c2"] == pytest.approx(2.14e-12, rel=0.005)
    assert values["r"] == pytest.approx(2.70e3, rel=0.005)


def test_filter_default_is_first_cut():
    assert linear_loop.X_FIRST_CUT == pytest.approx(5.67, abs=0.005)
    values = linear_loop.filter_values(40e-6, 3e9)
    assert values["c1"] == pytest.approx(66.8e-12, rel=0.005)


def test_filter_scales_with_gain():
    single = linear_loop.filter_values(40e-6, 3e9)
    double = linear_loop.filter_values(40e-6, 6e9)
    assert double["ctot"] / single["ctot"] == pytest.approx(2, rel=1e-9)
    assert double["r"] / single["r"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("icp, kvco, x", [(None, 3e9, 5.67), ("abc", 3e9, 5.67), (40e-6, -3e9, 5.67),
                                          (40e-6, float("nan"), 5.67), (40e-6, 0, 5.67), (40e-6, 3e9, 1.0)])
def test_filter_refuses_bad_input(icp, kvco, x):
    with pytest.raises(ValueError):
        linear_loop.filter_values(icp, kvco, x=x)


# MARGIN AND BANDWIDTH
def test_margin_of_review_filter():
    values = linear_loop.filter_values(20e-6, 3e9, fc=5e6, x=3.73)
    margin, bandwidth = linear_loop.margin_and_bandwidth(20e-6, 3e9, values["r"], values["c1"], values["c2"],
                                                         regulator_pole=50e6, delay=2e-9)
    assert margin == pytest.approx(50.7, abs=0.15)
    assert bandwidth == pytest.approx(5e6, rel=0.01)


def test_margin_of_bare_filter_is_its_peak():
    x = 3.73
    values = linear_loop.filter_values(20e-6, 3e9, fc=5e6, x=x)
    margin, bandwidth = linear_loop.margin_and_bandwidth(20e-6, 3e9, values["r"], values["c1"], values["c2"],
                                                         regulator_pole=None, delay=0)
    peak = math.degrees(math.atan(x) - math.atan(1 / x))
    assert margin == pytest.approx(peak, abs=0.01)
    assert bandwidth == pytest.approx(5e6, rel=1e-4)


def test_delay_and_pole_each_take_their_share():
    values = linear_loop.filter_values(20e-6, 3e9, fc=5e6, x=3.73)
    args = (20e-6, 3e9, values["r"], values["c1"], values["c2"])
    bare, _ = linear_loop.margin_and_bandwidth(*args, regulator_pole=None, delay=0)
    delayed, _ = linear_loop.margin_and_bandwidth(*args, regulator_pole=None, delay=2e-9)
    poled, _ = linear_loop.margin_and_bandwidth(*args, regulator_pole=50e6, delay=0)
    assert bare - delayed == pytest.approx(3.6, abs=0.05)
    assert bare - poled == pytest.approx(5.7, abs=0.2)


def test_first_cut_margin_and_bandwidth():
    values = linear_loop.filter_values(40e-6, 3e9)
    margin, bandwidth = linear_loop.margin_and_bandwidth(40e-6, 3e9, values["r"], values["c1"], values["c2"])
    assert margin == pytest.approx(60.7, abs=0.3)
    assert bandwidth == pytest.approx(4.98e6, rel=0.01)


def test_bandwidth_follows_loop_gain():
    values = linear_loop.filter_values(40e-6, 3e9)
    _, nominal = linear_loop.margin_and_bandwidth(40e-6, 3e9, values["r"], values["c1"], values["c2"])
    _, high = linear_loop.margin_and_bandwidth(40e-6, 5.4e9, values["r"], values["c1"], values["c2"])
    _, low = linear_loop.margin_and_bandwidth(40e-6, 1.5e9, values["r"], values["c1"], values["c2"])
    assert low < nominal < high
    assert high / nominal == pytest.approx(1.7, abs=0.15)


def test_margin_refuses_bad_input():
    with pytest.raises(ValueError):
        linear_loop.margin_and_bandwidth(40e-6, 3e9, "2.7k", 66.8e-12, 2.14e-12)
    with pytest.raises(ValueError):
        linear_loop.margin_and_bandwidth(40e-6, 3e9, 2.7e3, 66.8e-12, 2.14e-12, delay=-2e-9)


# STEP RESPONSE
def test_phase_step_response_shape():
    values = linear_loop.filter_values(40e-6, 3e9)
    time = np.linspace(0, 1e-6, 4001)
    error = linear_loop.phase_step_response(time, 100e-12, 40e-6, 3e9, values["r"], values["c1"], values["c2"])
    assert error[0] == pytest.approx(100e-12, rel=1e-3)
    assert abs(error[-1]) < 0.5e-12
    assert -20e-12 < error.min() < -8e-12
    assert 80e-9 < time[np.argmin(error)] < 130e-9


# COMMAND
def run_command(*args):
    return subprocess.run([sys.executable, str(ROOT / "model" / "linear_loop.py"), *args],
                          capture_output=True, text=True, check=False)


def test_command_prints_filter():
    result = run_command("--icp", "40e-6", "--kvco", "3e9")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["filter.c1_pf"]) == pytest.approx(66.8, rel=0.005)
    assert float(printed["filter.c2_pf"]) == pytest.approx(2.14, rel=0.005)
    assert float(printed["filter.r_kohm"]) == pytest.approx(2.70, rel=0.005)
    assert float(printed["linear.phase_margin_deg"]) == pytest.approx(60.7, abs=0.3)


@pytest.mark.parametrize("args", [("--icp", "40e-6"), ("--icp", "abc", "--kvco", "3e9"), ("--icp", "40e-6", "--kvco", "-3e9")])
def test_command_refuses_bad_input(args):
    result = run_command(*args)
    assert result.returncode != 0
    assert result.stdout == ""
